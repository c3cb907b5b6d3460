whisper_drive input offset at 1.2 V
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 vdd inp out out whisper_drive

.nodeset v(xdut.ib)=0.7
.control
set num_threads=1
op
let offset_mv = 1000*(v(out)-v(inp))
echo "offset_mv = $&offset_mv"
.endc
.end
