* hold: input hold pair to vcm
.subckt hold inp inn vcm hold vdd vss

* gate drivers, about 1 pF of gates each, switched once at done
XI1 hold_n hold vdd vss sg13g2_inv_4
XI2 hold_on hold_n vdd vss sg13g2_inv_4

* 55 ohm a side at slow_cold: a live IF behind the 200 ohm source keeps a fifth of its swing,
* and calibration under it leaves at most 2.44 mV across the trim range on the model
XN1 inp hold_on vcm vss sg13_lv_nmos w=180u l=0.5u ng=36
XP1 inp hold_n vcm vdd sg13_lv_pmos w=480u l=0.2u ng=96
XN2 inn hold_on vcm vss sg13_lv_nmos w=180u l=0.5u ng=36
XP2 inn hold_n vcm vdd sg13_lv_pmos w=480u l=0.2u ng=96
.ends hold
