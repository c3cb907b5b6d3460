* whisper_drive: reference and core

.subckt whisper_drive vdd vss en inp inn out
xbias vdd vss en ib pd pdb wd_bias
xcore vdd vss inp inn out ib pd pdb wd_core
.ends whisper_drive
