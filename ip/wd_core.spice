* wd_core: amplifier core, blocks 2 to 5

.subckt wd_core vdd vss inp inn out ib pd pdb

xfc vdd vss inp inn ib pd pdb a b la lb iabp iabn wd_fc
xab vdd vss a b la lb iabp iabn pd pdb wd_ab
xout vdd vss a b out pd pdb wd_out
xcomp a b out vss wd_comp

* estimated wire loads until the core is drawn
xcw_a a vss cparasitic c=20f
xcw_b b vss cparasitic c=20f
xcw_la la vss cparasitic c=10f
xcw_lb lb vss cparasitic c=10f
xcw_out out vss cparasitic c=30f
xcw_inp inp vss cparasitic c=10f
xcw_inn inn vss cparasitic c=10f

.ends wd_core
