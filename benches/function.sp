whisper_drive power-up, input steps into a trim divider, disable
.include ../ip/whisper_drive.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

* enable after the supply, removed at 1220 us
venable en 0 pwl(0 0 20u 0 20.01u {vdd} 1220u {vdd} 1220.01u 0)
renable en enpin 1k

vsource source 0 pwl(0 0 10u 1.2 320u 1.2 320.01u 0.7 620u 0.7 620.01u 1.7 920u 1.7 920.01u 1.2)
rsource source inp 1k
xdut vdd 0 enpin inp out out 0 0 0 0 0 0 whisper_drive

* 24 kohm trim divider with its comparator input at the tap
rtop out tap 12k
rbottom tap 0 12k
ctap tap 0 1p
cload out 0 10p

.control
set num_threads=1
tran 0.1u 1300u
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vinp = v(inp)
let isupply = i(vsupply)
let ven = v(enpin)
wrdata function.dat vout vinp isupply ven
.endc
.end
