whisper_drive drawn as one cell, start-up on a supply ramp with en tied high
.include ../ip/whisper_drive.spice

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1

* input follows the supply up to 1.2 V
vsource source 0 pwl(0 0 {tramp*1.2/vdd} 1.2)
rsource source inp 1k
xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive

* 24 kohm trim divider with its comparator input at the tap
rtop out tap 12k
rbottom tap 0 12k
ctap tap 0 1p
cload out 0 10p

.tran 0.1u {tramp+300u}
.control
set num_threads=1
save v(out) v(inp)
run
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vinp = v(inp)
wrdata ip_startup.dat vout vinp
.endc
.end
