import sys
from pathlib import Path

# signal-path devices: block, instance, type
DEVICES = [
    ("xfc", "xm1a", "p"), ("xfc", "xm2a", "p"), ("xfc", "xmpt", "p"),
    ("xfc", "xmn3a", "n"), ("xfc", "xmn3b", "n"), ("xfc", "xmn4a", "n"), ("xfc", "xmn4b", "n"),
    ("xfc", "xmn5", "n"), ("xfc", "xmn6", "n"),
    ("xfc", "xmp3a", "p"), ("xfc", "xmp3b", "p"), ("xfc", "xmp4a", "p"), ("xfc", "xmp4b", "p"),
    ("xfc", "xmp5", "p"), ("xfc", "xmp6", "p"),
    ("xab", "xmabp", "p"), ("xab", "xmabn1", "n"), ("xab", "xmabc1", "n"),
    ("xab", "xmabnr1", "n"), ("xab", "xmabcr1", "n"),
    ("xout", "xmpout1", "p"), ("xout", "xmnout1", "n"),
]

# the pmos output device is drawn as ten units, each its own instance
OUTPUT_UNITS = [f"@n.xdut.xcore.xout.xmpout{unit}.nsg13_hv_pmos[ids]" for unit in range(1, 11)]

# sweep points 0, 20 and 40 are -100, 0 and +100 uA
POINTS = [("sink", 0), ("rest", 20), ("source", 40)]

HEAD = """whisper_drive headroom of every signal-path device, schematic only
* written by records/headroom.py, edit that script and run it again
.include ../ip/whisper_drive.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1
vsource source 0 1.2
rsource source inp 1k
xdut vdd 0 vdd inp out out 0 0 0 0 0 0 whisper_drive

* positive load current is drawn from out
iload out 0 dc 0

.nodeset v(xdut.ib)=0.7
.control
set num_threads=1
save v(out) v(vdd) v(xdut.xcore.a) v(xdut.xcore.b) v(xdut.xcore.lb)
+ v(xdut.xcore.iabp) v(xdut.xcore.iabn) v(xdut.xcore.xab.abp1) v(xdut.xcore.xab.abn1)
+ v(xdut.xcore.xab.abn2)
"""

LOOP = """dc iload -100u 100u 5u

* output device current and class-ab loop vds at rest, the sweep's point 20
IOUT
let output_device_ua = 1e6*abs(iout[20])
echo "output_device_ua = $&output_device_ua"
let d1 = v(vdd)-v(xdut.xcore.xab.abp1)
let d2 = v(xdut.xcore.xab.abp1)-v(xdut.xcore.iabp)
let d3 = v(xdut.xcore.xab.abn1)
let d4 = v(xdut.xcore.xab.abn2)-v(xdut.xcore.xab.abn1)
let d5 = v(xdut.xcore.iabn)-v(xdut.xcore.xab.abn2)
let pair = v(xdut.xcore.a)-v(xdut.xcore.b)
let vds_d1_v = d1[20]
let vds_d2_v = d2[20]
let vds_d3_v = d3[20]
let vds_d4_v = d4[20]
let vds_d5_v = d5[20]
let vds_pair_v = pair[20]
echo "vds_d1_v = $&vds_d1_v"
echo "vds_d2_v = $&vds_d2_v"
echo "vds_d3_v = $&vds_d3_v"
echo "vds_d4_v = $&vds_d4_v"
echo "vds_d5_v = $&vds_d5_v"
echo "vds_pair_v = $&vds_pair_v"

* replica branch against the output branch at rest
let lb_minus_b = v(xdut.xcore.lb)-v(xdut.xcore.b)
let lb_minus_b_mv = 1000*lb_minus_b[20]
echo "lb_minus_b_mv = $&lb_minus_b_mv"

* vds - vdsat of each device while sinking 100 uA, at rest and while sourcing 100 uA
"""


def probe(block, name, kind, quantity):
    return f"@n.xdut.xcore.{block}.{name}.nsg13_hv_{kind}mos[{quantity}]"


def deck():
    lines = [HEAD.rstrip("\n")]
    lines += [f"+ {unit}" for unit in OUTPUT_UNITS]
    for block, name, kind in DEVICES:
        lines.append(f"+ {probe(block, name, kind, 'vds')} {probe(block, name, kind, 'vdss')}")
    lines.append(LOOP.rstrip("\n").replace("IOUT", "let iout = " + " + ".join(OUTPUT_UNITS)))
    for block, name, kind in DEVICES:
        short = name[1:]
        lines.append(f"let {short} = abs({probe(block, name, kind, 'vds')})"
                     f"-abs({probe(block, name, kind, 'vdss')})")
        for point, index in POINTS:
            lines.append(f"let {short}_{point}_v = {short}[{index}]")
            lines.append(f'echo "margin_{short}_{point}_v = $&{short}_{point}_v"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "benches/headroom.sp")
    target.write_text(deck())
