whisper_drive slew on a 0.7 to 1.7 V step
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 pulse(0.7 1.7 40u 10n 10n 60u 200u)
rsource source inp 1k
xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive

* 10 pF beside 20 kohm to 1.2 V
cload out 0 10p
rload out mid 20k
vmid mid 0 1.2

.nodeset v(xdut.ib)=0.7
.control
set num_threads=1
tran 20n 140u
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vin = v(inp)
wrdata slew.dat vout vin
.endc
.end
