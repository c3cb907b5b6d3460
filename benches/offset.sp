whisper_drive input offset at 1.2 V
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive

.nodeset v(xdut.ib)=0.7 v(out)=1.2
.control
set num_threads=1
* where newton fails, the transient fallback runs long enough for the
* reference to start and the follower to settle (10 us by default)
optran 1 1 1 100n 300u 0
op
let offset_mv = 1000*(v(out)-v(inp))
echo "offset_mv = $&offset_mv"
.endc
.end
