# whisper-drive

whisper-drive is an always-on micropower buffer amplifier for a power-management chip on IHP SG13G2, built on the kit's sg13_hv devices for a 3.0 to 3.6 V supply and -40 to 125 C. It sources and sinks 100 uA from a 16 uA supply budget, so the chip's housekeeping reference can drive resistive trim dividers and comparator inputs without an output stage that idles at its peak current.

A PMOS-input folded cascode drives a common-source push-pull output stage through Monticelli's floating class-AB control. The floating pair sits in the folded cascode's output branch between the two output gates, and two stacked diode loops fix the output quiescent current while either output device can conduct far beyond it. Miller capacitors with nulling resistors compensate the loop, a beta-multiplier reference biases every branch from one current, and the enable pin turns every branch off.

```
          vdd ─────────────────────────────────────────────────────────────┐
 en ──► wd_bias ──ib──► ┌──────────────────── wd_core ───────────────────┐  │
        reference,      │ wd_fc    input pair, folded cascode ──a──┐     │  │
        start-up,       │          cascode bias                   │     │  │
        enable ─pd,pdb─►│ wd_ab    floating pair, diode loops ─b───┤     │  │
                        │ wd_out   push-pull output ◄──────────────┘ ────┼──┼─► out
 inp ──────────────────►│ wd_comp  Ccp+Rzp out to a, Ccn+Rzn out to b    │  │
 inn ──────────────────►└────────────────────────────────────────────────┘  │
          vss ─────────────────────────────────────────────────────────────┘
```

## Blocks

| Block | File | Ports |
|---|---|---|
| reference, start-up and enable | ip/wd_bias.spice | vdd vss en ib pd pdb |
| folded-cascode first stage | ip/wd_fc.spice | vdd vss inp inn ib pd pdb a b la lb iabp iabn |
| floating class-AB control | ip/wd_ab.spice | vdd vss a b la lb iabp iabn pd pdb |
| push-pull output stage | ip/wd_out.spice | vdd vss a b out pd pdb |
| Miller compensation | ip/wd_comp.spice | a b out vss |
| core, blocks 2 to 5 | ip/wd_core.spice | vdd vss inp inn out ib pd pdb |
| top | ip/whisper_drive.spice | vdd vss en inp inn out |

Every block is transistors and kit passives (rppd, cap_cmim). The core is drawn, and every row of signoff/whisper_drive.toml simulates its extracted netlist (capacitance only).

## Layout

layout/wd_core.py draws wd_core as one cell from the kit's PCells and writes its GDS (`make layout`, build/gds/wd_core.gds, never committed). The transistors are placed in rows that stand side by side in four tiers, each NMOS row above a ptap strip and each PMOS group in its own NWell above an ntap strip. The rppd resistors fill one block of horizontal segments below the tiers, and the two MIM capacitors sit side by side over that block. Every terminal is strapped on Metal2 to a Metal3 lane of its net in the channel above its tier or above the block. Lanes of different nets share a track where they do not overlap. Nets that reach more than one channel join on Metal4 trunks, which run over the devices near the middle of their straps. Each top plate is tabbed up on TopMetal1 to the trunk of its net, and each bottom plate is reached by a via stack from the end of its nulling resistor (xrzp or xrzn) underneath.

| Structure | Arrangement |
|---|---|
| input pair | 2 x 4 common centroid of 6u/2u units, one dummy at each end of both rows, the rows one above the other at the left of the second and third tiers |
| fold sinks xmn3, xmn4 and top mirror xmp3, xmp4 | ABBA halves |
| D1 and MPout, D3 and MNout | the diode among the ten output units |
| D2 and the floating PMOS | D2 halves on both sides, each in a well of its own bulk |
| D4 and the floating NMOS | ABBA halves |
| rppd | horizontal straight segments in series, at most 110 um each, with xrm3 and xrm4 side by side in one row |

signoff/wd_core.toml checks DRC, LVS and the phase margin of the extracted core alone. `make rules` measures two of the kit's rules on the drawing with layout/rules.py: the farthest N+ outside NWell lies 14.15 um from a substrate tie (LU.b, at most 20 um), and the least space beside a wide line over its run is 0.94 um on Metal1, 0.40 um on Metal3 and 0.51 um on Metal4 (at least 0.22 and 0.24 um), and 3.0 um beside the Metal5 lines wider than 10 um (at least 0.6 um). doc/design_notes.rst lists every figure. doc/wd_core_layout.png is generated from the GDS by `python3 layout/picture.py build/gds/wd_core.gds doc/wd_core_layout.png`.

## Pins

| Pin | Description |
|---|---|
| vdd | supply, 3.0 to 3.6 V |
| vss | ground and substrate |
| en | enable, high is on; low turns every branch off and leaves out in high impedance |
| inp | non-inverting input, 0 to vdd - 1.3 V |
| inn | inverting input, tied to out for the unity-gain buffer |
| out | output, sources and sinks 100 uA |

