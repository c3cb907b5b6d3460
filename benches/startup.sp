whisper_drive start-up on a supply ramp with en tied high
.include ../ip/whisper_drive.spice

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1

* input follows the supply up to 1.2 V
vsource source 0 pwl(0 0 {tramp*1.2/vdd} 1.2)
rsource source inp 1k
xdut vdd 0 vdd inp out out whisper_drive

* 24 kohm trim divider with its comparator input at the tap
rtop out tap 12k
rbottom tap 0 12k
ctap tap 0 1p
cload out 0 10p

.tran 0.1u {tramp+300u}
.control
set num_threads=1
save v(out) v(inp) v(vdd) v(xdut.ib) v(xdut.xcore.a) v(xdut.xcore.b) @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids] @n.xdut.xbias.xmst.nsg13_hv_nmos[ids] @n.xdut.xbias.xmsn.nsg13_hv_nmos[ids]
run
set wr_singlescale
set wr_vecnames
let iref = @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
let istart = @n.xdut.xbias.xmst.nsg13_hv_nmos[ids]
let isense = @n.xdut.xbias.xmsn.nsg13_hv_nmos[ids]
let vout = v(out)
let vinp = v(inp)
let vsupply = v(vdd)
let vib = v(xdut.ib)
let va = v(xdut.xcore.a)
let vb = v(xdut.xcore.b)
wrdata startup.dat vout vinp iref istart isense vsupply vib va vb
.endc
.end
