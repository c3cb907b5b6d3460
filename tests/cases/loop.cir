* two-pole loop with a known margin for the loop measure
vinn inn 0 dc 0 ac 1
eamp n1 0 0 inn 1e4
rpole1 n1 n2 1meg
cpole1 n2 0 1.591549n
ebuf n3 0 n2 0 1
rpole2 n3 out 1k
cpole2 out 0 159.1549p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 10m 100meg
wrdata loop.dat v(out) inn
.endc
.end
