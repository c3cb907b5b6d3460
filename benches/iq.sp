whisper_drive supply current, enabled, no load
.include ../ip/whisper_drive.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

vsource source 0 pwl(0 0 10u 1.2)
rsource source inp 1k

xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive

.control
set num_threads=1
save v(out) v(inp) i(vsupply) v(vdd) v(xdut.xcore.a) v(xdut.xcore.b)
tran 0.1u 200u
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vinp = v(inp)
let isupply = i(vsupply)
wrdata iq.dat vout vinp isupply

* output stage operating point, printed
let vds_mpout = v(vdd)-v(out)
let vds_mnout = v(out)
let vds_pair = v(xdut.xcore.a)-v(xdut.xcore.b)
meas tran vds_mpout_v avg vds_mpout from=150u to=200u
meas tran vds_mnout_v avg vds_mnout from=150u to=200u
meas tran vds_pair_v avg vds_pair from=150u to=200u
.endc
.end
