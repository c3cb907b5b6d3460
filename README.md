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
| inp | non-inverting input, 0.1 V to vdd - 0.8 V, where the buffer's gain stays within 1e-4 of one |
| inn | inverting input, tied to out for the unity-gain buffer |
| out | output, sources and sinks 100 uA |

## Results

The figures below come from one run of `signoff run signoff/whisper_drive.toml`, the models configuration, at the three corners of the specification, made at commit 7328c0d (the circuit, benches and model code of that commit). The core (blocks 2 to 5) is simulated as its extracted layout (capacitance only) and the reference as its schematic with estimated wire loads. signoff labels such mixed runs "schematic" in its tables, and its netlists folder shows wd_core.spice extracted by Magic. The rows marked "own row" are the project's own, beside the specification's, and the rows without a figure at a corner are judged at the typical corner only. The run ends in SIGNOFF PASS.

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_125c |
|---|---|---|---|---|
| supply current (uA) | at most 16 | 13.18 |  |  |
| supply current, worst of 10 mismatch samples (uA) | at most 16 | 14.00 |  |  |
| open-loop gain, 10 pF (dB) | at least 80 | 131.8 | 131.4 | 132.0 |
| phase margin, worst of 2 to 20 pF (deg) | at least 50 | 74.2 | 75.9 | 71.8 |
| phase margin at 20 pF, worst of 10 mismatch samples (deg), own row | at least 50 | 72.0 | 73.2 | 70.1 |
| output shift sourcing 100 uA (mV) | at most 20 | 0.012 | 0.008 | 0.133 |
| output shift sinking 100 uA (mV) | at most 20 | 0.022 | 0.023 | 0.005 |
| output shift sourcing 100 uA, worst of 10 mismatch samples (mV), own row | at most 20 | 0.015 | 0.011 | 0.188 |
| output shift sinking 100 uA, worst of 10 mismatch samples (mV), own row | at most 20 | 0.027 | 0.030 | 0.008 |
| rising slew (V/us) | at least 0.1 | 0.202 | 0.133 | 0.318 |
| falling slew (V/us) | at least 0.1 | 0.206 | 0.135 | 0.326 |
| THD, 1 kHz, 1 Vpp (dBc) | at most -55 | -75.0 | -72.2 | -77.8 |
| model agreement on THD (dB) | at most 4 | 0.33 | 0.32 | 0.46 |
| function, largest settled error (mV) | at most 20 | 0.010 | 0.006 | 0.123 |
| start-up settle after a 1 us ramp (us) | at most 100 | 4.6 | 5.1 | 3.9 |
| start-up settle after a 1 ms ramp (us) | at most 100 | 0.0 | 0.0 | 0.0 |
| settle after a second enable (us), own row | at most 100 | 4.2 | 7.2 | 2.4 |
| disabled supply current (nA), own row | at most 100 | 4.7 | 3.1 | 13.2 |
| offset sigma, 30 mismatch samples (mV), stretch | at most 2 | 1.39 |  |  |
| THD at typical (dBc), stretch | at most -65 | -75.0 |  |  |

The drawn core alone, from `signoff run signoff/wd_core.toml` (kind analog) in the same run, which reports DRC and LVS clean and a cell area of 19,022 um2:

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_125c |
|---|---|---|---|---|
| phase margin of the core alone at 20 pF, ib fed 0.5 uA (deg) | at least 50 | 74.2 | 76.9 | 71.2 |

### The model

whisper_drive/model.py holds the equations of the amplifier's errors and noise, and whisper_drive/characterise.py is the model bench (`model` in signoff/whisper_drive.toml). At each corner the bench simulates the operating point, the output stage's DC transfer against load current and output level, the open-loop AC response on the thd bench's load, a .noise run and the thd bench's own transient, all on the same netlists as the other benches, and prints the model's figures beside the transistors' THD. The model's THD divides each harmonic of the output stage's gate drive by the loop gain at that harmonic's frequency. The figures below come from the model bench in the run above. The noise figures are from ngspice .noise.

