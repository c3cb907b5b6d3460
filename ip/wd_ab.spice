* wd_ab: floating class-ab pair, its replica and the two diode loops

.subckt wd_ab vdd vss a b la lb iabp iabn pd pdb

* floating pair, l of 2 um or more holds dibl low at a - b near 2 V
* widths set from a typical operating point at out = 1.2 V for 4.8 uA in the output
xmabp b iabp a a sg13_hv_pmos w=5u l=2u ng=1
* w/l of 0.14 holds xmabn in strong inversion. with 2.6 V across it at 3.6 V its
* impact ionization current into the substrate falls as b rises, a negative
* conductance at a and b that at w/l of 1 outweighed the cascodes' and turned
* the dc loop gain negative
xmabn a iabn b vss sg13_hv_nmos w=0.7u l=5u ng=1

* replica in the mirror's diode branch. a pmos sourced at la would stay off,
* since la sits a cascode's vsd below the mirror gate, so one nmos carries the
* whole branch at xmabn's vgs and holds lb at b. xmabn carries a little under
* half the branch at rest, so the width is set from the operating point
xmabnr la iabn lb vss sg13_hv_nmos w=1.5u l=5u ng=1

* pmos loop
* one 8 um2 unit of the pmos output device
xd1 abp1 abp1 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
* 0.8 of the floating pmos, which carries 0.68 uA at rest at 27 C, set from the operating point
xd2 iabp iabp abp1 abp1 sg13_hv_pmos w=4u l=2u ng=1

* nmos loop
* one 8.1 um2 unit of the nmos output device
xd3 abn1 abn1 vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
* the floating nmos lengthened to 5.5 um, set from the operating point
xd4 iabn iabn abn1 vss sg13_hv_nmos w=0.7u l=5.5u ng=1

* power down, minimum switches for the nodes between the stacked diodes
xmpdn abn1 pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpdp abp1 pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1

.ends wd_ab
