* wd_fc: pmos-input folded cascode with its bias lines

.subckt wd_fc vdd vss inp inn ib pd pdb a b la lb iabp iabn vbp fl fr

* nmos bias diode, l of 7 um like every nmos copy of ib
xmnb ib ib vss vss sg13_hv_nmos w=11.2u l=7u ng=2

* pmos bias line
* one nmos unit, 0.5 uA into the pmos diode
xmnbp vbp ib vss vss sg13_hv_nmos w=11.2u l=7u ng=2
* pmos unit for the tail and the nmos stack current
xmpb vbp vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* cascode bias
* half a pmos unit, 0.25 uA
xmpcn vcn vbp vdd vdd sg13_hv_pmos w=1u l=4u ng=1
* replica of the nmos cascodes at their current density, lifted by 0.25 uA
* in 0.8 mohm, which sets the fold nodes near 0.2 V at 27 C. the drop is ib times an
* rppd ratio, so it is ptat like the vdsat it must cover
xmncb vcn vcn scn vss sg13_hv_nmos w=1.6u l=1u ng=1
* fifteen 100 um segments in series, as drawn
xrcb1 scn rcb1 vss rppd w=0.5u l=100u b=0
xrcb2 rcb1 rcb2 vss rppd w=0.5u l=100u b=0
xrcb3 rcb2 rcb3 vss rppd w=0.5u l=100u b=0
xrcb4 rcb3 rcb4 vss rppd w=0.5u l=100u b=0
xrcb5 rcb4 rcb5 vss rppd w=0.5u l=100u b=0
xrcb6 rcb5 rcb6 vss rppd w=0.5u l=100u b=0
xrcb7 rcb6 rcb7 vss rppd w=0.5u l=100u b=0
xrcb8 rcb7 rcb8 vss rppd w=0.5u l=100u b=0
xrcb9 rcb8 rcb9 vss rppd w=0.5u l=100u b=0
xrcb10 rcb9 rcb10 vss rppd w=0.5u l=100u b=0
xrcb11 rcb10 rcb11 vss rppd w=0.5u l=100u b=0
xrcb12 rcb11 rcb12 vss rppd w=0.5u l=100u b=0
xrcb13 rcb12 rcb13 vss rppd w=0.5u l=100u b=0
xrcb14 rcb13 rcb14 vss rppd w=0.5u l=100u b=0
xrcb15 rcb14 vss vss rppd w=0.5u l=100u b=0
* half an nmos unit, 0.25 uA
xmncp vcp ib vss vss sg13_hv_nmos w=5.6u l=7u ng=1
* replica of the pmos cascodes, dropped by 0.25 uA in 0.9 mohm, which holds
* the mirror's vds plus degeneration near 0.2 V at 27 C
xmpcb vcp vcp scp vdd sg13_hv_pmos w=4.8u l=1u ng=1
* fifteen 110 um segments in series, as drawn
xrpb1 vdd rpb1 vss rppd w=0.5u l=110u b=0
xrpb2 rpb1 rpb2 vss rppd w=0.5u l=110u b=0
xrpb3 rpb2 rpb3 vss rppd w=0.5u l=110u b=0
xrpb4 rpb3 rpb4 vss rppd w=0.5u l=110u b=0
xrpb5 rpb4 rpb5 vss rppd w=0.5u l=110u b=0
xrpb6 rpb5 rpb6 vss rppd w=0.5u l=110u b=0
xrpb7 rpb6 rpb7 vss rppd w=0.5u l=110u b=0
xrpb8 rpb7 rpb8 vss rppd w=0.5u l=110u b=0
xrpb9 rpb8 rpb9 vss rppd w=0.5u l=110u b=0
xrpb10 rpb9 rpb10 vss rppd w=0.5u l=110u b=0
xrpb11 rpb10 rpb11 vss rppd w=0.5u l=110u b=0
xrpb12 rpb11 rpb12 vss rppd w=0.5u l=110u b=0
xrpb13 rpb12 rpb13 vss rppd w=0.5u l=110u b=0
xrpb14 rpb13 rpb14 vss rppd w=0.5u l=110u b=0
xrpb15 rpb14 scp vss rppd w=0.5u l=110u b=0