| Figure | Source | tt_3v3_27c | ss_3v0_m40c | ff_3v6_125c |
|---|---|---|---|---|
| THD, 1 kHz, 1 Vpp (dBc) | model | -75.3 | -72.5 | -78.3 |
| THD, 1 kHz, 1 Vpp (dBc) | transistors, same run | -75.0 | -72.2 | -77.8 |
| offset sigma (mV) | model, kit Pelgrom coefficients | 1.51 | 1.47 | 1.55 |
| finite-gain error at 1.2 V, 20 kOhm to 1.2 V (uV) | model | 36.4 | 40.7 | 33.8 |
| slew limit of the first stage (V/us) | model | 0.203 | 0.130 | 0.329 |
| input-referred noise at 1 kHz (nV/rtHz) | .noise | 165 | 145 | 193 |
| input-referred noise, 0.1 Hz to 100 kHz (uV rms) | .noise | 32.2 | 28.6 | 37.3 |
| supply current, operating point (uA) | transistors | 13.18 | 9.50 | 18.92 |
| output quiescent current (uA) | transistors, schematic | 4.83 | 3.51 | 6.86 |
| load current within 20 mV, sourcing and sinking (mA) | transistors | 6.10, 6.77 | 5.29, 7.25 | 6.11, 5.62 |
| input and output range, buffer gain within 1e-4 of one (V) | transistors | 0.03 to 2.59 | 0.02 to 2.20 | 0.01 to 2.90 |

The planted circuit fault tests/faults/half_stack_current.patch draws the two class-AB stack sources at half size. The output stage then idles at 0.59 uA instead of 4.83 uA at tt_3v3_27c, the model's THD rises from -75.3 to -60.9 dBc (the transistors' from -75.0 to -60.8 dBc), and the phase_margin row catches it with 20 to 27 deg at 20 pF. doc/design_notes.rst records it at every corner.

doc/datasheet.rst lists every figure with its source and run.

There is no logic in this IP. The enable path is a pair of sg13_hv inverters inside wd_bias, so no logic bench, synthesis or digital flow is built, and signoff's logic checks read N/A.

## Records

Runs too long for CI or outside its corners are make targets, and doc/design_notes.rst records their results. The headroom bench, benches/headroom.sp, probes devices by name and so runs on the schematic only; records/headroom.py writes it.

| Target | Runs |
|---|---|
| `make crossings` | startup (1 us ramp), drive, headroom, loop (2 and 20 pF) and iq at the crossings of the ranges and with the passives against the transistors, into build/records/crossings/table.md, which records/crossings_summary.py turns into the table of doc/design_notes.rst |
| `make thd_fine` | the thd bench with maxstep and reltol divided by ten at the three corners, beside the bench as it stands |
| `make mismatch` | 100 mismatch samples of offset (schematic) and iq at tt_3v3_27c |
| `make large_loads` | loop at 30 to 200 pF at the three corners, nominal and over 10 mismatch samples |
| `make model_records` | the model's THD against amplitude and frequency and its offset over 100,000 drawn samples, from the model bench's folders of a finished run |
| `make rules` | layout/rules.py on the drawn core: the largest distance from N+ outside NWell to a substrate tie, and the space beside wide lines |
| `make datasheet` | the datasheet's table (doc/datasheet_figures.rst) and plots from finished runs of both configurations, `make large_loads` and `make mismatch` |

## Use

The main job, the whole amplifier from supply ramp and enable through four input steps into a trim divider, at the typical corner:

    make function

The tests, which build the core's GDS, run pytest on the measurements, the model and the scripts, and then run `signoff run` whole on signoff/whisper_drive.toml and signoff/wd_core.toml:

    make test

One bench at one corner while designing:

    make sim BENCH=loop CORNER=ss_3v0_m40c

A release is judged by `signoff run --release` on each configuration, which allows no open item:

    signoff run signoff/whisper_drive.toml --release
    signoff run signoff/wd_core.toml --release

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest for the measurements and the model, matplotlib for the datasheet's plots, the klayout Python package (and psutil, which the kit's PCell library imports) for the layout, and signoff, the sign-off command installed on the machine (`signoff help`). signoff runs the benches at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.

.ci/run runs `make test`, which makes the virtual environment build/venv with those packages on first use, and prints signoff/pending. The whole of .ci/run took 5 min 11 s on 8 cores in a fresh clone of af56275 with an empty HOME, the Python environment included.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the IP's reference manual: pins, operating conditions, every figure with its source and run, and the main curves |
| doc/design_review.rst | findings of the design review, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
