whisper_drive open-loop response at the quiescent point
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 vdd inp inn out whisper_drive
cload out 0 {cload}

* loop opened at inn, closed for dc through the inductor
lbreak out inn 1G
cinject inn stimulus 1
vstimulus stimulus 0 dc 0 ac 1

* out starts at the input level, since the newton solution of one mismatch
* sample failed from zero and the transient fallback cannot settle through lbreak
.nodeset v(xdut.ib)=0.7 v(out)=1.2
* the extracted rppd bodies hang on 1e15 ohm, below the default pivot
* threshold at 10 mhz, and the pivot order chosen there is kept up the sweep
.options pivtol=1e-20
.control
set num_threads=1
ac dec 40 10m 100meg
set wr_singlescale
set wr_vecnames
wrdata loop.dat v(out) v(inn)
.endc
.end
