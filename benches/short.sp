whisper_drive output current into a short to vss and to vdd
.include ../ip/whisper_drive.spice

vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 1

vsource source 0 pwl(0 0 10u 1.2)
rsource source inp 1k

* one copy sources into a short to vss, the other sinks from a short to vdd
xsource vdd 0 vdd inp outsource outsource 0 0 0 0 0 0 whisper_drive
rshortsource outsource 0 1
xsink vdd 0 vdd inp outsink outsink 0 0 0 0 0 0 whisper_drive
rshortsink outsink vdd 1

.control
set num_threads=1
save v(vdd) v(outsource) v(outsink) v(xsource.xcore.a) v(xsink.xcore.b)
tran 0.1u 200u

* the current is read across the 1 ohm shorts and averaged over a settled window
let isource = 1000*v(outsource)
let isink = 1000*(v(vdd)-v(outsink))
meas tran source_avg avg isource from=150u to=200u
meas tran sink_avg avg isink from=150u to=200u
meas tran source_pp pp isource from=150u to=200u
meas tran sink_pp pp isink from=150u to=200u
meas tran source_peak max isource
meas tran sink_peak max isink
let short_source_current_ma = abs(source_avg)
let short_sink_current_ma = abs(sink_avg)
let short_source_ripple_ma = abs(source_pp)
let short_sink_ripple_ma = abs(sink_pp)
let short_source_peak_ma = abs(source_peak)
let short_sink_peak_ma = abs(sink_peak)
echo "short_source_current_ma = $&short_source_current_ma"
echo "short_sink_current_ma = $&short_sink_current_ma"
echo "short_source_ripple_ma = $&short_source_ripple_ma"
echo "short_sink_ripple_ma = $&short_sink_ripple_ma"
echo "short_source_peak_ma = $&short_source_peak_ma"
echo "short_sink_peak_ma = $&short_sink_peak_ma"

* output gates in the limit
let top = v(vdd)-v(xsource.xcore.a)
meas tran vdd_minus_a_short_v avg top from=150u to=200u
meas tran b_short_v avg v(xsink.xcore.b) from=150u to=200u
.endc
.end
