* wd_trim: offset trim, a gm1-tracking unit current steered into the fold nodes

.subckt wd_trim vdd vss ib pd pdb trim0 trim1 trim2 trim3 trim4 trim5 fl fr

* unit generator
* a 0.3 um copy of the core's ib diode, 11 nA at 27 C (1/46 of ib, 6 to 20 nA
* at the corners), the ptat share and the start-up of the loop
xmts tg ib vss vss sg13_hv_nmos w=0.3u l=7u
* pmos master, 24 unit widths in 8 um fingers, for a half step of 2.5 to 3.0 nA
xmtm tg tg vdd vdd sg13_hv_pmos w=96u l=5u ng=12
* bias of the gate-voltage device, one unit
xmtb tb tg vdd vdd sg13_hv_pmos w=4u l=5u
* gate-voltage device near 3 nA. its vgs across rhigh gives a current that
* falls with temperature, and the ptat share of xmts lifts it back, so that the
* unit follows gm1 within about 6 % from -40 to 125 C
xmtv tb ta vss vss sg13_hv_nmos w=4u l=2u
* follower that puts vgs across the resistor
xmtf tg tb ta vss sg13_hv_nmos w=2u l=2u
* 6.4 mohm of rhigh, 60 nA at 27 C, in ten 217.5 um segments in series
xrt1 ta rt1 vss rhigh w=0.5u l=217.5u b=0
xrt2 rt1 rt2 vss rhigh w=0.5u l=217.5u b=0
xrt3 rt2 rt3 vss rhigh w=0.5u l=217.5u b=0
xrt4 rt3 rt4 vss rhigh w=0.5u l=217.5u b=0
xrt5 rt4 rt5 vss rhigh w=0.5u l=217.5u b=0
xrt6 rt5 rt6 vss rhigh w=0.5u l=217.5u b=0
xrt7 rt6 rt7 vss rhigh w=0.5u l=217.5u b=0
xrt8 rt7 rt8 vss rhigh w=0.5u l=217.5u b=0
xrt9 rt8 rt9 vss rhigh w=0.5u l=217.5u b=0
xrt10 rt9 vss vss rhigh w=0.5u l=217.5u b=0

* nmos master of 8 unit widths, fed with a third of the pmos master's current
xmtq tn tg vdd vdd sg13_hv_pmos w=32u l=5u ng=4
xmtn tn tn vss vss sg13_hv_nmos w=32u l=5u ng=4

* binary sources and sinks, a half step each, in 4 um by 5 um fingers that
* match to about 2.5 % (pmos) and 4.4 % (nmos) at 27 C, and keep the
* narrow-width shift of the masters' ratio small over temperature.
* every code moves as much current out of one fold node as into the other,
* so that the fold's branch currents and with them the output stage's
* quiescent current stay as they are
xmup0 dp0 tg vdd vdd sg13_hv_pmos w=4u l=5u ng=1
xmup1 dp1 tg vdd vdd sg13_hv_pmos w=8u l=5u ng=2
xmup2 dp2 tg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
xmup3a dp3 tg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
xmup3b dp3 tg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
xmup4a dp4 tg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
xmup4b dp4 tg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
xmup4c dp4 tg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
xmup4d dp4 tg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
* the one unit that a negative code adds to the inverted bits
xmupx mp tg vdd vdd sg13_hv_pmos w=4u l=5u ng=1
xmun0 dn0 tn vss vss sg13_hv_nmos w=4u l=5u ng=1
xmun1 dn1 tn vss vss sg13_hv_nmos w=8u l=5u ng=2
xmun2 dn2 tn vss vss sg13_hv_nmos w=16u l=5u ng=4
xmun3a dn3 tn vss vss sg13_hv_nmos w=16u l=5u ng=4
xmun3b dn3 tn vss vss sg13_hv_nmos w=16u l=5u ng=4
xmun4a dn4 tn vss vss sg13_hv_nmos w=16u l=5u ng=4
xmun4b dn4 tn vss vss sg13_hv_nmos w=16u l=5u ng=4
xmun4c dn4 tn vss vss sg13_hv_nmos w=16u l=5u ng=4
xmun4d dn4 tn vss vss sg13_hv_nmos w=16u l=5u ng=4
xmunx mn tn vss vss sg13_hv_nmos w=4u l=5u ng=1

