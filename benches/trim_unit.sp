wd_trim current per code step into the fold nodes at code +31
.include ../ip/wd_trim.spice

vsupply vdd 0 {vdd}

* trim0 to trim4 high and trim5 low, powered up
xdut vdd 0 diode 0 vdd vdd vdd vdd vdd vdd 0 fl fr wd_trim

* ib into an nmos diode of the core's input size (xmnb), 0.5 uA at 300.15 K
* and proportional to absolute temperature
bref 0 diode i=0.5u*(temper+273.15)/300.15
xmnb diode diode 0 0 sg13_hv_nmos w=11.2u l=7u ng=2

* the fold nodes held where the core's fold sinks hold them
vfl fl 0 0.2
vfr fr 0 0.2

.control
set num_threads=1
op
let into_fl = i(vfl)
let into_fr = i(vfr)
let step_na = abs(into_fl - into_fr)/31*1e9
print step_na
.endc
.end
