* wd_bias: beta-multiplier reference, start-up and enable inverters

.subckt wd_bias vdd vss en ib pd pdb

* enable inverters, long l limits the crowbar current while en slews
xmip1 pd en vdd vdd sg13_hv_pmos w=0.5u l=2u
xmin1 pd en vss vss sg13_hv_nmos w=0.5u l=2u
xmip2 pdb pd vdd vdd sg13_hv_pmos w=0.5u l=2u
xmin2 pdb pd vss vss sg13_hv_nmos w=0.5u l=2u

* pmos mirror, long l for output resistance and a matched 1:1 ratio, in 2/10 um
* units that are drawn interleaved with the output's
xmp1a ng pg vdd vdd sg13_hv_pmos w=2u l=10u
xmp1b ng pg vdd vdd sg13_hv_pmos w=2u l=10u
xmp2a pg pg vdd vdd sg13_hv_pmos w=2u l=10u
xmp2b pg pg vdd vdd sg13_hv_pmos w=2u l=10u

* nmos pair
* 40 um2 unit for a small pair offset, w/l of 10 keeps it in weak inversion
* up to 27 C (gm/id 24 to 31) and moderate at 125 C (gm/id 18)
xmn1 ng ng vss vss sg13_hv_nmos w=20u l=2u ng=2
* eight units of xmn1 for the 1:8 ratio
xmn8a pg ng ns vss sg13_hv_nmos w=20u l=2u ng=2
xmn8b pg ng ns vss sg13_hv_nmos w=20u l=2u ng=2
xmn8c pg ng ns vss sg13_hv_nmos w=20u l=2u ng=2
xmn8d pg ng ns vss sg13_hv_nmos w=20u l=2u ng=2
xmn8e pg ng ns vss sg13_hv_nmos w=20u l=2u ng=2
xmn8f pg ng ns vss sg13_hv_nmos w=20u l=2u ng=2
xmn8g pg ng ns vss sg13_hv_nmos w=20u l=2u ng=2
xmn8h pg ng ns vss sg13_hv_nmos w=20u l=2u ng=2

* ptat resistor, about 123 kohm of 1 um rppd, set from a typical run for 0.5 uA
xr1 ns r1 vss rppd w=1u l=119u b=0
xr2 r1 r2 vss rppd w=1u l=119u b=0
xr3 r2 r3 vss rppd w=1u l=119u b=0
xr4 r3 vss vss rppd w=1u l=119u b=0

* output, the same two units as xmp2 so ib copies the branch current
xmpoa ib pg vdd vdd sg13_hv_pmos w=2u l=10u
xmpob ib pg vdd vdd sg13_hv_pmos w=2u l=10u

* start-up
* 0.075 of xmp2's width on the mirror gate, so the sense pull-up draws about a
* tenth of the reference current once it runs (0.086 to 0.116 of it at the
* corners, 0.063 uA at most at the corners and crossings), and its current below
* threshold lifts su while the reference is off
xmsp su pg vdd vdd sg13_hv_pmos w=0.3u l=10u
* copy of xmn1, which could sink about ten times the pull-up once the reference
* runs (8.6 to 11.6 times), so it holds su within a few mV of vss in triode
xmsn su ng vss vss sg13_hv_nmos w=20u l=2u ng=2
* weak injection device, a wider one overshoots the reference on a fast ramp
xmst kick su vss vss sg13_hv_nmos w=0.5u l=4u
* enable switch above the injection, open while su is held high and pg at vdd
xmse pg pdb kick vss sg13_hv_nmos w=1u l=1u

* disable clamps, minimum switches that only hold their lines
xmpd pg pdb vdd vdd sg13_hv_pmos w=1u l=1u
xmnd ng pd vss vss sg13_hv_nmos w=1u l=1u
* su is held high while disabled, so the start-up kicks on every enable and not
* only on a supply ramp, where pg starts low
xmsd su pdb vdd vdd sg13_hv_pmos w=1u l=1u

.ends wd_bias
