* whisper_drive: reference, core and offset trim

.subckt whisper_drive vdd vss en inp inn out trim0 trim1 trim2 trim3 trim4 trim5
xbias vdd vss en ib pd pdb wd_bias
xcore vdd vss inp inn out ib pd pdb fl fr wd_core
xtrim vdd vss ib pd pdb trim0 trim1 trim2 trim3 trim4 trim5 fl fr wd_trim
.ends whisper_drive
