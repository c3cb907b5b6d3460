wd_bias reference current into the core's input diode
.include ../ip/wd_bias.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

xdut vdd 0 vdd ib pd pdb wd_bias

* ib into an nmos diode of the core's input size (xmnb)
vib ib diode 0
xmnb diode diode 0 0 sg13_hv_nmos w=11.2u l=7u ng=2

* the expected current in uA, 0.5 uA at 300.15 K and proportional to absolute temperature
bexpect expect 0 v=0.5*(temper+273.15)/300.15
rexpect expect 0 1meg

.control
set num_threads=1
save i(vsupply) i(vib) v(expect)
tran 0.1u 100u
meas tran ib_avg avg i(vib) from=50u to=100u
meas tran supply_avg avg i(vsupply) from=50u to=100u
meas tran expect_avg avg v(expect) from=50u to=100u
let ib_ua = 1e6*ib_avg
let bias_supply_ua = -1e6*supply_avg
let ib_ratio = ib_ua/expect_avg
print ib_ua bias_supply_ua ib_ratio
.endc
.end
