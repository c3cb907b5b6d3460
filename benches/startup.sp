whisper_drive start-up on a supply ramp with en tied high

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1

* input follows the supply up to 1.2 V
vsource source 0 pwl(0 0 {tramp*1.2/vdd} 1.2)
rsource source inp 1k

* the three blocks of whisper_drive, joined as in its netlist, with ammeters on
* the reference's supply and its output, since the drawn reference renames
* its devices
vbias_supply vdd vdd_bias 0
xbias vdd_bias 0 vdd ib_source pd pdb wd_bias
vib ib_source ib_sink 0
xcore vdd 0 inp out out ib_sink pd pdb fl fr wd_core
xtrim vdd 0 ib_sink pd pdb 0 0 0 0 0 0 fl fr wd_trim

* 24 kohm trim divider with its comparator input at the tap
rtop out tap 12k
rbottom tap 0 12k
ctap tap 0 1p
cload out 0 10p

.tran 0.1u {tramp+300u}
.control
set num_threads=1
save v(out) v(inp) v(vdd) v(ib_sink) v(xcore.a) v(xcore.b) i(vib) i(vbias_supply)
run
set wr_singlescale
set wr_vecnames
let ib = i(vib)
let bias_supply = i(vbias_supply)
let vout = v(out)
let vinp = v(inp)
let vsupply = v(vdd)
let vib = v(ib_sink)
let va = v(xcore.a)
let vb = v(xcore.b)
wrdata startup.dat vout vinp ib bias_supply vsupply vib va vb
.endc
.end
