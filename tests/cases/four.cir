* distorted 1 kHz sine for the thd measure against fourier
vsig in 0 dc 1.2 sin(1.2 0.5 1k)
bdist vout 0 v = 1.2 + 1.5*tanh((v(in)-1.2)/1.5) + 0.03*(v(in)-1.2)*(v(in)-1.2)
rload vout 0 1meg
rlin in vlin 1k
clin vlin 0 1n

* fourier lists harmonics 0 to nfreqs-1 and sums 2 to nfreqs-1 into its THD
.options nfreqs=11
.tran 2u 7m 0 2u
.four 1k v(vout)

.control
set wr_singlescale
set wr_vecnames
run
wrdata four.dat vout vlin
.endc
.end
