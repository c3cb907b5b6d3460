* wd_ab: floating class-ab pair, its replica and the two diode loops

.subckt wd_ab vdd vss a b la lb iabp iabn pd pdb

* floating pair
* l of 2 um or more holds dibl low. widths set from a typical operating point
* at out = 1.2 V for an even split of the branch, so that the replica can be
* two of xmabn. xmabp and the two xmabn units carry 0.665 and 0.661 uA and the
* output 4.65 uA at tt_3v3_27c, the output 3.44 and 6.56 uA at ss_3v0_m40c and
* ff_3v6_125c (schematic operating point)
xmabp b iabp a a sg13_hv_pmos w=4.9u l=2u ng=1

* the cascode takes the supply's share of a - b, which reaches 3 V at 3.96 V,
* and leaves xmabn near 0.8 V. at 2.6 V across it, xmabn's substrate current
* fell as b rose, a negative conductance at a and b that turned the dc loop
* gain negative at 3.8 V. the cascode's gate is the stack's top, a pmos
* vsg above xmabn's gate
xmabc1 a iabn na vss sg13_hv_nmos w=1u l=1u ng=1
xmabc2 a iabn na vss sg13_hv_nmos w=1u l=1u ng=1
* two units, drawn apart, at the w/l that sets the class-ab current with xd4
xmabn1 na abn2 b vss sg13_hv_nmos w=0.35u l=5u ng=1
xmabn2 na abn2 b vss sg13_hv_nmos w=0.35u l=5u ng=1

* replica in the mirror's diode branch
* a pmos sourced at la would stay off, since la sits a cascode's vsd below the
* mirror gate, so the nmos side carries the whole branch at xmabn's vgs and
* holds lb at b. twice the floating nmos and its cascode
xmabcr1 la iabn nla vss sg13_hv_nmos w=1u l=1u ng=1
xmabcr2 la iabn nla vss sg13_hv_nmos w=1u l=1u ng=1
xmabcr3 la iabn nla vss sg13_hv_nmos w=1u l=1u ng=1
xmabcr4 la iabn nla vss sg13_hv_nmos w=1u l=1u ng=1
xmabnr1 nla abn2 lb vss sg13_hv_nmos w=0.35u l=5u ng=1
xmabnr2 nla abn2 lb vss sg13_hv_nmos w=0.35u l=5u ng=1
xmabnr3 nla abn2 lb vss sg13_hv_nmos w=0.35u l=5u ng=1
xmabnr4 nla abn2 lb vss sg13_hv_nmos w=0.35u l=5u ng=1

* pmos loop
* one 8 um2 unit of the pmos output device
xd1 abp1 abp1 vdd vdd sg13_hv_pmos w=8u l=1u ng=1
* two units on both sides of xmabp
xd2a iabp iabp abp1 abp1 sg13_hv_pmos w=2u l=2u ng=1
xd2b iabp iabp abp1 abp1 sg13_hv_pmos w=2u l=2u ng=1

* nmos loop
* one 8.1 um2 unit of the nmos output device
xd3 abn1 abn1 vss vss sg13_hv_nmos w=4.5u l=1.8u ng=1
* xmabn's unit lengthened to 5.7 um, set from the operating point
xd4a abn2 abn2 abn1 vss sg13_hv_nmos w=0.35u l=5.7u ng=1
xd4b abn2 abn2 abn1 vss sg13_hv_nmos w=0.35u l=5.7u ng=1
* cascode gate line. a pmos in its own well has no body effect, which leaves
* xmpab 0.19 V over its vdsat at 3.0 V, slow and cold
xd5 abn2 abn2 iabn iabn sg13_hv_pmos w=4u l=2u ng=1

* power down, minimum switches for the inner nodes of the stacks and the cascodes
xmpdn abn1 pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpdg abn2 pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpdc na pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpdr nla pd vss vss sg13_hv_nmos w=1u l=1u ng=1
xmpdp abp1 pdb vdd vdd sg13_hv_pmos w=1u l=1u ng=1

.ends wd_ab
