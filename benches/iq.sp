whisper_drive supply current, enabled, no load
.include ../ip/whisper_drive.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

vsource source 0 pwl(0 0 10u 1.2)
rsource source inp 1k

xdut vdd 0 vdd inp out out whisper_drive

.control
set num_threads=1
save v(out) v(inp) i(vsupply) v(vdd) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.xcore.iabp) v(xdut.xcore.iabn) v(xdut.xcore.xab.abp1) v(xdut.xcore.xab.abn1) @n.xdut.xcore.xout.xmpout.nsg13_hv_pmos[ids]
tran 0.1u 200u
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vinp = v(inp)
let isupply = i(vsupply)
wrdata iq.dat vout vinp isupply

* output stage and loop operating point, printed
let iout_ua = 1e6*@n.xdut.xcore.xout.xmpout.nsg13_hv_pmos[ids]
meas tran output_device_ua avg iout_ua from=150u to=200u
let vds_mpout = v(vdd)-v(out)
let vds_mnout = v(out)
let vds_d1 = v(vdd)-v(xdut.xcore.xab.abp1)
let vds_d3 = v(xdut.xcore.xab.abn1)
let vds_pair = v(xdut.xcore.a)-v(xdut.xcore.b)
let vds_d2 = v(xdut.xcore.xab.abp1)-v(xdut.xcore.iabp)
let vds_d4 = v(xdut.xcore.iabn)-v(xdut.xcore.xab.abn1)
meas tran vds_mpout_v avg vds_mpout from=150u to=200u
meas tran vds_mnout_v avg vds_mnout from=150u to=200u
meas tran vds_d1_v avg vds_d1 from=150u to=200u
meas tran vds_d3_v avg vds_d3 from=150u to=200u
meas tran vds_pair_v avg vds_pair from=150u to=200u
meas tran vds_d2_v avg vds_d2 from=150u to=200u
meas tran vds_d4_v avg vds_d4 from=150u to=200u
.endc
.end
