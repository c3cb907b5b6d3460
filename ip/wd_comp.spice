* wd_comp: miller capacitors with nulling resistors

.subckt wd_comp a b out vss

* about 15 kohm, near 1 / gm of the output device at rest
xrzp out zp vss rppd w=0.5u l=29u b=0
* 2660 um2 of mim, about 4 pF
xccp a zp cap_cmim w=51.6u l=51.6u
xrzn out zn vss rppd w=0.5u l=29u b=0
xccn b zn cap_cmim w=51.6u l=51.6u

.ends wd_comp
