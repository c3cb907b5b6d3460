* wd_core: amplifier core, blocks 2 to 5

.subckt wd_core vdd vss inp inn out ib pd pdb fl fr

xfc vdd vss inp inn ib pd pdb a b la lb iabp iabn vbp fl fr wd_fc
xab vdd vss a b la lb iabp iabn pd pdb wd_ab
xout vdd vss a b out ib vbp pd pdb wd_out
xcomp a b out vss wd_comp

.ends wd_core
