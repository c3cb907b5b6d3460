* wd_out: common-source push-pull output with power-down pulls

.subckt wd_out vdd vss a b out pd pdb

* ten 8 um2 units, sized for vdd - a near 1.1 V at 125 uA slow and cold
xmpout out a vdd vdd sg13_hv_pmos w=80u l=1u ng=10
* ten 8.1 um2 units, sized for b near 1.0 V at 125 uA slow and cold
xmnout out b vss vss sg13_hv_nmos w=45u l=1.8u ng=10

* power-down pulls, minimum switches
xmpda a pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmpdb b pd vss vss sg13_hv_nmos w=1u l=1u ng=1

.ends wd_out