* steering. a set bit goes to the source's node p or the sink's node q,
* a clear one to m or n. while trim5 is low, p feeds fl and q draws on fr,
* while it is high, m feeds fr and n draws on fl
xssp0 dp0 trim0 p vss sg13_hv_nmos w=1u l=1u
xssm0 dp0 nt0 mp vss sg13_hv_nmos w=1u l=1u
xssp1 dp1 trim1 p vss sg13_hv_nmos w=1u l=1u
xssm1 dp1 nt1 mp vss sg13_hv_nmos w=1u l=1u
xssp2 dp2 trim2 p vss sg13_hv_nmos w=1u l=1u
xssm2 dp2 nt2 mp vss sg13_hv_nmos w=1u l=1u
xssp3 dp3 trim3 p vss sg13_hv_nmos w=1u l=1u
xssm3 dp3 nt3 mp vss sg13_hv_nmos w=1u l=1u
xssp4 dp4 trim4 p vss sg13_hv_nmos w=1u l=1u
xssm4 dp4 nt4 mp vss sg13_hv_nmos w=1u l=1u
xssq0 dn0 trim0 q vss sg13_hv_nmos w=1u l=1u
xssn0 dn0 nt0 mn vss sg13_hv_nmos w=1u l=1u
xssq1 dn1 trim1 q vss sg13_hv_nmos w=1u l=1u
xssn1 dn1 nt1 mn vss sg13_hv_nmos w=1u l=1u
xssq2 dn2 trim2 q vss sg13_hv_nmos w=1u l=1u
xssn2 dn2 nt2 mn vss sg13_hv_nmos w=1u l=1u
xssq3 dn3 trim3 q vss sg13_hv_nmos w=1u l=1u
xssn3 dn3 nt3 mn vss sg13_hv_nmos w=1u l=1u
xssq4 dn4 trim4 q vss sg13_hv_nmos w=1u l=1u
xssn4 dn4 nt4 mn vss sg13_hv_nmos w=1u l=1u
xsfp p nt5 fl vss sg13_hv_nmos w=1u l=1u
xsfq q nt5 fr vss sg13_hv_nmos w=1u l=1u
xsfm mp trim5 fr vss sg13_hv_nmos w=1u l=1u
xsfn mn trim5 fl vss sg13_hv_nmos w=1u l=1u

* bit inverters
xip0 nt0 trim0 vdd vdd sg13_hv_pmos w=0.5u l=2u
xin0 nt0 trim0 vss vss sg13_hv_nmos w=0.5u l=2u
xip1 nt1 trim1 vdd vdd sg13_hv_pmos w=0.5u l=2u
xin1 nt1 trim1 vss vss sg13_hv_nmos w=0.5u l=2u
xip2 nt2 trim2 vdd vdd sg13_hv_pmos w=0.5u l=2u
xin2 nt2 trim2 vss vss sg13_hv_nmos w=0.5u l=2u
xip3 nt3 trim3 vdd vdd sg13_hv_pmos w=0.5u l=2u
xin3 nt3 trim3 vss vss sg13_hv_nmos w=0.5u l=2u
xip4 nt4 trim4 vdd vdd sg13_hv_pmos w=0.5u l=2u
xin4 nt4 trim4 vss vss sg13_hv_nmos w=0.5u l=2u
xip5 nt5 trim5 vdd vdd sg13_hv_pmos w=0.5u l=2u
xin5 nt5 trim5 vss vss sg13_hv_nmos w=0.5u l=2u

* disable clamps, both masters off and the follower off
xmtpd1 tg pdb vdd vdd sg13_hv_pmos w=1u l=1u
xmtpd2 tb pd vss vss sg13_hv_nmos w=1u l=1u
xmtpd3 tn pd vss vss sg13_hv_nmos w=1u l=1u

.ends wd_trim
