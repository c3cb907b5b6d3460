* wd_out: common-source push-pull output with power-down pulls and current limits

.subckt wd_out vdd vss a b out ib vbp pd pdb

* pmos output, ten 8 um2 units drawn apart, sized for vdd - a near 1.1 V
* at 125 uA slow and cold
xmpout1 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout2 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout3 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout4 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout5 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout6 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout7 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout8 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout9 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1
xmpout10 out a vdd vdd sg13_hv_pmos w=8u l=1u ng=1

* nmos output, ten 8.1 um2 units drawn apart, sized for b near 1.0 V
* at 125 uA slow and cold
xmnout1 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout2 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout3 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout4 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout5 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout6 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout7 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout8 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout9 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
xmnout10 out b vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1

* source limit
* the sense copy's current above its reference flows into the diode at sl and
* is mirrored onto a, so every inner node is a diode and a stays the loop's
* only slow node
* 1/640 of the pmos output's w/l
xmpsense sl a vdd vdd sg13_hv_pmos w=1.25u l=10u ng=1
* two nmos units of ib, a 1 uA reference, in triode below the limit
xmpref1 sl ib vss vss sg13_hv_nmos w=11.2u l=7u ng=2
xmpref2 sl ib vss vss sg13_hv_nmos w=11.2u l=7u ng=2
* mirror gain of 20 onto a
xmpsd sl sl vss vss sg13_hv_nmos w=1u l=2u ng=1
xmpsm pl sl vss vss sg13_hv_nmos w=2u l=2u ng=1
xmpld pl pl vdd vdd sg13_hv_pmos w=1u l=1u ng=1
* half a pmos unit holds pl at vdd below the limit
xmpkeep pl vbp vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xmplc a pl vdd vdd sg13_hv_pmos w=10u l=1u ng=1

* sink limit, the mirror image on b
* three series units for 1/600 of the nmos output's w/l
xmnsense1 nl b ns1 vss sg13_hv_nmos w=1u l=8u ng=1
xmnsense2 ns1 b ns2 vss sg13_hv_nmos w=1u l=8u ng=1
xmnsense3 ns2 b vss vss sg13_hv_nmos w=1u l=8u ng=1
* two pmos units of the bias line, a 1 uA reference, in triode below the limit
xmnref1 nl vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xmnref2 nl vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
* mirror gain of 20 onto b
xmnsd nl nl vdd vdd sg13_hv_pmos w=1u l=2u ng=1
xmnsm nm nl vdd vdd sg13_hv_pmos w=2u l=2u ng=1
xmnld nm nm vss vss sg13_hv_nmos w=1u l=1u ng=1
* half an nmos unit holds nm at vss below the limit
xmnkeep nm ib vss vss sg13_hv_nmos w=5.6u l=7u ng=1
xmnlc b nm vss vss sg13_hv_nmos w=10u l=1u ng=1

* start-up hold
* h powers up high on its cap and holds a at vdd and b at vss until the ib units
* pull it down. hb then rises on the bias line, and both rest with no current
* one nmos unit of ib
xmhr h ib vss vss sg13_hv_nmos w=11.2u l=7u ng=2
* one pmos unit of the bias line
xmhp hb vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1
xmhn hb h vss vss sg13_hv_nmos w=1u l=1u ng=1
xmha a hb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmhb b h vss vss sg13_hv_nmos w=1u l=1u ng=1
* the clamps' gates tie h to vss and hb to vdd, so these caps, several times the
* node's own, set the hold on a supply ramp
xchu h vdd cap_cmim w=10u l=10u
xchd hb vss cap_cmim w=10u l=10u
* disabled, h is set high, so a second enable starts like a power-up
xmhs h pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmhd hb pd vss vss sg13_hv_nmos w=1u l=1u ng=1

* power-down pulls, minimum switches
xmpda a pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmpdb b pd vss vss sg13_hv_nmos w=1u l=1u ng=1

.ends wd_out
