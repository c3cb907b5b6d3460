whisper_drive output shift while sourcing and sinking 100 uA
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive

* positive load current is drawn from out
iload out 0 dc 0

.nodeset v(xdut.ib)=0.7 v(out)=1.2
.control
set num_threads=1
* where newton fails, the transient fallback runs long enough for the
* reference to start and the follower to settle (10 us by default)
optran 1 1 1 100n 300u 0
save v(out) v(vdd) v(xdut.xcore.a) v(xdut.xcore.b)
dc iload -100u 100u 5u

* sweep points 0, 20 and 40 are -100, 0 and +100 uA
let vout = v(out)
let source_shift_mv = 1000*abs(vout[40]-vout[20])
let sink_shift_mv = 1000*abs(vout[0]-vout[20])
echo "source_shift_mv = $&source_shift_mv"
echo "sink_shift_mv = $&sink_shift_mv"

* headroom at full drive
let top = v(vdd)-v(xdut.xcore.a)
let bottom = v(xdut.xcore.b)
let vdd_minus_a_sink_v = top[0]
let vdd_minus_a_source_v = top[40]
let b_source_v = bottom[40]
let b_sink_v = bottom[0]
echo "vdd_minus_a_sink_v = $&vdd_minus_a_sink_v"
echo "vdd_minus_a_source_v = $&vdd_minus_a_source_v"
echo "b_source_v = $&b_source_v"
echo "b_sink_v = $&b_sink_v"

.endc
.end