## Results

The figures below come from one run of `signoff run signoff/whisper_drive.toml`, the models configuration, at the three corners of the specification. The core (blocks 2 to 5) is simulated as its extracted layout (capacitance only) and the reference as its schematic with estimated wire loads. signoff labels such mixed runs "schematic" in its tables, and its netlists folder shows wd_core.spice extracted by Magic. The rows marked "own row" are the project's own, beside the specification's, and the rows without a figure at a corner are judged at the typical corner only.

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_125c |
|---|---|---|---|---|
| supply current (uA) | at most 16 | 13.12 |  |  |
| supply current, worst of 10 mismatch samples (uA) | at most 16 | 13.49 |  |  |
| open-loop gain, 10 pF (dB) | at least 80 | 138.8 | 134.6 | 120.8 |
| phase margin, worst of 2 to 20 pF (deg) | at least 50 | 74.2 | 75.5 | 72.1 |
| phase margin at 20 pF, worst of 10 mismatch samples (deg), own row | at least 50 | 72.8 | 73.7 | 71.1 |
| output shift sourcing 100 uA (mV) | at most 20 | 0.008 | 0.004 | 0.055 |
| output shift sinking 100 uA (mV) | at most 20 | 0.020 | 0.023 | 0.042 |
| output shift sourcing 100 uA, worst of 10 mismatch samples (mV), own row | at most 20 | 0.009 | 0.005 | 0.060 |
| output shift sinking 100 uA, worst of 10 mismatch samples (mV), own row | at most 20 | 0.025 | 0.030 | 0.045 |
| rising slew (V/us) | at least 0.1 | 0.206 | 0.135 | 0.326 |
| falling slew (V/us) | at least 0.1 | 0.206 | 0.135 | 0.325 |
| THD, 1 kHz, 1 Vpp (dBc) | at most -55 | -74.5 | -71.6 | -77.7 |
| function, largest settled error (mV) | at most 20 | 0.007 | 0.003 | 0.073 |
| start-up settle after a 1 us ramp (us) | at most 100 | 4.6 | 5.0 | 3.9 |
| start-up settle after a 1 ms ramp (us) | at most 100 | 0.0 | 0.0 | 0.0 |
| settle after a second enable (us), own row | at most 100 | 4.1 | 7.1 | 2.3 |
| disabled supply current (nA), own row | at most 100 | 4.7 | 3.1 | 13.3 |
| offset sigma, 30 mismatch samples (mV), stretch | at most 2 | 1.76 |  |  |
| THD at typical (dBc), stretch | at most -65 | -74.5 |  |  |

The drawn core alone, from `signoff run signoff/wd_core.toml` (kind analog), which reports DRC and LVS clean and a cell area of 17,643 um2 (119 x 148 um):

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_125c |
|---|---|---|---|---|
| phase margin of the core alone at 20 pF, ib fed 0.5 uA (deg) | at least 50 | 74.2 | 76.7 | 71.4 |

The model of the amplifier's errors and its agreement row are not built yet. signoff/pending lists every open item with its reason, and CI prints it.

## Records

Runs too long for CI or outside its corners are make targets, and doc/design_notes.rst records their results. The headroom bench, benches/headroom.sp, probes devices by name and so runs on the schematic only; records/headroom.py writes it.

| Target | Runs |
|---|---|
| `make crossings` | startup (1 us ramp), drive, headroom, loop (2 and 20 pF) and iq at the crossings of the ranges and with the passives against the transistors, into build/records/crossings/table.md |
| `make thd_fine` | the thd bench with maxstep and reltol divided by ten at the three corners, beside the bench as it stands |
| `make mismatch` | 100 mismatch samples of offset (schematic) and iq at tt_3v3_27c |
| `make rules` | layout/rules.py on the drawn core: the largest distance from N+ outside NWell to a substrate tie, and the space beside wide lines |

## Use

The main job, the whole amplifier from supply ramp and enable through four input steps into a trim divider, at the typical corner:

    make function

The tests, which build the core's GDS, run pytest on the measurements and the rules script, and then run `signoff run` whole on signoff/whisper_drive.toml and signoff/wd_core.toml:

    make test

One bench at one corner while designing:

    make sim BENCH=loop CORNER=ss_3v0_m40c

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest for the measurements, the klayout Python package (and psutil, which the kit's PCell library imports) for the layout, and signoff, the sign-off command installed on the machine (`signoff help`). signoff runs the benches at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the open items are built, the run ends in SIGNOFF OPEN.

.ci/run runs `make test`, which makes the virtual environment build/venv with those packages on first use, and prints signoff/pending. The whole of .ci/run took 3 min 50 s on 8 cores in a fresh clone, the Python environment included.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the design review, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
