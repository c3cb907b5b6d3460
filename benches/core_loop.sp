wd_core open-loop response at the quiescent point, the core alone
.include ../ip/wd_bias.spice
.include ../ip/wd_core.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k

* the reference's schematic feeds ib at its own current of each corner
xbias vdd 0 vdd ib pd pdb wd_bias
xdut vdd 0 inp inn out ib pd pdb wd_core
cload out 0 {cload}

* loop opened at inn, closed for dc through the inductor
lbreak out inn 1G
cinject inn stimulus 1
vstimulus stimulus 0 dc 0 ac 1

.nodeset v(ib)=0.7 v(out)=1.2
* the extracted rppd bodies hang on 1e15 ohm, below the default pivot
* threshold at 10 mhz, and the pivot order chosen there is kept up the sweep
.options pivtol=1e-20
.control
set num_threads=1
op
let ib_ua = 1e6*abs(@n.xbias.xmpo.nsg13_hv_pmos[ids])
print ib_ua
ac dec 40 10m 100meg
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(out) v(inn)
.endc
.end
