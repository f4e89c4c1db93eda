* hold: input hold pair to vcm
.subckt hold inp inn vcm hold vdd vss

* hold_n drives about 0.34 pF of PMOS gate, once at done
XI hold_n hold vdd vss sg13g2_inv_4

* 190 ohm a side at slow_cold, so a held input settles in a fraction of phase 1 even with the source off
XN1 inp hold vcm vss sg13_lv_nmos w=60u l=0.5u ng=12
XP1 inp hold_n vcm vdd sg13_lv_pmos w=160u l=0.2u ng=32
XN2 inn hold vcm vss sg13_lv_nmos w=60u l=0.5u ng=12
XP2 inn hold_n vcm vdd sg13_lv_pmos w=160u l=0.2u ng=32
.ends hold
