command bench case: an RC step whose end value is known, one deck a record
.param scale=$SCALE
V1 in 0 pwl(0 0 1n {scale})
R1 in out 1k
C1 out 0 1p
.control
option $METHOD
tran 10p 20n
wrdata $RECORD.txt v(out)
quit $EXIT
.endc
.end