* tail, four pmos units for 2 uA
xmpt tail vbp vdd vdd sg13_hv_pmos w=8u l=4u ng=4

* input pair, four 12 um2 units a side for the common-centroid array
* 48 um2 a side holds the pair's offset share near 0.9 mV
xm1a fr inp tail tail sg13_hv_pmos w=6u l=2u ng=1
xm1b fr inp tail tail sg13_hv_pmos w=6u l=2u ng=1
xm1c fr inp tail tail sg13_hv_pmos w=6u l=2u ng=1
xm1d fr inp tail tail sg13_hv_pmos w=6u l=2u ng=1
xm2a fl inn tail tail sg13_hv_pmos w=6u l=2u ng=1
xm2b fl inn tail tail sg13_hv_pmos w=6u l=2u ng=1
xm2c fl inn tail tail sg13_hv_pmos w=6u l=2u ng=1
xm2d fl inn tail tail sg13_hv_pmos w=6u l=2u ng=1

* fold sinks
* 4.7 nmos units for 2.3 uA at the 0.2 V fold node, 368 um2 cuts their offset
* share, w/l of 7.5 keeps vdsat near 0.13 V at 27 C and 0.17 V at 125 C fast.
* each side is two halves of the abba row
xmn3a fl ib vss vss sg13_hv_nmos w=26.3u l=7u ng=3
xmn3b fl ib vss vss sg13_hv_nmos w=26.3u l=7u ng=3
xmn4a fr ib vss vss sg13_hv_nmos w=26.3u l=7u ng=3
xmn4b fr ib vss vss sg13_hv_nmos w=26.3u l=7u ng=3

* nmos cascodes, short l for a high pole at the fold node, wide for a small vdsat
xmn5 lb vcn fl vss sg13_hv_nmos w=8u l=1u ng=2
xmn6 b vcn fr vss sg13_hv_nmos w=8u l=1u ng=2

* top mirror
* 15 kohm degeneration, 20 mV at 1.25 uA, takes a quarter off the mirror's offset share
xrm3 vdd sm3 vss rppd w=0.5u l=30u b=0
xrm4 vdd sm4 vss rppd w=0.5u l=30u b=0
* weak to moderate inversion (gm/id 22 slow and cold, 17 at 27 C, 12 at 125 C
* fast), since the mirror and its cascode must fit under the vsg of the output
* device, 0.48 V at 125 C fast.
* each side is two halves of the abba row
xmp3a dm3 la sm3 vdd sg13_hv_pmos w=24u l=3u ng=3
xmp3b dm3 la sm3 vdd sg13_hv_pmos w=24u l=3u ng=3
xmp4a dm4 la sm4 vdd sg13_hv_pmos w=24u l=3u ng=3
xmp4b dm4 la sm4 vdd sg13_hv_pmos w=24u l=3u ng=3

* pmos cascodes, wide and short for a small vdsat
xmp5 la vcp dm3 vdd sg13_hv_pmos w=24u l=1u ng=3
xmp6 a vcp dm4 vdd sg13_hv_pmos w=24u l=1u ng=3

* class-ab stack currents, one unit each for 0.5 uA
xmnab iabp ib vss vss sg13_hv_nmos w=11.2u l=7u ng=2
xmpab iabn vbp vdd vdd sg13_hv_pmos w=2u l=4u ng=1

* power down, minimum switches
* iabp and iabn are clamped too, so the floating pair turns off with the stage
xmpd1 ib pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpd2 vcn pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpd3 iabn pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpd4 vbp pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmpd5 vcp pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmpd6 la pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmpd7 iabp pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1

* the pair's sources go to vss with the fold nodes, so the pair stays off
* whatever the input, and the mirror's inner nodes go to vdd
xmpd8 tail pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpd9 fl pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpd10 fr pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpd11 lb pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpd12 dm3 pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmpd13 dm4 pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1

.ends wd_fc
