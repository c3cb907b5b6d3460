whisper_drive en input levels and output leakage while disabled
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1

* en as a fraction of vdd, swept by vfraction
vfraction fraction 0 0
benable en 0 v={vdd}*v(fraction)
renable en enpin 1k

vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 enpin inp out out 0 0 0 0 0 0 whisper_drive

* out is forced to vss, 1.2 V and vdd while disabled. rforce is left open
* for the en sweep and closed by alter before the transient.
vforce force 0 pwl(0 0 200u 0 200.01u 1.2 400u 1.2 400.01u {vdd})
rforce force out 1g

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(fraction) v(xdut.pd) v(out) v(inp) i(vsupply) i(vforce)

* en swept up and down, en low in between
dc vfraction 0 1 0.002
let fraction = v(fraction)
let vpd = v(xdut.pd)
let vout = v(out)
let vinp = v(inp)
let isupply = i(vsupply)
wrdata pins_up.dat fraction vpd vout vinp isupply
dc vfraction 1 0 -0.002
let fraction = v(fraction)
let vpd = v(xdut.pd)
let vout = v(out)
let vinp = v(inp)
let isupply = i(vsupply)
wrdata pins_down.dat fraction vpd vout vinp isupply

* leakage into out
alter rforce 100
tran 0.1u 600u
let ileak = i(vforce)
wrdata pins_leak.dat ileak
.endc
.end
