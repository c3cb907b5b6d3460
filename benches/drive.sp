whisper_drive output shift while sourcing and sinking 100 uA
.include ../ip/whisper_drive.spice

vsupply vdd 0 {vdd}
vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 vdd inp out out whisper_drive

* positive load current is drawn from out
iload out 0 dc 0

.nodeset v(xdut.ib)=0.7
.control
set num_threads=1
dc iload -100u 100u 5u
meas dc vrest find v(out) at=0
meas dc vsource_full find v(out) at=100u
meas dc vsink_full find v(out) at=-100u
let source_shift_mv = 1000*abs(vsource_full-vrest)
let sink_shift_mv = 1000*abs(vsink_full-vrest)
echo "source_shift_mv = $&source_shift_mv"
echo "sink_shift_mv = $&sink_shift_mv"

* top headroom while sinking
let top = v(vdd)-v(xdut.xcore.a)
let bottom = v(xdut.xcore.b)
meas dc vdd_minus_a_sink_v find top at=-100u
meas dc b_source_v find bottom at=100u
.endc
.end
