whisper_drive open-loop response at the quiescent point
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 vdd inp inn out trim0 trim1 trim2 trim3 trim4 trim5 whisper_drive

* trim word from the code parameter, two's complement, code 0 by default
.param code=0
vtrim0 trim0 0 {vdd*(floor((code+64)/1)-2*floor((code+64)/2))}
vtrim1 trim1 0 {vdd*(floor((code+64)/2)-2*floor((code+64)/4))}
vtrim2 trim2 0 {vdd*(floor((code+64)/4)-2*floor((code+64)/8))}
vtrim3 trim3 0 {vdd*(floor((code+64)/8)-2*floor((code+64)/16))}
vtrim4 trim4 0 {vdd*(floor((code+64)/16)-2*floor((code+64)/32))}
vtrim5 trim5 0 {vdd*(floor((code+64)/32)-2*floor((code+64)/64))}
cload out 0 {cload}

* loop broken at the gate inn by a series source, which closes it at dc, so
* that the operating point is the follower's
vinject inn out dc 0 ac 1

.nodeset v(xdut.ib)=0.7 v(out)=1.2
* the extracted rppd bodies hang on 1e15 ohm, below the default pivot
* threshold at 10 mhz, and the pivot order chosen there is kept up the sweep
.options pivtol=1e-20
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* where newton fails, the transient fallback runs long enough for the
* reference to start and the follower to settle (10 us by default)
optran 1 1 1 100n 300u 0
op
let split = v(out) - v(inp)
wrdata loop_op.dat split
ac dec 40 10m 100meg
wrdata loop.dat v(out) v(inn)
.endc
.end
