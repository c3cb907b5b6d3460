.subckt wd_bias vdd vss en ib pd pdb

* enable inverters
* long l keeps shoot-through small while en slews
xmip1 pd en vdd vdd sg13_hv_pmos w=0.5u l=2u
* long l keeps shoot-through small while en slews
xmin1 pd en vss vss sg13_hv_nmos w=0.5u l=2u
* long l keeps shoot-through small while pd slews
xmip2 pdb pd vdd vdd sg13_hv_pmos w=0.5u l=2u
* long l keeps shoot-through small while pd slews
xmin2 pdb pd vss vss sg13_hv_nmos w=0.5u l=2u

* pmos mirror
* long l for output resistance and mirror matching
xmp1 ng pg vdd vdd sg13_hv_pmos w=4u l=10u
* same size as xmp1 for a 1:1 branch ratio
xmp2 pg pg vdd vdd sg13_hv_pmos w=4u l=10u

* nmos pair
* 40 um2 unit keeps the pair offset small, w/l of 10 for weak inversion
xmn1 ng ng vss vss sg13_hv_nmos w=20u l=2u
* eight fingers of the xmn1 unit give the 1:8 ratio
xmn8 pg ng ns vss sg13_hv_nmos w=160u l=2u ng=8

* ptat resistor
* 1 um width keeps edge and head spread low
xr1 ns r1 vss rppd w=1u l=119u b=0
* equal segment, sets ut*ln(8)/r with the others
xr2 r1 r2 vss rppd w=1u l=119u b=0
* equal segment, sets ut*ln(8)/r with the others
xr3 r2 r3 vss rppd w=1u l=119u b=0
* equal segment, sets ut*ln(8)/r with the others
xr4 r3 vss vss rppd w=1u l=119u b=0

* output mirror
* same size as xmp2 so ib copies the branch current
xmpo ib pg vdd vdd sg13_hv_pmos w=4u l=10u

* start-up
* long narrow stack limits the sense pull-up below 0.1 ua
xmsp1 sp1 pd vdd vdd sg13_hv_pmos w=0.4u l=130u
* long narrow stack limits the sense pull-up below 0.1 ua
xmsp2 sp2 pd sp1 vdd sg13_hv_pmos w=0.4u l=130u
* long narrow stack limits the sense pull-up below 0.1 ua
xmsp3 sp3 pd sp2 vdd sg13_hv_pmos w=0.4u l=130u
* long narrow stack limits the sense pull-up below 0.1 ua
xmsp4 su pd sp3 vdd sg13_hv_pmos w=0.4u l=130u
* xmn1 copy sinks several times the pull-up current once running
xmsn su ng vss vss sg13_hv_nmos w=20u l=2u
* weak device limits the start-up kick to a few ua
xmst pg su vss vss sg13_hv_nmos w=0.5u l=4u

* disable clamps
* small switch, only holds pg at vdd
xmpd pg pdb vdd vdd sg13_hv_pmos w=1u l=1u
* small switch, only holds ng at vss
xmnd ng pd vss vss sg13_hv_nmos w=1u l=1u
* small switch, keeps the injection device off
xmsd su pd vss vss sg13_hv_nmos w=1u l=1u

.ends
