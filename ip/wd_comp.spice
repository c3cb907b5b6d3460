* wd_comp: miller capacitors with nulling resistors

.subckt wd_comp a b out vss

xrzp out zp vss rppd w=0.5u l=29u b=0
xccp a zp cap_cmim w=51.6u l=51.6u
xrzn out zn vss rppd w=0.5u l=29u b=0
xccn b zn cap_cmim w=51.6u l=51.6u

.ends wd_comp
