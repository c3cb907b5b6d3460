whisper_drive second enable after 100 us disabled, input 1.2 V into a trim divider
.include ../ip/whisper_drive.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* enabled at 20 us, disabled from 200 to 300 us
venable en 0 pwl(0 0 20u 0 20.01u {vdd} 200u {vdd} 200.01u 0 300u 0 300.01u {vdd})
renable en enpin 1k

vsource source 0 pwl(0 0 10u 1.2)
rsource source inp 1k
xdut vdd 0 enpin inp out out 0 0 0 0 0 0 whisper_drive

* 24 kohm trim divider with its comparator input at the tap
rtop out tap 12k
rbottom tap 0 12k
ctap tap 0 1p
cload out 0 10p

.control
set num_threads=1
save v(out) v(inp) v(enpin)
tran 0.1u 550u
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vinp = v(inp)
let ven = v(enpin)
wrdata reenable.dat vout vinp ven
.endc
.end
