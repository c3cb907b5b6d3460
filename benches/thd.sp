whisper_drive distortion at 1 kHz, 1 Vpp about 1.2 V
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 sin(1.2 0.5 1k)
rsource source inp 1k
xdut vdd 0 vdd inp out out trim0 trim1 trim2 trim3 trim4 trim5 whisper_drive

* trim word from the code parameter, two's complement, code 0 by default
.param code=0
vtrim0 trim0 0 {vdd*(floor((code+64)/1)-2*floor((code+64)/2))}
vtrim1 trim1 0 {vdd*(floor((code+64)/2)-2*floor((code+64)/4))}
vtrim2 trim2 0 {vdd*(floor((code+64)/4)-2*floor((code+64)/8))}
vtrim3 trim3 0 {vdd*(floor((code+64)/8)-2*floor((code+64)/16))}
vtrim4 trim4 0 {vdd*(floor((code+64)/16)-2*floor((code+64)/32))}
vtrim5 trim5 0 {vdd*(floor((code+64)/32)-2*floor((code+64)/64))}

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
