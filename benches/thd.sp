whisper_drive distortion at 1 kHz, 1 Vpp about 1.2 V
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 sin(1.2 0.5 1k)
rsource source inp 1k
xdut vdd 0 vdd inp out out whisper_drive

cload out 0 10p
rload out mid 20k
vmid mid 0 1.2

* linear rc node on the same source sets the numerical floor
rlinear source lin 1k
clinear lin 0 10p

.nodeset v(xdut.ib)=0.7
.options method=gear reltol=1e-5 vntol=1e-8 abstol=1e-13
.control
set num_threads=1
tran 0.1u 7m 0 0.2u
set wr_singlescale
set wr_vecnames
let vout = v(out)
let vlin = v(lin)
wrdata thd.dat vout vlin
.endc
.end
