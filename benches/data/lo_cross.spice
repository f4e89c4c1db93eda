* Generated file, do not edit. Made by: python3 scripts/lo_table.py
* cross lines for 400 LO codes, code k from (k + 1) 10 ns after cross_at
Vcross1 cross1_src 0 pwl(0 0
+ 2.000000e-08 0 2.005000e-08 {vdd}
+ 1.100000e-07 {vdd} 1.100500e-07 0
+ 1.300000e-07 0 1.300500e-07 {vdd}
+ 2.200000e-07 {vdd} 2.200500e-07 0
+ 2.300000e-07 0 2.300500e-07 {vdd}
+ 3.200000e-07 {vdd} 3.200500e-07 0
+ 3.400000e-07 0 3.400500e-07 {vdd}
+ 4.300000e-07 {vdd} 4.300500e-07 0
+ 4.400000e-07 0 4.400500e-07 {vdd}
+ 5.300000e-07 {vdd} 5.300500e-07 0
+ 5.500000e-07 0 5.500500e-07 {vdd}
+ 6.400000e-07 {vdd} 6.400500e-07 0
+ 6.600000e-07 0 6.600500e-07 {vdd}
+ 7.400000e-07 {vdd} 7.400500e-07 0
+ 7.600000e-07 0 7.600500e-07 {vdd}
+ 8.500000e-07 {vdd} 8.500500e-07 0
+ 8.700000e-07 0 8.700500e-07 {vdd}
+ 9.500000e-07 {vdd} 9.500500e-07 0
+ 9.700000e-07 0 9.700500e-07 {vdd}
+ 1.060000e-06 {vdd} 1.060050e-06 0
+ 1.080000e-06 0 1.080050e-06 {vdd}
+ 1.160000e-06 {vdd} 1.160050e-06 0
+ 1.180000e-06 0 1.180050e-06 {vdd}
+ 1.270000e-06 {vdd} 1.270050e-06 0
+ 1.290000e-06 0 1.290050e-06 {vdd}
+ 1.370000e-06 {vdd} 1.370050e-06 0
+ 1.390000e-06 0 1.390050e-06 {vdd}
+ 1.480000e-06 {vdd} 1.480050e-06 0
+ 1.500000e-06 0 1.500050e-06 {vdd}
+ 1.590000e-06 {vdd} 1.590050e-06 0
+ 1.600000e-06 0 1.600050e-06 {vdd}
+ 1.690000e-06 {vdd} 1.690050e-06 0
+ 1.710000e-06 0 1.710050e-06 {vdd}
+ 1.800000e-06 {vdd} 1.800050e-06 0
+ 1.810000e-06 0 1.810050e-06 {vdd}
+ 1.900000e-06 {vdd} 1.900050e-06 0
+ 1.920000e-06 0 1.920050e-06 {vdd}
+ 2.010000e-06 {vdd} 2.010050e-06 0
+ 2.020000e-06 0 2.020050e-06 {vdd}
+ 2.110000e-06 {vdd} 2.110050e-06 0
+ 2.130000e-06 0 2.130050e-06 {vdd}
+ 2.220000e-06 {vdd} 2.220050e-06 0
+ 2.230000e-06 0 2.230050e-06 {vdd}
+ 2.320000e-06 {vdd} 2.320050e-06 0
+ 2.340000e-06 0 2.340050e-06 {vdd}
+ 2.430000e-06 {vdd} 2.430050e-06 0
+ 2.440000e-06 0 2.440050e-06 {vdd}
+ 2.530000e-06 {vdd} 2.530050e-06 0
+ 2.550000e-06 0 2.550050e-06 {vdd}
+ 2.640000e-06 {vdd} 2.640050e-06 0
+ 2.660000e-06 0 2.660050e-06 {vdd}
+ 2.740000e-06 {vdd} 2.740050e-06 0
+ 2.760000e-06 0 2.760050e-06 {vdd}
+ 2.850000e-06 {vdd} 2.850050e-06 0
+ 2.870000e-06 0 2.870050e-06 {vdd}
+ 2.950000e-06 {vdd} 2.950050e-06 0
+ 2.970000e-06 0 2.970050e-06 {vdd}
+ 3.060000e-06 {vdd} 3.060050e-06 0
+ 3.080000e-06 0 3.080050e-06 {vdd}
+ 3.160000e-06 {vdd} 3.160050e-06 0
+ 3.180000e-06 0 3.180050e-06 {vdd}
+ 3.270000e-06 {vdd} 3.270050e-06 0
+ 3.290000e-06 0 3.290050e-06 {vdd}
+ 3.370000e-06 {vdd} 3.370050e-06 0
+ 3.390000e-06 0 3.390050e-06 {vdd}
+ 3.480000e-06 {vdd} 3.480050e-06 0
+ 3.500000e-06 0 3.500050e-06 {vdd}
+ 3.590000e-06 {vdd} 3.590050e-06 0
+ 3.600000e-06 0 3.600050e-06 {vdd}
+ 3.690000e-06 {vdd} 3.690050e-06 0
+ 3.710000e-06 0 3.710050e-06 {vdd}
+ 3.800000e-06 {vdd} 3.800050e-06 0
+ 3.810000e-06 0 3.810050e-06 {vdd}
+ 3.900000e-06 {vdd} 3.900050e-06 0
+ 3.920000e-06 0 3.920050e-06 {vdd}
+ ) td={cross_at}
Vcross2 cross2_src 0 pwl(0 0
+ 3.000000e-08 0 3.005000e-08 {vdd}
+ 1.100000e-07 {vdd} 1.100500e-07 0
+ 1.300000e-07 0 1.300500e-07 {vdd}
+ 2.100000e-07 {vdd} 2.100500e-07 0
+ 2.400000e-07 0 2.400500e-07 {vdd}
+ 3.200000e-07 {vdd} 3.200500e-07 0
+ 3.400000e-07 0 3.400500e-07 {vdd}
+ 4.200000e-07 {vdd} 4.200500e-07 0
+ 4.500000e-07 0 4.500500e-07 {vdd}
+ 5.300000e-07 {vdd} 5.300500e-07 0
+ 5.500000e-07 0 5.500500e-07 {vdd}
+ 6.300000e-07 {vdd} 6.300500e-07 0
+ 6.600000e-07 0 6.600500e-07 {vdd}
+ 7.400000e-07 {vdd} 7.400500e-07 0
+ 7.600000e-07 0 7.600500e-07 {vdd}
+ 8.400000e-07 {vdd} 8.400500e-07 0
+ 8.700000e-07 0 8.700500e-07 {vdd}
+ 9.500000e-07 {vdd} 9.500500e-07 0
+ 9.700000e-07 0 9.700500e-07 {vdd}
+ 1.060000e-06 {vdd} 1.060050e-06 0
+ 1.080000e-06 0 1.080050e-06 {vdd}
+ 1.160000e-06 {vdd} 1.160050e-06 0
+ 1.180000e-06 0 1.180050e-06 {vdd}
+ 1.270000e-06 {vdd} 1.270050e-06 0
+ 1.290000e-06 0 1.290050e-06 {vdd}
+ 1.370000e-06 {vdd} 1.370050e-06 0
+ 1.400000e-06 0 1.400050e-06 {vdd}
+ 1.480000e-06 {vdd} 1.480050e-06 0
+ 1.500000e-06 0 1.500050e-06 {vdd}
+ 1.580000e-06 {vdd} 1.580050e-06 0
+ 1.610000e-06 0 1.610050e-06 {vdd}
+ 1.690000e-06 {vdd} 1.690050e-06 0
+ 1.710000e-06 0 1.710050e-06 {vdd}
+ 1.790000e-06 {vdd} 1.790050e-06 0
+ 1.820000e-06 0 1.820050e-06 {vdd}
+ 1.900000e-06 {vdd} 1.900050e-06 0
+ 1.920000e-06 0 1.920050e-06 {vdd}
+ 2.000000e-06 {vdd} 2.000050e-06 0
+ 2.030000e-06 0 2.030050e-06 {vdd}
+ 2.110000e-06 {vdd} 2.110050e-06 0
+ 2.130000e-06 0 2.130050e-06 {vdd}
+ 2.210000e-06 {vdd} 2.210050e-06 0
+ 2.240000e-06 0 2.240050e-06 {vdd}
+ 2.320000e-06 {vdd} 2.320050e-06 0
+ 2.340000e-06 0 2.340050e-06 {vdd}
+ 2.420000e-06 {vdd} 2.420050e-06 0
+ 2.450000e-06 0 2.450050e-06 {vdd}
+ 2.530000e-06 {vdd} 2.530050e-06 0
+ 2.550000e-06 0 2.550050e-06 {vdd}
+ 2.630000e-06 {vdd} 2.630050e-06 0
+ 2.660000e-06 0 2.660050e-06 {vdd}
+ 2.740000e-06 {vdd} 2.740050e-06 0
+ 2.760000e-06 0 2.760050e-06 {vdd}
+ 2.840000e-06 {vdd} 2.840050e-06 0
+ 2.870000e-06 0 2.870050e-06 {vdd}
+ 2.950000e-06 {vdd} 2.950050e-06 0
+ 2.970000e-06 0 2.970050e-06 {vdd}
+ 3.060000e-06 {vdd} 3.060050e-06 0
+ 3.080000e-06 0 3.080050e-06 {vdd}
+ 3.160000e-06 {vdd} 3.160050e-06 0
+ 3.180000e-06 0 3.180050e-06 {vdd}
+ 3.270000e-06 {vdd} 3.270050e-06 0
+ 3.290000e-06 0 3.290050e-06 {vdd}
+ 3.370000e-06 {vdd} 3.370050e-06 0
+ 3.400000e-06 0 3.400050e-06 {vdd}
+ 3.480000e-06 {vdd} 3.480050e-06 0
+ 3.500000e-06 0 3.500050e-06 {vdd}
+ 3.580000e-06 {vdd} 3.580050e-06 0
+ 3.610000e-06 0 3.610050e-06 {vdd}
+ 3.690000e-06 {vdd} 3.690050e-06 0
+ 3.710000e-06 0 3.710050e-06 {vdd}
+ 3.790000e-06 {vdd} 3.790050e-06 0
+ 3.820000e-06 0 3.820050e-06 {vdd}
+ 3.900000e-06 {vdd} 3.900050e-06 0
+ 3.920000e-06 0 3.920050e-06 {vdd}
+ 4.000000e-06 {vdd} 4.000050e-06 0
+ ) td={cross_at}
Vcross3 cross3_src 0 pwl(0 0
+ 3.000000e-08 0 3.005000e-08 {vdd}
+ 1.100000e-07 {vdd} 1.100500e-07 0
+ 1.400000e-07 0 1.400500e-07 {vdd}
+ 2.100000e-07 {vdd} 2.100500e-07 0
+ 2.400000e-07 0 2.400500e-07 {vdd}
+ 3.200000e-07 {vdd} 3.200500e-07 0
+ 3.500000e-07 0 3.500500e-07 {vdd}
+ 4.200000e-07 {vdd} 4.200500e-07 0
+ 4.500000e-07 0 4.500500e-07 {vdd}
+ 5.300000e-07 {vdd} 5.300500e-07 0
+ 5.600000e-07 0 5.600500e-07 {vdd}
+ 6.300000e-07 {vdd} 6.300500e-07 0
+ 6.600000e-07 0 6.600500e-07 {vdd}
+ 7.400000e-07 {vdd} 7.400500e-07 0
+ 7.700000e-07 0 7.700500e-07 {vdd}
+ 8.400000e-07 {vdd} 8.400500e-07 0
+ 8.700000e-07 0 8.700500e-07 {vdd}
+ 9.500000e-07 {vdd} 9.500500e-07 0
+ 9.800000e-07 0 9.800500e-07 {vdd}
+ 1.050000e-06 {vdd} 1.050050e-06 0
+ 1.080000e-06 0 1.080050e-06 {vdd}
+ 1.160000e-06 {vdd} 1.160050e-06 0
+ 1.190000e-06 0 1.190050e-06 {vdd}
+ 1.260000e-06 {vdd} 1.260050e-06 0
+ 1.290000e-06 0 1.290050e-06 {vdd}
+ 1.370000e-06 {vdd} 1.370050e-06 0
+ 1.400000e-06 0 1.400050e-06 {vdd}
+ 1.470000e-06 {vdd} 1.470050e-06 0
+ 1.500000e-06 0 1.500050e-06 {vdd}
+ 1.580000e-06 {vdd} 1.580050e-06 0
+ 1.610000e-06 0 1.610050e-06 {vdd}
+ 1.680000e-06 {vdd} 1.680050e-06 0
+ 1.710000e-06 0 1.710050e-06 {vdd}
+ 1.790000e-06 {vdd} 1.790050e-06 0
+ 1.820000e-06 0 1.820050e-06 {vdd}
+ 1.890000e-06 {vdd} 1.890050e-06 0
+ 1.920000e-06 0 1.920050e-06 {vdd}
+ 2.000000e-06 {vdd} 2.000050e-06 0
+ 2.030000e-06 0 2.030050e-06 {vdd}
+ 2.110000e-06 {vdd} 2.110050e-06 0
+ 2.140000e-06 0 2.140050e-06 {vdd}
+ 2.210000e-06 {vdd} 2.210050e-06 0
+ 2.240000e-06 0 2.240050e-06 {vdd}
+ 2.320000e-06 {vdd} 2.320050e-06 0
+ 2.350000e-06 0 2.350050e-06 {vdd}
+ 2.420000e-06 {vdd} 2.420050e-06 0
+ 2.450000e-06 0 2.450050e-06 {vdd}
+ 2.530000e-06 {vdd} 2.530050e-06 0
+ 2.560000e-06 0 2.560050e-06 {vdd}
+ 2.630000e-06 {vdd} 2.630050e-06 0
+ 2.660000e-06 0 2.660050e-06 {vdd}
+ 2.740000e-06 {vdd} 2.740050e-06 0
+ 2.770000e-06 0 2.770050e-06 {vdd}
+ 2.840000e-06 {vdd} 2.840050e-06 0
+ 2.870000e-06 0 2.870050e-06 {vdd}
+ 2.950000e-06 {vdd} 2.950050e-06 0
+ 2.980000e-06 0 2.980050e-06 {vdd}
+ 3.050000e-06 {vdd} 3.050050e-06 0
+ 3.080000e-06 0 3.080050e-06 {vdd}
+ 3.160000e-06 {vdd} 3.160050e-06 0
+ 3.190000e-06 0 3.190050e-06 {vdd}
+ 3.260000e-06 {vdd} 3.260050e-06 0
+ 3.290000e-06 0 3.290050e-06 {vdd}
+ 3.370000e-06 {vdd} 3.370050e-06 0
+ 3.400000e-06 0 3.400050e-06 {vdd}
+ 3.470000e-06 {vdd} 3.470050e-06 0
+ 3.500000e-06 0 3.500050e-06 {vdd}
+ 3.580000e-06 {vdd} 3.580050e-06 0
+ 3.610000e-06 0 3.610050e-06 {vdd}
+ 3.680000e-06 {vdd} 3.680050e-06 0
+ 3.710000e-06 0 3.710050e-06 {vdd}
+ 3.790000e-06 {vdd} 3.790050e-06 0
+ 3.820000e-06 0 3.820050e-06 {vdd}
+ 3.890000e-06 {vdd} 3.890050e-06 0
+ 3.920000e-06 0 3.920050e-06 {vdd}
+ 4.000000e-06 {vdd} 4.000050e-06 0
+ ) td={cross_at}
Vcross4 cross4_src 0 pwl(0 0
+ 3.000000e-08 0 3.005000e-08 {vdd}
+ 1.000000e-07 {vdd} 1.000500e-07 0
+ 1.400000e-07 0 1.400500e-07 {vdd}
+ 2.100000e-07 {vdd} 2.100500e-07 0
+ 2.400000e-07 0 2.400500e-07 {vdd}
+ 3.100000e-07 {vdd} 3.100500e-07 0
+ 3.500000e-07 0 3.500500e-07 {vdd}
+ 4.200000e-07 {vdd} 4.200500e-07 0
+ 4.500000e-07 0 4.500500e-07 {vdd}
+ 5.200000e-07 {vdd} 5.200500e-07 0
+ 5.600000e-07 0 5.600500e-07 {vdd}
+ 6.300000e-07 {vdd} 6.300500e-07 0
+ 6.600000e-07 0 6.600500e-07 {vdd}
+ 7.300000e-07 {vdd} 7.300500e-07 0
+ 7.700000e-07 0 7.700500e-07 {vdd}
+ 8.400000e-07 {vdd} 8.400500e-07 0
+ 8.700000e-07 0 8.700500e-07 {vdd}
+ 9.400000e-07 {vdd} 9.400500e-07 0
+ 9.800000e-07 0 9.800500e-07 {vdd}
+ 1.050000e-06 {vdd} 1.050050e-06 0
+ 1.090000e-06 0 1.090050e-06 {vdd}
+ 1.160000e-06 {vdd} 1.160050e-06 0
+ 1.190000e-06 0 1.190050e-06 {vdd}
+ 1.260000e-06 {vdd} 1.260050e-06 0
+ 1.300000e-06 0 1.300050e-06 {vdd}
+ 1.370000e-06 {vdd} 1.370050e-06 0
+ 1.400000e-06 0 1.400050e-06 {vdd}
+ 1.470000e-06 {vdd} 1.470050e-06 0
+ 1.510000e-06 0 1.510050e-06 {vdd}
+ 1.580000e-06 {vdd} 1.580050e-06 0
+ 1.610000e-06 0 1.610050e-06 {vdd}
+ 1.680000e-06 {vdd} 1.680050e-06 0
+ 1.720000e-06 0 1.720050e-06 {vdd}
+ 1.790000e-06 {vdd} 1.790050e-06 0
+ 1.820000e-06 0 1.820050e-06 {vdd}
+ 1.890000e-06 {vdd} 1.890050e-06 0
+ 1.930000e-06 0 1.930050e-06 {vdd}
+ 2.000000e-06 {vdd} 2.000050e-06 0
+ 2.030000e-06 0 2.030050e-06 {vdd}
+ 2.100000e-06 {vdd} 2.100050e-06 0
+ 2.140000e-06 0 2.140050e-06 {vdd}
+ 2.210000e-06 {vdd} 2.210050e-06 0
+ 2.240000e-06 0 2.240050e-06 {vdd}
+ 2.310000e-06 {vdd} 2.310050e-06 0
+ 2.350000e-06 0 2.350050e-06 {vdd}
+ 2.420000e-06 {vdd} 2.420050e-06 0
+ 2.450000e-06 0 2.450050e-06 {vdd}
+ 2.520000e-06 {vdd} 2.520050e-06 0
+ 2.560000e-06 0 2.560050e-06 {vdd}
+ 2.630000e-06 {vdd} 2.630050e-06 0
+ 2.660000e-06 0 2.660050e-06 {vdd}
+ 2.730000e-06 {vdd} 2.730050e-06 0
+ 2.770000e-06 0 2.770050e-06 {vdd}
+ 2.840000e-06 {vdd} 2.840050e-06 0
+ 2.870000e-06 0 2.870050e-06 {vdd}
+ 2.940000e-06 {vdd} 2.940050e-06 0
+ 2.980000e-06 0 2.980050e-06 {vdd}
+ 3.050000e-06 {vdd} 3.050050e-06 0
+ 3.090000e-06 0 3.090050e-06 {vdd}
+ 3.160000e-06 {vdd} 3.160050e-06 0
+ 3.190000e-06 0 3.190050e-06 {vdd}
+ 3.260000e-06 {vdd} 3.260050e-06 0
+ 3.300000e-06 0 3.300050e-06 {vdd}
+ 3.370000e-06 {vdd} 3.370050e-06 0
+ 3.400000e-06 0 3.400050e-06 {vdd}
+ 3.470000e-06 {vdd} 3.470050e-06 0
+ 3.510000e-06 0 3.510050e-06 {vdd}
+ 3.580000e-06 {vdd} 3.580050e-06 0
+ 3.610000e-06 0 3.610050e-06 {vdd}
+ 3.680000e-06 {vdd} 3.680050e-06 0
+ 3.720000e-06 0 3.720050e-06 {vdd}
+ 3.790000e-06 {vdd} 3.790050e-06 0
+ 3.820000e-06 0 3.820050e-06 {vdd}
+ 3.890000e-06 {vdd} 3.890050e-06 0
+ 3.930000e-06 0 3.930050e-06 {vdd}
+ 4.000000e-06 {vdd} 4.000050e-06 0
+ ) td={cross_at}
Vcross5 cross5_src 0 pwl(0 0
+ 3.000000e-08 0 3.005000e-08 {vdd}
+ 1.000000e-07 {vdd} 1.000500e-07 0
+ 1.400000e-07 0 1.400500e-07 {vdd}
+ 2.100000e-07 {vdd} 2.100500e-07 0
+ 2.500000e-07 0 2.500500e-07 {vdd}
+ 3.100000e-07 {vdd} 3.100500e-07 0
+ 3.500000e-07 0 3.500500e-07 {vdd}
+ 4.200000e-07 {vdd} 4.200500e-07 0
+ 4.600000e-07 0 4.600500e-07 {vdd}
+ 5.200000e-07 {vdd} 5.200500e-07 0
+ 5.600000e-07 0 5.600500e-07 {vdd}
+ 6.300000e-07 {vdd} 6.300500e-07 0
+ 6.700000e-07 0 6.700500e-07 {vdd}
+ 7.300000e-07 {vdd} 7.300500e-07 0
+ 7.700000e-07 0 7.700500e-07 {vdd}
+ 8.400000e-07 {vdd} 8.400500e-07 0
+ 8.800000e-07 0 8.800500e-07 {vdd}
+ 9.400000e-07 {vdd} 9.400500e-07 0
+ 9.800000e-07 0 9.800500e-07 {vdd}
+ 1.050000e-06 {vdd} 1.050050e-06 0
+ 1.090000e-06 0 1.090050e-06 {vdd}
+ 1.150000e-06 {vdd} 1.150050e-06 0
+ 1.190000e-06 0 1.190050e-06 {vdd}
+ 1.260000e-06 {vdd} 1.260050e-06 0
+ 1.300000e-06 0 1.300050e-06 {vdd}
+ 1.360000e-06 {vdd} 1.360050e-06 0
+ 1.400000e-06 0 1.400050e-06 {vdd}
+ 1.470000e-06 {vdd} 1.470050e-06 0
+ 1.510000e-06 0 1.510050e-06 {vdd}
+ 1.570000e-06 {vdd} 1.570050e-06 0
+ 1.610000e-06 0 1.610050e-06 {vdd}
+ 1.680000e-06 {vdd} 1.680050e-06 0
+ 1.720000e-06 0 1.720050e-06 {vdd}
+ 1.780000e-06 {vdd} 1.780050e-06 0
+ 1.820000e-06 0 1.820050e-06 {vdd}
+ 1.890000e-06 {vdd} 1.890050e-06 0
+ 1.930000e-06 0 1.930050e-06 {vdd}
+ 2.000000e-06 {vdd} 2.000050e-06 0
+ 2.030000e-06 0 2.030050e-06 {vdd}
+ 2.100000e-06 {vdd} 2.100050e-06 0
+ 2.140000e-06 0 2.140050e-06 {vdd}
+ 2.210000e-06 {vdd} 2.210050e-06 0
+ 2.250000e-06 0 2.250050e-06 {vdd}
+ 2.310000e-06 {vdd} 2.310050e-06 0
+ 2.350000e-06 0 2.350050e-06 {vdd}
+ 2.420000e-06 {vdd} 2.420050e-06 0
+ 2.460000e-06 0 2.460050e-06 {vdd}
+ 2.520000e-06 {vdd} 2.520050e-06 0
+ 2.560000e-06 0 2.560050e-06 {vdd}
+ 2.630000e-06 {vdd} 2.630050e-06 0
+ 2.670000e-06 0 2.670050e-06 {vdd}
+ 2.730000e-06 {vdd} 2.730050e-06 0
+ 2.770000e-06 0 2.770050e-06 {vdd}
+ 2.840000e-06 {vdd} 2.840050e-06 0
+ 2.880000e-06 0 2.880050e-06 {vdd}
+ 2.940000e-06 {vdd} 2.940050e-06 0
+ 2.980000e-06 0 2.980050e-06 {vdd}
+ 3.050000e-06 {vdd} 3.050050e-06 0
+ 3.090000e-06 0 3.090050e-06 {vdd}
+ 3.150000e-06 {vdd} 3.150050e-06 0
+ 3.190000e-06 0 3.190050e-06 {vdd}
+ 3.260000e-06 {vdd} 3.260050e-06 0
+ 3.300000e-06 0 3.300050e-06 {vdd}
+ 3.360000e-06 {vdd} 3.360050e-06 0
+ 3.400000e-06 0 3.400050e-06 {vdd}
+ 3.470000e-06 {vdd} 3.470050e-06 0
+ 3.510000e-06 0 3.510050e-06 {vdd}
+ 3.570000e-06 {vdd} 3.570050e-06 0
+ 3.610000e-06 0 3.610050e-06 {vdd}
+ 3.680000e-06 {vdd} 3.680050e-06 0
+ 3.720000e-06 0 3.720050e-06 {vdd}
+ 3.780000e-06 {vdd} 3.780050e-06 0
+ 3.820000e-06 0 3.820050e-06 {vdd}
+ 3.890000e-06 {vdd} 3.890050e-06 0
+ 3.930000e-06 0 3.930050e-06 {vdd}
+ 4.000000e-06 {vdd} 4.000050e-06 0
+ ) td={cross_at}
Vcross6 cross6_src 0 pwl(0 0
+ 4.000000e-08 0 4.005000e-08 {vdd}
+ 1.000000e-07 {vdd} 1.000500e-07 0
+ 1.400000e-07 0 1.400500e-07 {vdd}
+ 2.000000e-07 {vdd} 2.000500e-07 0
+ 2.500000e-07 0 2.500500e-07 {vdd}
+ 3.100000e-07 {vdd} 3.100500e-07 0
+ 3.500000e-07 0 3.500500e-07 {vdd}
+ 4.100000e-07 {vdd} 4.100500e-07 0
+ 4.600000e-07 0 4.600500e-07 {vdd}
+ 5.200000e-07 {vdd} 5.200500e-07 0
+ 5.600000e-07 0 5.600500e-07 {vdd}
+ 6.200000e-07 {vdd} 6.200500e-07 0
+ 6.700000e-07 0 6.700500e-07 {vdd}
+ 7.300000e-07 {vdd} 7.300500e-07 0
+ 7.700000e-07 0 7.700500e-07 {vdd}
+ 8.400000e-07 {vdd} 8.400500e-07 0
+ 8.800000e-07 0 8.800500e-07 {vdd}
+ 9.400000e-07 {vdd} 9.400500e-07 0
+ 9.800000e-07 0 9.800500e-07 {vdd}
+ 1.050000e-06 {vdd} 1.050050e-06 0
+ 1.090000e-06 0 1.090050e-06 {vdd}
+ 1.150000e-06 {vdd} 1.150050e-06 0
+ 1.190000e-06 0 1.190050e-06 {vdd}
+ 1.260000e-06 {vdd} 1.260050e-06 0
+ 1.300000e-06 0 1.300050e-06 {vdd}
+ 1.360000e-06 {vdd} 1.360050e-06 0
+ 1.410000e-06 0 1.410050e-06 {vdd}
+ 1.470000e-06 {vdd} 1.470050e-06 0
+ 1.510000e-06 0 1.510050e-06 {vdd}
+ 1.570000e-06 {vdd} 1.570050e-06 0
+ 1.620000e-06 0 1.620050e-06 {vdd}
+ 1.680000e-06 {vdd} 1.680050e-06 0
+ 1.720000e-06 0 1.720050e-06 {vdd}
+ 1.780000e-06 {vdd} 1.780050e-06 0
+ 1.830000e-06 0 1.830050e-06 {vdd}
+ 1.890000e-06 {vdd} 1.890050e-06 0
+ 1.930000e-06 0 1.930050e-06 {vdd}
+ 1.990000e-06 {vdd} 1.990050e-06 0
+ 2.040000e-06 0 2.040050e-06 {vdd}
+ 2.100000e-06 {vdd} 2.100050e-06 0
+ 2.140000e-06 0 2.140050e-06 {vdd}
+ 2.200000e-06 {vdd} 2.200050e-06 0
+ 2.250000e-06 0 2.250050e-06 {vdd}
+ 2.310000e-06 {vdd} 2.310050e-06 0
+ 2.350000e-06 0 2.350050e-06 {vdd}
+ 2.410000e-06 {vdd} 2.410050e-06 0
+ 2.460000e-06 0 2.460050e-06 {vdd}
+ 2.520000e-06 {vdd} 2.520050e-06 0
+ 2.560000e-06 0 2.560050e-06 {vdd}
+ 2.620000e-06 {vdd} 2.620050e-06 0
+ 2.670000e-06 0 2.670050e-06 {vdd}
+ 2.730000e-06 {vdd} 2.730050e-06 0
+ 2.770000e-06 0 2.770050e-06 {vdd}
+ 2.840000e-06 {vdd} 2.840050e-06 0
+ 2.880000e-06 0 2.880050e-06 {vdd}
+ 2.940000e-06 {vdd} 2.940050e-06 0
+ 2.980000e-06 0 2.980050e-06 {vdd}
+ 3.050000e-06 {vdd} 3.050050e-06 0
+ 3.090000e-06 0 3.090050e-06 {vdd}
+ 3.150000e-06 {vdd} 3.150050e-06 0
+ 3.190000e-06 0 3.190050e-06 {vdd}
+ 3.260000e-06 {vdd} 3.260050e-06 0
+ 3.300000e-06 0 3.300050e-06 {vdd}
+ 3.360000e-06 {vdd} 3.360050e-06 0
+ 3.410000e-06 0 3.410050e-06 {vdd}
+ 3.470000e-06 {vdd} 3.470050e-06 0
+ 3.510000e-06 0 3.510050e-06 {vdd}
+ 3.570000e-06 {vdd} 3.570050e-06 0
+ 3.620000e-06 0 3.620050e-06 {vdd}
+ 3.680000e-06 {vdd} 3.680050e-06 0
+ 3.720000e-06 0 3.720050e-06 {vdd}
+ 3.780000e-06 {vdd} 3.780050e-06 0
+ 3.830000e-06 0 3.830050e-06 {vdd}
+ 3.890000e-06 {vdd} 3.890050e-06 0
+ 3.930000e-06 0 3.930050e-06 {vdd}
+ 3.990000e-06 {vdd} 3.990050e-06 0
+ ) td={cross_at}
Vcross7 cross7_src 0 pwl(0 0
+ 4.000000e-08 0 4.005000e-08 {vdd}
+ 1.000000e-07 {vdd} 1.000500e-07 0
+ 1.400000e-07 0 1.400500e-07 {vdd}
+ 2.000000e-07 {vdd} 2.000500e-07 0
+ 2.500000e-07 0 2.500500e-07 {vdd}
+ 3.100000e-07 {vdd} 3.100500e-07 0
+ 3.600000e-07 0 3.600500e-07 {vdd}
+ 4.100000e-07 {vdd} 4.100500e-07 0
+ 4.600000e-07 0 4.600500e-07 {vdd}
+ 5.200000e-07 {vdd} 5.200500e-07 0
+ 5.700000e-07 0 5.700500e-07 {vdd}
+ 6.200000e-07 {vdd} 6.200500e-07 0
+ 6.700000e-07 0 6.700500e-07 {vdd}
+ 7.300000e-07 {vdd} 7.300500e-07 0
+ 7.800000e-07 0 7.800500e-07 {vdd}
+ 8.300000e-07 {vdd} 8.300500e-07 0
+ 8.800000e-07 0 8.800500e-07 {vdd}
+ 9.400000e-07 {vdd} 9.400500e-07 0
+ 9.900000e-07 0 9.900500e-07 {vdd}
+ 1.040000e-06 {vdd} 1.040050e-06 0
+ 1.090000e-06 0 1.090050e-06 {vdd}
+ 1.150000e-06 {vdd} 1.150050e-06 0
+ 1.200000e-06 0 1.200050e-06 {vdd}
+ 1.250000e-06 {vdd} 1.250050e-06 0
+ 1.300000e-06 0 1.300050e-06 {vdd}
+ 1.360000e-06 {vdd} 1.360050e-06 0
+ 1.410000e-06 0 1.410050e-06 {vdd}
+ 1.460000e-06 {vdd} 1.460050e-06 0
+ 1.510000e-06 0 1.510050e-06 {vdd}
+ 1.570000e-06 {vdd} 1.570050e-06 0
+ 1.620000e-06 0 1.620050e-06 {vdd}
+ 1.670000e-06 {vdd} 1.670050e-06 0
+ 1.720000e-06 0 1.720050e-06 {vdd}
+ 1.780000e-06 {vdd} 1.780050e-06 0
+ 1.830000e-06 0 1.830050e-06 {vdd}
+ 1.890000e-06 {vdd} 1.890050e-06 0
+ 1.930000e-06 0 1.930050e-06 {vdd}
+ 1.990000e-06 {vdd} 1.990050e-06 0
+ 2.040000e-06 0 2.040050e-06 {vdd}
+ 2.100000e-06 {vdd} 2.100050e-06 0
+ 2.140000e-06 0 2.140050e-06 {vdd}
+ 2.200000e-06 {vdd} 2.200050e-06 0
+ 2.250000e-06 0 2.250050e-06 {vdd}
+ 2.310000e-06 {vdd} 2.310050e-06 0
+ 2.360000e-06 0 2.360050e-06 {vdd}
+ 2.410000e-06 {vdd} 2.410050e-06 0
+ 2.460000e-06 0 2.460050e-06 {vdd}
+ 2.520000e-06 {vdd} 2.520050e-06 0
+ 2.570000e-06 0 2.570050e-06 {vdd}
+ 2.620000e-06 {vdd} 2.620050e-06 0
+ 2.670000e-06 0 2.670050e-06 {vdd}
+ 2.730000e-06 {vdd} 2.730050e-06 0
+ 2.780000e-06 0 2.780050e-06 {vdd}
+ 2.830000e-06 {vdd} 2.830050e-06 0
+ 2.880000e-06 0 2.880050e-06 {vdd}
+ 2.940000e-06 {vdd} 2.940050e-06 0
+ 2.990000e-06 0 2.990050e-06 {vdd}
+ 3.040000e-06 {vdd} 3.040050e-06 0
+ 3.090000e-06 0 3.090050e-06 {vdd}
+ 3.150000e-06 {vdd} 3.150050e-06 0
+ 3.200000e-06 0 3.200050e-06 {vdd}
+ 3.250000e-06 {vdd} 3.250050e-06 0
+ 3.300000e-06 0 3.300050e-06 {vdd}
+ 3.360000e-06 {vdd} 3.360050e-06 0
+ 3.410000e-06 0 3.410050e-06 {vdd}
+ 3.460000e-06 {vdd} 3.460050e-06 0
+ 3.510000e-06 0 3.510050e-06 {vdd}
+ 3.570000e-06 {vdd} 3.570050e-06 0
+ 3.620000e-06 0 3.620050e-06 {vdd}
+ 3.670000e-06 {vdd} 3.670050e-06 0
+ 3.720000e-06 0 3.720050e-06 {vdd}
+ 3.780000e-06 {vdd} 3.780050e-06 0
+ 3.830000e-06 0 3.830050e-06 {vdd}
+ 3.890000e-06 {vdd} 3.890050e-06 0
+ 3.930000e-06 0 3.930050e-06 {vdd}
+ 3.990000e-06 {vdd} 3.990050e-06 0
+ ) td={cross_at}
Vcross8 cross8_src 0 pwl(0 0
+ 4.000000e-08 0 4.005000e-08 {vdd}
+ 9.000000e-08 {vdd} 9.005000e-08 0
+ 1.500000e-07 0 1.500500e-07 {vdd}
+ 2.000000e-07 {vdd} 2.000500e-07 0
+ 2.500000e-07 0 2.500500e-07 {vdd}
+ 3.000000e-07 {vdd} 3.000500e-07 0
+ 3.600000e-07 0 3.600500e-07 {vdd}
+ 4.100000e-07 {vdd} 4.100500e-07 0
+ 4.600000e-07 0 4.600500e-07 {vdd}
+ 5.100000e-07 {vdd} 5.100500e-07 0
+ 5.700000e-07 0 5.700500e-07 {vdd}
+ 6.200000e-07 {vdd} 6.200500e-07 0
+ 6.700000e-07 0 6.700500e-07 {vdd}
+ 7.300000e-07 {vdd} 7.300500e-07 0
+ 7.800000e-07 0 7.800500e-07 {vdd}
+ 8.300000e-07 {vdd} 8.300500e-07 0
+ 8.800000e-07 0 8.800500e-07 {vdd}
+ 9.400000e-07 {vdd} 9.400500e-07 0
+ 9.900000e-07 0 9.900500e-07 {vdd}
+ 1.040000e-06 {vdd} 1.040050e-06 0
+ 1.090000e-06 0 1.090050e-06 {vdd}
+ 1.150000e-06 {vdd} 1.150050e-06 0
+ 1.200000e-06 0 1.200050e-06 {vdd}
+ 1.250000e-06 {vdd} 1.250050e-06 0
+ 1.300000e-06 0 1.300050e-06 {vdd}
+ 1.360000e-06 {vdd} 1.360050e-06 0
+ 1.410000e-06 0 1.410050e-06 {vdd}
+ 1.460000e-06 {vdd} 1.460050e-06 0
+ 1.510000e-06 0 1.510050e-06 {vdd}
+ 1.570000e-06 {vdd} 1.570050e-06 0
+ 1.620000e-06 0 1.620050e-06 {vdd}
+ 1.670000e-06 {vdd} 1.670050e-06 0
+ 1.730000e-06 0 1.730050e-06 {vdd}
+ 1.780000e-06 {vdd} 1.780050e-06 0
+ 1.830000e-06 0 1.830050e-06 {vdd}
+ 1.880000e-06 {vdd} 1.880050e-06 0
+ 1.940000e-06 0 1.940050e-06 {vdd}
+ 1.990000e-06 {vdd} 1.990050e-06 0
+ 2.040000e-06 0 2.040050e-06 {vdd}
+ 2.090000e-06 {vdd} 2.090050e-06 0
+ 2.150000e-06 0 2.150050e-06 {vdd}
+ 2.200000e-06 {vdd} 2.200050e-06 0
+ 2.250000e-06 0 2.250050e-06 {vdd}
+ 2.300000e-06 {vdd} 2.300050e-06 0
+ 2.360000e-06 0 2.360050e-06 {vdd}
+ 2.410000e-06 {vdd} 2.410050e-06 0
+ 2.460000e-06 0 2.460050e-06 {vdd}
+ 2.510000e-06 {vdd} 2.510050e-06 0
+ 2.570000e-06 0 2.570050e-06 {vdd}
+ 2.620000e-06 {vdd} 2.620050e-06 0
+ 2.670000e-06 0 2.670050e-06 {vdd}
+ 2.730000e-06 {vdd} 2.730050e-06 0
+ 2.780000e-06 0 2.780050e-06 {vdd}
+ 2.830000e-06 {vdd} 2.830050e-06 0
+ 2.880000e-06 0 2.880050e-06 {vdd}
+ 2.940000e-06 {vdd} 2.940050e-06 0
+ 2.990000e-06 0 2.990050e-06 {vdd}
+ 3.040000e-06 {vdd} 3.040050e-06 0
+ 3.090000e-06 0 3.090050e-06 {vdd}
+ 3.150000e-06 {vdd} 3.150050e-06 0
+ 3.200000e-06 0 3.200050e-06 {vdd}
+ 3.250000e-06 {vdd} 3.250050e-06 0
+ 3.300000e-06 0 3.300050e-06 {vdd}
+ 3.360000e-06 {vdd} 3.360050e-06 0
+ 3.410000e-06 0 3.410050e-06 {vdd}
+ 3.460000e-06 {vdd} 3.460050e-06 0
+ 3.510000e-06 0 3.510050e-06 {vdd}
+ 3.570000e-06 {vdd} 3.570050e-06 0
+ 3.620000e-06 0 3.620050e-06 {vdd}
+ 3.670000e-06 {vdd} 3.670050e-06 0
+ 3.730000e-06 0 3.730050e-06 {vdd}
+ 3.780000e-06 {vdd} 3.780050e-06 0
+ 3.830000e-06 0 3.830050e-06 {vdd}
+ 3.880000e-06 {vdd} 3.880050e-06 0
+ 3.940000e-06 0 3.940050e-06 {vdd}
+ 3.990000e-06 {vdd} 3.990050e-06 0
+ ) td={cross_at}
Vcross9 cross9_src 0 pwl(0 0
+ 4.000000e-08 0 4.005000e-08 {vdd}
+ 9.000000e-08 {vdd} 9.005000e-08 0
+ 1.500000e-07 0 1.500500e-07 {vdd}
+ 2.000000e-07 {vdd} 2.000500e-07 0
+ 2.500000e-07 0 2.500500e-07 {vdd}
+ 3.000000e-07 {vdd} 3.000500e-07 0
+ 3.600000e-07 0 3.600500e-07 {vdd}
+ 4.100000e-07 {vdd} 4.100500e-07 0
+ 4.600000e-07 0 4.600500e-07 {vdd}
+ 5.100000e-07 {vdd} 5.100500e-07 0
+ 5.700000e-07 0 5.700500e-07 {vdd}
+ 6.200000e-07 {vdd} 6.200500e-07 0
+ 6.700000e-07 0 6.700500e-07 {vdd}
+ 7.200000e-07 {vdd} 7.200500e-07 0
+ 7.800000e-07 0 7.800500e-07 {vdd}
+ 8.300000e-07 {vdd} 8.300500e-07 0
+ 8.900000e-07 0 8.900500e-07 {vdd}
+ 9.300000e-07 {vdd} 9.300500e-07 0
+ 9.900000e-07 0 9.900500e-07 {vdd}
+ 1.040000e-06 {vdd} 1.040050e-06 0
+ 1.100000e-06 0 1.100050e-06 {vdd}
+ 1.140000e-06 {vdd} 1.140050e-06 0
+ 1.200000e-06 0 1.200050e-06 {vdd}
+ 1.250000e-06 {vdd} 1.250050e-06 0
+ 1.310000e-06 0 1.310050e-06 {vdd}
+ 1.360000e-06 {vdd} 1.360050e-06 0
+ 1.410000e-06 0 1.410050e-06 {vdd}
+ 1.460000e-06 {vdd} 1.460050e-06 0
+ 1.520000e-06 0 1.520050e-06 {vdd}
+ 1.570000e-06 {vdd} 1.570050e-06 0
+ 1.620000e-06 0 1.620050e-06 {vdd}
+ 1.670000e-06 {vdd} 1.670050e-06 0
+ 1.730000e-06 0 1.730050e-06 {vdd}
+ 1.780000e-06 {vdd} 1.780050e-06 0
+ 1.830000e-06 0 1.830050e-06 {vdd}
+ 1.880000e-06 {vdd} 1.880050e-06 0
+ 1.940000e-06 0 1.940050e-06 {vdd}
+ 1.990000e-06 {vdd} 1.990050e-06 0
+ 2.040000e-06 0 2.040050e-06 {vdd}
+ 2.090000e-06 {vdd} 2.090050e-06 0
+ 2.150000e-06 0 2.150050e-06 {vdd}
+ 2.200000e-06 {vdd} 2.200050e-06 0
+ 2.250000e-06 0 2.250050e-06 {vdd}
+ 2.300000e-06 {vdd} 2.300050e-06 0
+ 2.360000e-06 0 2.360050e-06 {vdd}
+ 2.410000e-06 {vdd} 2.410050e-06 0
+ 2.460000e-06 0 2.460050e-06 {vdd}
+ 2.510000e-06 {vdd} 2.510050e-06 0
+ 2.570000e-06 0 2.570050e-06 {vdd}
+ 2.620000e-06 {vdd} 2.620050e-06 0
+ 2.670000e-06 0 2.670050e-06 {vdd}
+ 2.720000e-06 {vdd} 2.720050e-06 0
+ 2.780000e-06 0 2.780050e-06 {vdd}
+ 2.830000e-06 {vdd} 2.830050e-06 0
+ 2.890000e-06 0 2.890050e-06 {vdd}
+ 2.930000e-06 {vdd} 2.930050e-06 0
+ 2.990000e-06 0 2.990050e-06 {vdd}
+ 3.040000e-06 {vdd} 3.040050e-06 0
+ 3.100000e-06 0 3.100050e-06 {vdd}
+ 3.140000e-06 {vdd} 3.140050e-06 0
+ 3.200000e-06 0 3.200050e-06 {vdd}
+ 3.250000e-06 {vdd} 3.250050e-06 0
+ 3.310000e-06 0 3.310050e-06 {vdd}
+ 3.360000e-06 {vdd} 3.360050e-06 0
+ 3.410000e-06 0 3.410050e-06 {vdd}
+ 3.460000e-06 {vdd} 3.460050e-06 0
+ 3.520000e-06 0 3.520050e-06 {vdd}
+ 3.570000e-06 {vdd} 3.570050e-06 0
+ 3.620000e-06 0 3.620050e-06 {vdd}
+ 3.670000e-06 {vdd} 3.670050e-06 0
+ 3.730000e-06 0 3.730050e-06 {vdd}
+ 3.780000e-06 {vdd} 3.780050e-06 0
+ 3.830000e-06 0 3.830050e-06 {vdd}
+ 3.880000e-06 {vdd} 3.880050e-06 0
+ 3.940000e-06 0 3.940050e-06 {vdd}
+ 3.990000e-06 {vdd} 3.990050e-06 0
+ ) td={cross_at}
Vcross10 cross10_src 0 pwl(0 0
+ 5.000000e-08 0 5.005000e-08 {vdd}
+ 9.000000e-08 {vdd} 9.005000e-08 0
+ 1.500000e-07 0 1.500500e-07 {vdd}
+ 1.900000e-07 {vdd} 1.900500e-07 0
+ 2.600000e-07 0 2.600500e-07 {vdd}
+ 3.000000e-07 {vdd} 3.000500e-07 0
+ 3.600000e-07 0 3.600500e-07 {vdd}
+ 4.100000e-07 {vdd} 4.100500e-07 0
+ 4.700000e-07 0 4.700500e-07 {vdd}
+ 5.100000e-07 {vdd} 5.100500e-07 0
+ 5.700000e-07 0 5.700500e-07 {vdd}
+ 6.200000e-07 {vdd} 6.200500e-07 0
+ 6.800000e-07 0 6.800500e-07 {vdd}
+ 7.200000e-07 {vdd} 7.200500e-07 0
+ 7.800000e-07 0 7.800500e-07 {vdd}
+ 8.300000e-07 {vdd} 8.300500e-07 0
+ 8.900000e-07 0 8.900500e-07 {vdd}
+ 9.300000e-07 {vdd} 9.300500e-07 0
+ 9.900000e-07 0 9.900500e-07 {vdd}
+ 1.040000e-06 {vdd} 1.040050e-06 0
+ 1.100000e-06 0 1.100050e-06 {vdd}
+ 1.140000e-06 {vdd} 1.140050e-06 0
+ 1.200000e-06 0 1.200050e-06 {vdd}
+ 1.250000e-06 {vdd} 1.250050e-06 0
+ 1.310000e-06 0 1.310050e-06 {vdd}
+ 1.350000e-06 {vdd} 1.350050e-06 0
+ 1.410000e-06 0 1.410050e-06 {vdd}
+ 1.460000e-06 {vdd} 1.460050e-06 0
+ 1.520000e-06 0 1.520050e-06 {vdd}
+ 1.560000e-06 {vdd} 1.560050e-06 0
+ 1.620000e-06 0 1.620050e-06 {vdd}
+ 1.670000e-06 {vdd} 1.670050e-06 0
+ 1.730000e-06 0 1.730050e-06 {vdd}
+ 1.770000e-06 {vdd} 1.770050e-06 0
+ 1.840000e-06 0 1.840050e-06 {vdd}
+ 1.880000e-06 {vdd} 1.880050e-06 0
+ 1.940000e-06 0 1.940050e-06 {vdd}
+ 1.980000e-06 {vdd} 1.980050e-06 0
+ 2.050000e-06 0 2.050050e-06 {vdd}
+ 2.090000e-06 {vdd} 2.090050e-06 0
+ 2.150000e-06 0 2.150050e-06 {vdd}
+ 2.190000e-06 {vdd} 2.190050e-06 0
+ 2.260000e-06 0 2.260050e-06 {vdd}
+ 2.300000e-06 {vdd} 2.300050e-06 0
+ 2.360000e-06 0 2.360050e-06 {vdd}
+ 2.410000e-06 {vdd} 2.410050e-06 0
+ 2.470000e-06 0 2.470050e-06 {vdd}
+ 2.510000e-06 {vdd} 2.510050e-06 0
+ 2.570000e-06 0 2.570050e-06 {vdd}
+ 2.620000e-06 {vdd} 2.620050e-06 0
+ 2.680000e-06 0 2.680050e-06 {vdd}
+ 2.720000e-06 {vdd} 2.720050e-06 0
+ 2.780000e-06 0 2.780050e-06 {vdd}
+ 2.830000e-06 {vdd} 2.830050e-06 0
+ 2.890000e-06 0 2.890050e-06 {vdd}
+ 2.930000e-06 {vdd} 2.930050e-06 0
+ 2.990000e-06 0 2.990050e-06 {vdd}
+ 3.040000e-06 {vdd} 3.040050e-06 0
+ 3.100000e-06 0 3.100050e-06 {vdd}
+ 3.140000e-06 {vdd} 3.140050e-06 0
+ 3.200000e-06 0 3.200050e-06 {vdd}
+ 3.250000e-06 {vdd} 3.250050e-06 0
+ 3.310000e-06 0 3.310050e-06 {vdd}
+ 3.350000e-06 {vdd} 3.350050e-06 0
+ 3.410000e-06 0 3.410050e-06 {vdd}
+ 3.460000e-06 {vdd} 3.460050e-06 0
+ 3.520000e-06 0 3.520050e-06 {vdd}
+ 3.560000e-06 {vdd} 3.560050e-06 0
+ 3.620000e-06 0 3.620050e-06 {vdd}
+ 3.670000e-06 {vdd} 3.670050e-06 0
+ 3.730000e-06 0 3.730050e-06 {vdd}
+ 3.770000e-06 {vdd} 3.770050e-06 0
+ 3.840000e-06 0 3.840050e-06 {vdd}
+ 3.880000e-06 {vdd} 3.880050e-06 0
+ 3.940000e-06 0 3.940050e-06 {vdd}
+ 3.980000e-06 {vdd} 3.980050e-06 0
+ ) td={cross_at}
Vcross11 cross11_src 0 pwl(0 0
+ 5.000000e-08 0 5.005000e-08 {vdd}
+ 9.000000e-08 {vdd} 9.005000e-08 0
+ 1.500000e-07 0 1.500500e-07 {vdd}
+ 1.900000e-07 {vdd} 1.900500e-07 0
+ 2.600000e-07 0 2.600500e-07 {vdd}
+ 3.000000e-07 {vdd} 3.000500e-07 0
+ 3.600000e-07 0 3.600500e-07 {vdd}
+ 4.000000e-07 {vdd} 4.000500e-07 0
+ 4.700000e-07 0 4.700500e-07 {vdd}
+ 5.100000e-07 {vdd} 5.100500e-07 0
+ 5.700000e-07 0 5.700500e-07 {vdd}
+ 6.100000e-07 {vdd} 6.100500e-07 0
+ 6.800000e-07 0 6.800500e-07 {vdd}
+ 7.200000e-07 {vdd} 7.200500e-07 0
+ 7.800000e-07 0 7.800500e-07 {vdd}
+ 8.200000e-07 {vdd} 8.200500e-07 0
+ 8.900000e-07 0 8.900500e-07 {vdd}
+ 9.300000e-07 {vdd} 9.300500e-07 0
+ 1.000000e-06 0 1.000050e-06 {vdd}
+ 1.030000e-06 {vdd} 1.030050e-06 0
+ 1.100000e-06 0 1.100050e-06 {vdd}
+ 1.140000e-06 {vdd} 1.140050e-06 0
+ 1.210000e-06 0 1.210050e-06 {vdd}
+ 1.250000e-06 {vdd} 1.250050e-06 0
+ 1.310000e-06 0 1.310050e-06 {vdd}
+ 1.350000e-06 {vdd} 1.350050e-06 0
+ 1.420000e-06 0 1.420050e-06 {vdd}
+ 1.460000e-06 {vdd} 1.460050e-06 0
+ 1.520000e-06 0 1.520050e-06 {vdd}
+ 1.560000e-06 {vdd} 1.560050e-06 0
+ 1.630000e-06 0 1.630050e-06 {vdd}
+ 1.670000e-06 {vdd} 1.670050e-06 0
+ 1.730000e-06 0 1.730050e-06 {vdd}
+ 1.770000e-06 {vdd} 1.770050e-06 0
+ 1.840000e-06 0 1.840050e-06 {vdd}
+ 1.880000e-06 {vdd} 1.880050e-06 0
+ 1.940000e-06 0 1.940050e-06 {vdd}
+ 1.980000e-06 {vdd} 1.980050e-06 0
+ 2.050000e-06 0 2.050050e-06 {vdd}
+ 2.090000e-06 {vdd} 2.090050e-06 0
+ 2.150000e-06 0 2.150050e-06 {vdd}
+ 2.190000e-06 {vdd} 2.190050e-06 0
+ 2.260000e-06 0 2.260050e-06 {vdd}
+ 2.300000e-06 {vdd} 2.300050e-06 0
+ 2.360000e-06 0 2.360050e-06 {vdd}
+ 2.400000e-06 {vdd} 2.400050e-06 0
+ 2.470000e-06 0 2.470050e-06 {vdd}
+ 2.510000e-06 {vdd} 2.510050e-06 0
+ 2.570000e-06 0 2.570050e-06 {vdd}
+ 2.610000e-06 {vdd} 2.610050e-06 0
+ 2.680000e-06 0 2.680050e-06 {vdd}
+ 2.720000e-06 {vdd} 2.720050e-06 0
+ 2.780000e-06 0 2.780050e-06 {vdd}
+ 2.820000e-06 {vdd} 2.820050e-06 0
+ 2.890000e-06 0 2.890050e-06 {vdd}
+ 2.930000e-06 {vdd} 2.930050e-06 0
+ 3.000000e-06 0 3.000050e-06 {vdd}
+ 3.030000e-06 {vdd} 3.030050e-06 0
+ 3.100000e-06 0 3.100050e-06 {vdd}
+ 3.140000e-06 {vdd} 3.140050e-06 0
+ 3.210000e-06 0 3.210050e-06 {vdd}
+ 3.250000e-06 {vdd} 3.250050e-06 0
+ 3.310000e-06 0 3.310050e-06 {vdd}
+ 3.350000e-06 {vdd} 3.350050e-06 0
+ 3.420000e-06 0 3.420050e-06 {vdd}
+ 3.460000e-06 {vdd} 3.460050e-06 0
+ 3.520000e-06 0 3.520050e-06 {vdd}
+ 3.560000e-06 {vdd} 3.560050e-06 0
+ 3.630000e-06 0 3.630050e-06 {vdd}
+ 3.670000e-06 {vdd} 3.670050e-06 0
+ 3.730000e-06 0 3.730050e-06 {vdd}
+ 3.770000e-06 {vdd} 3.770050e-06 0
+ 3.840000e-06 0 3.840050e-06 {vdd}
+ 3.880000e-06 {vdd} 3.880050e-06 0
+ 3.940000e-06 0 3.940050e-06 {vdd}
+ 3.980000e-06 {vdd} 3.980050e-06 0
+ ) td={cross_at}
Vcross12 cross12_src 0 pwl(0 0
+ 5.000000e-08 0 5.005000e-08 {vdd}
+ 9.000000e-08 {vdd} 9.005000e-08 0
+ 1.600000e-07 0 1.600500e-07 {vdd}
+ 1.900000e-07 {vdd} 1.900500e-07 0
+ 2.600000e-07 0 2.600500e-07 {vdd}
+ 3.000000e-07 {vdd} 3.000500e-07 0
+ 3.700000e-07 0 3.700500e-07 {vdd}
+ 4.000000e-07 {vdd} 4.000500e-07 0
+ 4.700000e-07 0 4.700500e-07 {vdd}
+ 5.100000e-07 {vdd} 5.100500e-07 0
+ 5.800000e-07 0 5.800500e-07 {vdd}
+ 6.100000e-07 {vdd} 6.100500e-07 0
+ 6.800000e-07 0 6.800500e-07 {vdd}
+ 7.200000e-07 {vdd} 7.200500e-07 0
+ 7.900000e-07 0 7.900500e-07 {vdd}
+ 8.200000e-07 {vdd} 8.200500e-07 0
+ 8.900000e-07 0 8.900500e-07 {vdd}
+ 9.300000e-07 {vdd} 9.300500e-07 0
+ 1.000000e-06 0 1.000050e-06 {vdd}
+ 1.030000e-06 {vdd} 1.030050e-06 0
+ 1.100000e-06 0 1.100050e-06 {vdd}
+ 1.140000e-06 {vdd} 1.140050e-06 0
+ 1.210000e-06 0 1.210050e-06 {vdd}
+ 1.240000e-06 {vdd} 1.240050e-06 0
+ 1.310000e-06 0 1.310050e-06 {vdd}
+ 1.350000e-06 {vdd} 1.350050e-06 0
+ 1.420000e-06 0 1.420050e-06 {vdd}
+ 1.450000e-06 {vdd} 1.450050e-06 0
+ 1.520000e-06 0 1.520050e-06 {vdd}
+ 1.560000e-06 {vdd} 1.560050e-06 0
+ 1.630000e-06 0 1.630050e-06 {vdd}
+ 1.660000e-06 {vdd} 1.660050e-06 0
+ 1.730000e-06 0 1.730050e-06 {vdd}
+ 1.770000e-06 {vdd} 1.770050e-06 0
+ 1.840000e-06 0 1.840050e-06 {vdd}
+ 1.870000e-06 {vdd} 1.870050e-06 0
+ 1.940000e-06 0 1.940050e-06 {vdd}
+ 1.980000e-06 {vdd} 1.980050e-06 0
+ 2.050000e-06 0 2.050050e-06 {vdd}
+ 2.090000e-06 {vdd} 2.090050e-06 0
+ 2.160000e-06 0 2.160050e-06 {vdd}
+ 2.190000e-06 {vdd} 2.190050e-06 0
+ 2.260000e-06 0 2.260050e-06 {vdd}
+ 2.300000e-06 {vdd} 2.300050e-06 0
+ 2.370000e-06 0 2.370050e-06 {vdd}
+ 2.400000e-06 {vdd} 2.400050e-06 0
+ 2.470000e-06 0 2.470050e-06 {vdd}
+ 2.510000e-06 {vdd} 2.510050e-06 0
+ 2.580000e-06 0 2.580050e-06 {vdd}
+ 2.610000e-06 {vdd} 2.610050e-06 0
+ 2.680000e-06 0 2.680050e-06 {vdd}
+ 2.720000e-06 {vdd} 2.720050e-06 0
+ 2.790000e-06 0 2.790050e-06 {vdd}
+ 2.820000e-06 {vdd} 2.820050e-06 0
+ 2.890000e-06 0 2.890050e-06 {vdd}
+ 2.930000e-06 {vdd} 2.930050e-06 0
+ 3.000000e-06 0 3.000050e-06 {vdd}
+ 3.030000e-06 {vdd} 3.030050e-06 0
+ 3.100000e-06 0 3.100050e-06 {vdd}
+ 3.140000e-06 {vdd} 3.140050e-06 0
+ 3.210000e-06 0 3.210050e-06 {vdd}
+ 3.240000e-06 {vdd} 3.240050e-06 0
+ 3.310000e-06 0 3.310050e-06 {vdd}
+ 3.350000e-06 {vdd} 3.350050e-06 0
+ 3.420000e-06 0 3.420050e-06 {vdd}
+ 3.450000e-06 {vdd} 3.450050e-06 0
+ 3.520000e-06 0 3.520050e-06 {vdd}
+ 3.560000e-06 {vdd} 3.560050e-06 0
+ 3.630000e-06 0 3.630050e-06 {vdd}
+ 3.660000e-06 {vdd} 3.660050e-06 0
+ 3.730000e-06 0 3.730050e-06 {vdd}
+ 3.770000e-06 {vdd} 3.770050e-06 0
+ 3.840000e-06 0 3.840050e-06 {vdd}
+ 3.870000e-06 {vdd} 3.870050e-06 0
+ 3.940000e-06 0 3.940050e-06 {vdd}
+ 3.980000e-06 {vdd} 3.980050e-06 0
+ ) td={cross_at}
Vcross13 cross13_src 0 pwl(0 0
+ 5.000000e-08 0 5.005000e-08 {vdd}
+ 8.000000e-08 {vdd} 8.005000e-08 0
+ 1.600000e-07 0 1.600500e-07 {vdd}
+ 1.900000e-07 {vdd} 1.900500e-07 0
+ 2.600000e-07 0 2.600500e-07 {vdd}
+ 2.900000e-07 {vdd} 2.900500e-07 0
+ 3.700000e-07 0 3.700500e-07 {vdd}
+ 4.000000e-07 {vdd} 4.000500e-07 0
+ 4.700000e-07 0 4.700500e-07 {vdd}
+ 5.000000e-07 {vdd} 5.000500e-07 0
+ 5.800000e-07 0 5.800500e-07 {vdd}
+ 6.100000e-07 {vdd} 6.100500e-07 0
+ 6.800000e-07 0 6.800500e-07 {vdd}
+ 7.100000e-07 {vdd} 7.100500e-07 0
+ 7.900000e-07 0 7.900500e-07 {vdd}
+ 8.200000e-07 {vdd} 8.200500e-07 0
+ 8.900000e-07 0 8.900500e-07 {vdd}
+ 9.200000e-07 {vdd} 9.200500e-07 0
+ 1.000000e-06 0 1.000050e-06 {vdd}
+ 1.030000e-06 {vdd} 1.030050e-06 0
+ 1.110000e-06 0 1.110050e-06 {vdd}
+ 1.140000e-06 {vdd} 1.140050e-06 0
+ 1.210000e-06 0 1.210050e-06 {vdd}
+ 1.240000e-06 {vdd} 1.240050e-06 0
+ 1.320000e-06 0 1.320050e-06 {vdd}
+ 1.350000e-06 {vdd} 1.350050e-06 0
+ 1.420000e-06 0 1.420050e-06 {vdd}
+ 1.450000e-06 {vdd} 1.450050e-06 0
+ 1.530000e-06 0 1.530050e-06 {vdd}
+ 1.560000e-06 {vdd} 1.560050e-06 0
+ 1.630000e-06 0 1.630050e-06 {vdd}
+ 1.660000e-06 {vdd} 1.660050e-06 0
+ 1.740000e-06 0 1.740050e-06 {vdd}
+ 1.770000e-06 {vdd} 1.770050e-06 0
+ 1.840000e-06 0 1.840050e-06 {vdd}
+ 1.870000e-06 {vdd} 1.870050e-06 0
+ 1.950000e-06 0 1.950050e-06 {vdd}
+ 1.980000e-06 {vdd} 1.980050e-06 0
+ 2.050000e-06 0 2.050050e-06 {vdd}
+ 2.080000e-06 {vdd} 2.080050e-06 0
+ 2.160000e-06 0 2.160050e-06 {vdd}
+ 2.190000e-06 {vdd} 2.190050e-06 0
+ 2.260000e-06 0 2.260050e-06 {vdd}
+ 2.290000e-06 {vdd} 2.290050e-06 0
+ 2.370000e-06 0 2.370050e-06 {vdd}
+ 2.400000e-06 {vdd} 2.400050e-06 0
+ 2.470000e-06 0 2.470050e-06 {vdd}
+ 2.500000e-06 {vdd} 2.500050e-06 0
+ 2.580000e-06 0 2.580050e-06 {vdd}
+ 2.610000e-06 {vdd} 2.610050e-06 0
+ 2.680000e-06 0 2.680050e-06 {vdd}
+ 2.710000e-06 {vdd} 2.710050e-06 0
+ 2.790000e-06 0 2.790050e-06 {vdd}
+ 2.820000e-06 {vdd} 2.820050e-06 0
+ 2.890000e-06 0 2.890050e-06 {vdd}
+ 2.920000e-06 {vdd} 2.920050e-06 0
+ 3.000000e-06 0 3.000050e-06 {vdd}
+ 3.030000e-06 {vdd} 3.030050e-06 0
+ 3.110000e-06 0 3.110050e-06 {vdd}
+ 3.140000e-06 {vdd} 3.140050e-06 0
+ 3.210000e-06 0 3.210050e-06 {vdd}
+ 3.240000e-06 {vdd} 3.240050e-06 0
+ 3.320000e-06 0 3.320050e-06 {vdd}
+ 3.350000e-06 {vdd} 3.350050e-06 0
+ 3.420000e-06 0 3.420050e-06 {vdd}
+ 3.450000e-06 {vdd} 3.450050e-06 0
+ 3.530000e-06 0 3.530050e-06 {vdd}
+ 3.560000e-06 {vdd} 3.560050e-06 0
+ 3.630000e-06 0 3.630050e-06 {vdd}
+ 3.660000e-06 {vdd} 3.660050e-06 0
+ 3.740000e-06 0 3.740050e-06 {vdd}
+ 3.770000e-06 {vdd} 3.770050e-06 0
+ 3.840000e-06 0 3.840050e-06 {vdd}
+ 3.870000e-06 {vdd} 3.870050e-06 0
+ 3.950000e-06 0 3.950050e-06 {vdd}
+ 3.980000e-06 {vdd} 3.980050e-06 0
+ ) td={cross_at}
Vcross14 cross14_src 0 pwl(0 0
+ 6.000000e-08 0 6.005000e-08 {vdd}
+ 8.000000e-08 {vdd} 8.005000e-08 0
+ 1.600000e-07 0 1.600500e-07 {vdd}
+ 1.800000e-07 {vdd} 1.800500e-07 0
+ 2.700000e-07 0 2.700500e-07 {vdd}
+ 2.900000e-07 {vdd} 2.900500e-07 0
+ 3.700000e-07 0 3.700500e-07 {vdd}
+ 4.000000e-07 {vdd} 4.000500e-07 0
+ 4.800000e-07 0 4.800500e-07 {vdd}
+ 5.000000e-07 {vdd} 5.000500e-07 0
+ 5.800000e-07 0 5.800500e-07 {vdd}
+ 6.100000e-07 {vdd} 6.100500e-07 0
+ 6.900000e-07 0 6.900500e-07 {vdd}
+ 7.100000e-07 {vdd} 7.100500e-07 0
+ 7.900000e-07 0 7.900500e-07 {vdd}
+ 8.200000e-07 {vdd} 8.200500e-07 0
+ 9.000000e-07 0 9.000500e-07 {vdd}
+ 9.200000e-07 {vdd} 9.200500e-07 0
+ 1.000000e-06 0 1.000050e-06 {vdd}
+ 1.030000e-06 {vdd} 1.030050e-06 0
+ 1.110000e-06 0 1.110050e-06 {vdd}
+ 1.130000e-06 {vdd} 1.130050e-06 0
+ 1.210000e-06 0 1.210050e-06 {vdd}
+ 1.240000e-06 {vdd} 1.240050e-06 0
+ 1.320000e-06 0 1.320050e-06 {vdd}
+ 1.340000e-06 {vdd} 1.340050e-06 0
+ 1.420000e-06 0 1.420050e-06 {vdd}
+ 1.450000e-06 {vdd} 1.450050e-06 0
+ 1.530000e-06 0 1.530050e-06 {vdd}
+ 1.550000e-06 {vdd} 1.550050e-06 0
+ 1.630000e-06 0 1.630050e-06 {vdd}
+ 1.660000e-06 {vdd} 1.660050e-06 0
+ 1.740000e-06 0 1.740050e-06 {vdd}
+ 1.760000e-06 {vdd} 1.760050e-06 0
+ 1.840000e-06 0 1.840050e-06 {vdd}
+ 1.870000e-06 {vdd} 1.870050e-06 0
+ 1.950000e-06 0 1.950050e-06 {vdd}
+ 1.970000e-06 {vdd} 1.970050e-06 0
+ 2.060000e-06 0 2.060050e-06 {vdd}
+ 2.080000e-06 {vdd} 2.080050e-06 0
+ 2.160000e-06 0 2.160050e-06 {vdd}
+ 2.180000e-06 {vdd} 2.180050e-06 0
+ 2.270000e-06 0 2.270050e-06 {vdd}
+ 2.290000e-06 {vdd} 2.290050e-06 0
+ 2.370000e-06 0 2.370050e-06 {vdd}
+ 2.400000e-06 {vdd} 2.400050e-06 0
+ 2.480000e-06 0 2.480050e-06 {vdd}
+ 2.500000e-06 {vdd} 2.500050e-06 0
+ 2.580000e-06 0 2.580050e-06 {vdd}
+ 2.610000e-06 {vdd} 2.610050e-06 0
+ 2.690000e-06 0 2.690050e-06 {vdd}
+ 2.710000e-06 {vdd} 2.710050e-06 0
+ 2.790000e-06 0 2.790050e-06 {vdd}
+ 2.820000e-06 {vdd} 2.820050e-06 0
+ 2.900000e-06 0 2.900050e-06 {vdd}
+ 2.920000e-06 {vdd} 2.920050e-06 0
+ 3.000000e-06 0 3.000050e-06 {vdd}
+ 3.030000e-06 {vdd} 3.030050e-06 0
+ 3.110000e-06 0 3.110050e-06 {vdd}
+ 3.130000e-06 {vdd} 3.130050e-06 0
+ 3.210000e-06 0 3.210050e-06 {vdd}
+ 3.240000e-06 {vdd} 3.240050e-06 0
+ 3.320000e-06 0 3.320050e-06 {vdd}
+ 3.340000e-06 {vdd} 3.340050e-06 0
+ 3.420000e-06 0 3.420050e-06 {vdd}
+ 3.450000e-06 {vdd} 3.450050e-06 0
+ 3.530000e-06 0 3.530050e-06 {vdd}
+ 3.550000e-06 {vdd} 3.550050e-06 0
+ 3.630000e-06 0 3.630050e-06 {vdd}
+ 3.660000e-06 {vdd} 3.660050e-06 0
+ 3.740000e-06 0 3.740050e-06 {vdd}
+ 3.760000e-06 {vdd} 3.760050e-06 0
+ 3.840000e-06 0 3.840050e-06 {vdd}
+ 3.870000e-06 {vdd} 3.870050e-06 0
+ 3.950000e-06 0 3.950050e-06 {vdd}
+ 3.970000e-06 {vdd} 3.970050e-06 0
+ ) td={cross_at}
Vcross15 cross15_src 0 pwl(0 0
+ 6.000000e-08 0 6.005000e-08 {vdd}
+ 8.000000e-08 {vdd} 8.005000e-08 0
+ 1.600000e-07 0 1.600500e-07 {vdd}
+ 1.800000e-07 {vdd} 1.800500e-07 0
+ 2.700000e-07 0 2.700500e-07 {vdd}
+ 2.900000e-07 {vdd} 2.900500e-07 0
+ 3.700000e-07 0 3.700500e-07 {vdd}
+ 3.900000e-07 {vdd} 3.900500e-07 0
+ 4.800000e-07 0 4.800500e-07 {vdd}
+ 5.000000e-07 {vdd} 5.000500e-07 0
+ 5.900000e-07 0 5.900500e-07 {vdd}
+ 6.000000e-07 {vdd} 6.000500e-07 0
+ 6.900000e-07 0 6.900500e-07 {vdd}
+ 7.100000e-07 {vdd} 7.100500e-07 0
+ 8.000000e-07 0 8.000500e-07 {vdd}
+ 8.100000e-07 {vdd} 8.100500e-07 0
+ 9.000000e-07 0 9.000500e-07 {vdd}
+ 9.200000e-07 {vdd} 9.200500e-07 0
+ 1.010000e-06 0 1.010050e-06 {vdd}
+ 1.020000e-06 {vdd} 1.020050e-06 0
+ 1.110000e-06 0 1.110050e-06 {vdd}
+ 1.130000e-06 {vdd} 1.130050e-06 0
+ 1.220000e-06 0 1.220050e-06 {vdd}
+ 1.230000e-06 {vdd} 1.230050e-06 0
+ 1.320000e-06 0 1.320050e-06 {vdd}
+ 1.340000e-06 {vdd} 1.340050e-06 0
+ 1.430000e-06 0 1.430050e-06 {vdd}
+ 1.440000e-06 {vdd} 1.440050e-06 0
+ 1.530000e-06 0 1.530050e-06 {vdd}
+ 1.550000e-06 {vdd} 1.550050e-06 0
+ 1.640000e-06 0 1.640050e-06 {vdd}
+ 1.660000e-06 {vdd} 1.660050e-06 0
+ 1.740000e-06 0 1.740050e-06 {vdd}
+ 1.760000e-06 {vdd} 1.760050e-06 0
+ 1.850000e-06 0 1.850050e-06 {vdd}
+ 1.870000e-06 {vdd} 1.870050e-06 0
+ 1.950000e-06 0 1.950050e-06 {vdd}
+ 1.970000e-06 {vdd} 1.970050e-06 0
+ 2.060000e-06 0 2.060050e-06 {vdd}
+ 2.080000e-06 {vdd} 2.080050e-06 0
+ 2.160000e-06 0 2.160050e-06 {vdd}
+ 2.180000e-06 {vdd} 2.180050e-06 0
+ 2.270000e-06 0 2.270050e-06 {vdd}
+ 2.290000e-06 {vdd} 2.290050e-06 0
+ 2.370000e-06 0 2.370050e-06 {vdd}
+ 2.390000e-06 {vdd} 2.390050e-06 0
+ 2.480000e-06 0 2.480050e-06 {vdd}
+ 2.500000e-06 {vdd} 2.500050e-06 0
+ 2.590000e-06 0 2.590050e-06 {vdd}
+ 2.600000e-06 {vdd} 2.600050e-06 0
+ 2.690000e-06 0 2.690050e-06 {vdd}
+ 2.710000e-06 {vdd} 2.710050e-06 0
+ 2.800000e-06 0 2.800050e-06 {vdd}
+ 2.810000e-06 {vdd} 2.810050e-06 0
+ 2.900000e-06 0 2.900050e-06 {vdd}
+ 2.920000e-06 {vdd} 2.920050e-06 0
+ 3.010000e-06 0 3.010050e-06 {vdd}
+ 3.020000e-06 {vdd} 3.020050e-06 0
+ 3.110000e-06 0 3.110050e-06 {vdd}
+ 3.130000e-06 {vdd} 3.130050e-06 0
+ 3.220000e-06 0 3.220050e-06 {vdd}
+ 3.230000e-06 {vdd} 3.230050e-06 0
+ 3.320000e-06 0 3.320050e-06 {vdd}
+ 3.340000e-06 {vdd} 3.340050e-06 0
+ 3.430000e-06 0 3.430050e-06 {vdd}
+ 3.440000e-06 {vdd} 3.440050e-06 0
+ 3.530000e-06 0 3.530050e-06 {vdd}
+ 3.550000e-06 {vdd} 3.550050e-06 0
+ 3.640000e-06 0 3.640050e-06 {vdd}
+ 3.660000e-06 {vdd} 3.660050e-06 0
+ 3.740000e-06 0 3.740050e-06 {vdd}
+ 3.760000e-06 {vdd} 3.760050e-06 0
+ 3.850000e-06 0 3.850050e-06 {vdd}
+ 3.870000e-06 {vdd} 3.870050e-06 0
+ 3.950000e-06 0 3.950050e-06 {vdd}
+ 3.970000e-06 {vdd} 3.970050e-06 0
+ ) td={cross_at}
