wd_core open-loop response at the quiescent point, the core alone
.include ../ip/wd_core.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k

* ib follows the reference's law: 0.503 uA at 27 C on the typical rppd,
* proportional to absolute temperature and inverse to the rppd of the corner,
* read from a copy of the reference's resistor, with 100 Mohm beside it
xrsense rsense 0 0 rppd w=1u l=476u b=0
isense 0 rsense 1u
bbias 0 source_ib i=0.503u*(temper+273.15)/300.15*rtypical/max(v(rsense), 0.01)
rbias source_ib 0 100meg
vib source_ib ib 0
.param rtypical=0.12236

xdut vdd 0 inp inn out ib 0 vdd fl fr wd_core
cload out 0 {cload}

* loop broken at the gate inn by a series source, which closes it at dc, so
* that the operating point is the follower's
vinject inn out dc 0 ac 1

.nodeset v(ib)=0.7 v(out)=1.2
* the extracted rppd bodies hang on 1e15 ohm, below the default pivot
* threshold at 10 mhz, and the pivot order chosen there is kept up the sweep
.options pivtol=1e-20
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* where newton fails, the transient fallback runs long enough for the
* follower to settle (10 us by default)
optran 1 1 1 100n 300u 0
op
let ib_ua = 1e6*i(vib)
let rsense_kohm = 1000*v(rsense)
print ib_ua rsense_kohm
let split = v(out) - v(inp)
wrdata loop_op.dat split
ac dec 40 10m 100meg
wrdata loop.dat v(out) v(inn)
.endc
.end
