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
| folded-cascode first stage | ip/wd_fc.spice | vdd vss inp inn ib pd pdb a b la lb iabp iabn vbp |
| floating class-AB control | ip/wd_ab.spice | vdd vss a b la lb iabp iabn pd pdb |
| push-pull output stage with current limits | ip/wd_out.spice | vdd vss a b out ib vbp pd pdb |
| Miller compensation | ip/wd_comp.spice | a b out vss |
| core, blocks 2 to 5 | ip/wd_core.spice | vdd vss inp inn out ib pd pdb fl fr |
| offset trim | ip/wd_trim.spice | vdd vss ib pd pdb trim0 trim1 trim2 trim3 trim4 trim5 fl fr |
| top | ip/whisper_drive.spice | vdd vss en inp inn out trim0 trim1 trim2 trim3 trim4 trim5 |

Every block is transistors and kit passives (rppd, rhigh, cap_cmim), and every MOS keeps the kit's PCell limits of 10 um a finger and 10 um of gate, which tests/test_pcell_limits.py checks. The floating NMOS has a cascode of its own, whose gate line sits one PMOS diode above the NMOS stack, so that the floating NMOS keeps under 1 V across it up to 3.96 V. Each output device has a current limit: a sense copy of 1/640 (PMOS) or 1/600 (NMOS) of the output device is compared with two units of the bias current, and the excess is mirrored onto the output gate with a gain of 20, which caps a short at 0.6 to 1.3 mA and draws no current below the limit. A start-up hold on a MIM capacitor keeps both output devices off from power-up or enable until the bias current runs, so the output does not overshoot while the loop is not yet biased.

The three blocks are drawn, and every row of signoff/whisper_drive.toml simulates their extracted netlists (capacitance only). The whole IP is one drawn cell, whisper_drive, with its twelve pins on its top edge and a LEF abstract.

## Layout

layout/wd_core.py draws wd_core as one cell from the kit's PCells and writes its GDS (`make layout`, build/gds/wd_core.gds, never committed). It reads every device's kind, nets and size from the block netlists through layout/netlist.py, draws each netlist instance as exactly one piece, and refuses a device without a place or a place without a device, so the drawing and the simulated netlist cannot differ. The transistors are placed in rows that stand side by side in five tiers, each NMOS row above a ptap strip and each PMOS group in its own NWell above an ntap strip. The output units and their current-limit sense devices fill the top tier. The rppd resistors fill one block of horizontal segments below the tiers, the two compensation capacitors sit side by side over that block, and the two small MIMs of the start-up hold stand beside it. Every terminal is strapped on Metal2 to a Metal3 lane of its net in the channel above its tier or above the block. Lanes of different nets share a track where they do not overlap. Nets that reach more than one channel join on Metal4 trunks. The lanes and trunks of out, vdd and vss are 2 um wide, and every strip of an output unit has a column of Via1 and a Metal2 strap with two Via2, so that the path carries the limited output current.

| Structure | Arrangement |
|---|---|
| input pair | 2 x 4 common centroid of 6u/2u units, one dummy at each end of both rows, the two rows one above the other |
| fold sinks xmn3a/b, xmn4a/b and top mirror xmp3a/b, xmp4a/b | ABBA halves, each half its own instance, with dummies |
| D1 and MPout, D3 and MNout | the diode in the middle of the ten output units, with a dummy at each end |
| D2 and the floating PMOS | xd2a, xmabp, xd2b, with a dummy at each end |
| D4, the floating NMOS and its replica | xd4a, four replica units and the two floating units interleaved, xd4b, with a dummy at each end, and their cascodes in a row of their own in the same order |
| rppd | horizontal straight segments in series, each its own instance, at most 110 um each, with xrm3 and xrm4 side by side in one row |

layout/wd_bias.py draws wd_bias the same way from ip/wd_bias.spice, with the placement and via helpers that the drawing scripts share in layout/draw.py. Its wiring is written out in two tables, the lanes of each channel (one track a net) and the place of each Metal4 trunk, and the script refuses a table that the netlist's straps contradict. The reference pair is a 3 x 3 common centroid of 20/2 um units, xmn1 in the middle and the eight units of xmn8 around it, with a dummy at each end of its three rows. The mirror's two rows interleave xmp1, xmp2 and xmpo in mirrored order (xmp1a xmp2a xmpoa, then xmpob xmp2b xmp1b), so that the three share one centroid. The four rppd segments stand upright in one column beside the tiers.

layout/wd_trim.py draws wd_trim in the same style from ip/wd_trim.spice, as a strip 239.3 um wide and 41.0 um high. The NMOS sinks with their master xmtn form an array on the left and the PMOS sources with xmtm and xmtq an array on the right, each of three rows of 4 um by 5 um unit fingers with a dummy finger at each end of every row. The units of bits 3 and 4 fill the outer rows of each array, mirrored about its middle, so that both bits share one centroid, which the script checks. The steering switches stand in a column between the arrays, one column a bit beside the fl and fr switches, and a row of inverters, clamps and the rest of the unit generator runs along the top edge. The ten 217.5 um rhigh segments lie flat, one under each routing row. fl and fr leave the strip's bottom edge on trunks 0.7 um apart, the pitch of the core's pair.

The three leaves bring each port up a Metal4 trunk to their top edge. layout/whisper_drive.py places wd_bias beside wd_core with their top edges in line, lays wd_trim across both above them, and joins fl and fr on two straight Metal4 bridges of one length from the core's pair up to the trim's. The other ports of the reference and the core climb over the trim on Metal5, which the trim does not use, to a channel above it, where vdd, vss, ib, pd and pdb join on straight Metal5 tracks, and the twelve ports go up Metal4 to pins on the top edge of whisper_drive. The same script writes the LEF abstract (build/lef/whisper_drive.lef, never committed) with the cell's size, the pins and an obstruction on every metal layer that the cell uses. The script reads the leaves' port labels and the top's netlist, and refuses a port that has no trunk, that the netlist joins to another net, or a pair of fold-node trunks that would give bridges of two lengths.

| Cell | Configuration | Checks |
|---|---|---|
| wd_core | signoff/wd_core.toml | DRC, LVS and the phase margin of the extracted core alone, with ib fed at the reference's current of each corner |
| wd_bias | signoff/wd_bias.toml | DRC, LVS and the reference current of the extracted reference alone into the core's input diode, against 0.5 uA x T / 300 K |
| wd_trim | signoff/wd_trim.toml | DRC, LVS and the current per code step of the extracted trim alone at code 31, with fl and fr held at 0.2 V and ib from the core's input diode |
| whisper_drive | signoff/whisper_drive_top.toml | DRC, LVS and the LEF of the whole IP, and its start-up after a 1 us supply ramp, extracted as one cell so that the top's own wires are simulated |

`make rules` measures with layout/rules.py what the kit's DRC deck does not judge: the farthest N+ outside NWell from a substrate tie (LU.b, at most 20 um) and the least space beside wide lines, on the drawn core and on the whole IP, and the current that the core's output path carries within the kit's densities. The top's out, vdd and vss continue the core's 2 um Metal4 trunks to the pins, so they add no narrower link. doc/design_notes.rst gives the figures with their run. The pictures doc/wd_core_layout.png, doc/wd_bias_layout.png, doc/wd_trim_layout.png and doc/whisper_drive_layout.png are generated from the GDS files by layout/picture.py (`make datasheet`).

## Pins

| Pin | Description |
|---|---|
| vdd | supply, 3.0 to 3.6 V |
| vss | ground and substrate |
| en | enable, a CMOS input driven rail to rail. High is on, and low turns every branch off and leaves out in high impedance |
| inp | non-inverting input, 0.1 V to vdd - 0.8 V, where the buffer's gain stays within 1e-4 of one |
| inn | inverting input, tied to out for the unity-gain buffer |
| out | output, sources and sinks 100 uA, limited to about 1 mA into a short |
| trim0 to trim5 | offset trim code, CMOS inputs driven rail to rail, in two's complement from -32 to +31 with trim5 as the sign. A positive code moves current into the fold node fl and as much out of fr, a negative one the other way, about 5.8 nA a step at 27 C |

The twelve pins lie on the top edge of whisper_drive, on Metal4. inp, inn and out are bare gates and drains with no ESD protection, for on-chip nets only. doc/datasheet.rst gives the pin positions and widths, the en levels and the integration figures.

## Results

The table below comes from one run of `signoff run` on each of the five configurations at commit b242a8e: signoff/whisper_drive.toml (the models configuration, with the three blocks simulated as their extracted layouts), signoff/wd_core.toml (the drawn core alone, core_phase_margin), signoff/wd_bias.toml (the drawn reference alone, bias_current), signoff/wd_trim.toml (the drawn trim alone, trim_unit_current) and signoff/whisper_drive_top.toml (the whole IP extracted as one cell, startup_top). All five end in SIGNOFF PASS. The run of .ci/run in a fresh clone of 0b21929 gave the same figures, except single trim residual samples that moved by at most 1.2 uV, with the largest unchanged, and the run in a fresh clone of 6d78440 gave the table below unchanged. A row without a figure at a corner is judged at the typical corner only. The trim rows are taken with the code that the trim bench finds, and every other row at code 0.

<!-- results table: written by whisper_drive/results.py (make datasheet) from the runs named above; do not edit by hand -->

| Row | Unit | Limit | Kind | tt_3v3_27c | ss_3v0_m40c | ff_3v6_125c |
|---|---|---|---|---|---|---|
| supply_current | uA | at most 16 | locked | 13.13 |  |  |
| supply_current_mismatch | uA | at most 16 | locked | 13.57 |  |  |
| open_loop_gain | dB | at least 80 | locked | 131.0 | 131.0 | 124.1 |
| phase_margin | deg | at least 50 | locked | 72.55 | 74.52 | 69.93 |
| source_shift | mV | at most 20 | locked | 0.0117 | 0.0082 | 0.1296 |
| sink_shift | mV | at most 20 | locked | 0.0246 | 0.0243 | 0.0403 |
| slew_rise | V/us | at least 0.1 | locked | 0.2 | 0.1317 | 0.3141 |
| slew_fall | V/us | at least 0.1 | locked | 0.2037 | 0.1334 | 0.3223 |
| thd | dBc | at most -55 | locked | -74.31 | -71.67 | -77.07 |
| thd_typical | dBc | at most -65 | stretch | -74.31 |  |  |
| offset_sigma | mV | at most 2 | stretch | 1.521 |  |  |
| function_typical | mV | at most 20 | locked | 0.0114 |  |  |
| function | mV | at most 20 | locked | 0.0114 | 0.00839 | 0.1209 |
| startup | us | at most 100 | locked | 11.12 | 14.97 | 7.49 |
| model_agreement | dB | at most 4 | locked | 0.4872 | 0.4666 | 0.5681 |
| disabled_current | uA | at most 0.1 | own | 1.57e-05 | 3.44e-06 | 0.0071 |
| reenable | us | at most 100 | own | 9.606 | 13.68 | 5.083 |
| gain_supply_edge | dB | at least 80 | own | 128.3 | 130.0 | 125.4 |
| disable_time | us | at most 45 | own | 2.314 | 2.481 | 2.188 |
| disabled_leakage | nA | at most 100 | own | 0.00535 | 0.000141 | 2.729 |
| en_off_level | vdd | at least 0.3 | own | 0.344 | 0.366 | 0.318 |
| en_on_level | vdd | at most 0.7 | own | 0.414 | 0.41 | 0.424 |
| phase_margin_mismatch | deg | at least 50 | own | 70.89 | 72.6 | 68.56 |
| source_shift_mismatch | mV | at most 20 | own | 0.0166 | 0.013 | 0.1898 |
| sink_shift_mismatch | mV | at most 20 | own | 0.0327 | 0.0352 | 0.0485 |
| short_source_current | mA | at most 2.9 | own | 0.8819 | 0.6251 | 1.282 |
| short_sink_current | mA | at most 2.9 | own | 0.8842 | 0.6665 | 1.221 |
| startup_overshoot | mV | at most 50 | own | 1.595 | 1.34 | 0.7845 |
| trim_residual | mV | at most 0.25 | own | 0.1627 |  |  |
| trim_residual_temperature | mV | at most 1 | own | 0.4313 |  |  |
| trim_range | mV | at least 7 | own | 10.33 | 9.344 | 10.03 |
| trim_step | mV | 0.23 to 0.5 | own | 0.3343 | 0.3028 | 0.3241 |
| trim_supply_current | uA | at most 16 | own | 13.24 |  |  |
| core_phase_margin | deg | at least 50 | locked | 72.64 | 74.56 | 70.05 |
| bias_current | ratio | 0.8 to 1.25 | own | 1.006 | 0.9268 | 1.097 |
| trim_unit_current | nA | 4 to 8 | own | 5.773 | 4.921 | 5.701 |
| startup_top | us | at most 100 | own | 11.13 | 14.99 | 7.478 |

<!-- end of results table -->

The kind column says whose row it is: the locked rows, which hold the specification's binding rows, the main function, start-up and the model's agreement (signoff/whisper_drive.limits.toml and signoff/wd_core.limits.toml), the specification's stretch rows, which gate nothing, and the project's own rows. Each figure is the worst of the row's runs at that corner (over loads, ramps, mismatch samples and the 3.96 V and temperature runs of gain_supply_edge). doc/datasheet.rst lists every figure with its source and run, with min, typ and max, and the model's figures.

There is no logic in this IP. The enable path is a pair of sg13_hv inverters inside wd_bias, so no logic bench, synthesis or digital flow is built, and signoff's logic checks read N/A.

## Model

whisper_drive/model.py holds the equations of the amplifier's errors and noise, and whisper_drive/characterise.py is the model bench (`model` in signoff/whisper_drive.toml). At each corner the bench simulates the operating point, the output stage's DC transfer against load current and output level, the open-loop AC response on the thd bench's load, a .noise run and the thd bench's own transient, all on the same netlists as the other benches, and prints the model's figures beside the transistors' THD. The model's THD divides each harmonic of the output stage's gate drive by the loop gain at that harmonic's frequency, and model_agreement holds it within 4 dB of the transistors at every corner. The noise figures come from ngspice .noise. For the trim, the bench measures the unit current on a second copy of wd_trim and gm1 at -40, 27 and 125 C, and gives the model's step, its unit current over gm1, and the residual that a code found at 27 C leaves of a planted 3 mV offset, beside the transistors' own. The datasheet gives the model's figures at the three corners with their run.

## Planted faults

Each fault is a patch that signoff applies to a copy, and each must be caught.

| Patch | Slip | Caught by |
|---|---|---|
| tests/faults/open_startup.patch | the start-up injection drives a node that nothing else touches | spec:startup (the reference never starts at ss_3v0_m40c) |
| tests/faults/half_stack_current.patch | the two class-AB stack sources drawn as half units | spec:phase_margin (the output stage idles at a fraction of its current, and the model's THD follows) |
| tests/faults/pair_drain_swap.patch | one input unit's drain strapped to the other fold node in the drawing | lvs in signoff/wd_core.toml |
| tests/faults/swapped_trim_bits.patch | trim3 and trim4 crossed between the top netlist and the trim block | spec:trim_step (the offset steps against the code) |
| tests/faults/crossed_power_down.patch | the tracks of pd and pdb leave the reference from each other's trunk in the whole IP | lvs in signoff/whisper_drive_top.toml |

## Records

Runs too long for CI or outside its corners are make targets, and doc/design_notes.rst records their results. The headroom bench, benches/headroom.sp, probes devices by name and so runs on the schematic only. records/headroom.py writes it.

| Target | Runs |
|---|---|
| `make crossings` | startup (1 us ramp), drive, headroom, loop (2 and 20 pF) and iq at the crossings of the ranges and with the passives against the transistors, into build/records/crossings/table.md, which records/crossings_summary.py turns into the table of doc/design_notes.rst |
| `make thd_fine` | the thd bench with maxstep and reltol divided by ten at the three corners, beside the bench as it stands |
| `make trim_records` | loop (10 and 20 pF) and thd at trim codes -32, 0 and 31 at tt_3v3_27c, and the trim bench with the passives against the transistors |
| `make mismatch` | 100 mismatch samples of offset (schematic) and iq at tt_3v3_27c |
| `make large_loads` | loop at 30 to 200 pF at the three corners, nominal and over 10 mismatch samples |
| `make model_records` | the model's THD against amplitude and frequency and its offset over 100,000 drawn samples, from the model bench's folders of a finished run |
| `make rules` | layout/rules.py on the drawn core (the largest distance from N+ outside NWell to a substrate tie, the space beside wide lines, and the current that the output path carries) into build/records/rules.txt, and on the reference, the trim and the whole IP (the first two) into build/records/rules_bias.txt, rules_trim.txt and rules_ip.txt |
| `make datasheet` | the datasheet's tables (doc/datasheet_figures.rst, doc/datasheet_pins.rst, doc/datasheet_trim.rst), the results table of this README, the plots and the layout pictures, from finished runs of the five configurations, `make large_loads`, `make mismatch` and `make rules` |

## Use

The main job, the whole amplifier from supply ramp and enable through four input steps into a trim divider, at the typical corner:

    make function

The tests, which build the four GDS files and the LEF, run pytest on the measurements, the model and the scripts, and then run `signoff run` whole on signoff/whisper_drive.toml, signoff/wd_core.toml, signoff/wd_bias.toml, signoff/wd_trim.toml and signoff/whisper_drive_top.toml:

    make test

One bench at one corner while designing:

    make sim BENCH=loop CORNER=ss_3v0_m40c

A release is judged by `signoff run --release` on each configuration, which allows no open item:

    signoff run signoff/whisper_drive.toml --release
    signoff run signoff/wd_core.toml --release
    signoff run signoff/wd_bias.toml --release
    signoff run signoff/wd_trim.toml --release
    signoff run signoff/whisper_drive_top.toml --release

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest for the measurements and the model, matplotlib for the datasheet's plots, the klayout Python package (and psutil, which the kit's PCell library imports) for the layout, and signoff, the sign-off command installed on the machine (`signoff help`). signoff runs the benches at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off.

.ci/run runs `make test`, which makes the virtual environment build/venv with those packages on first use, and prints signoff/pending. The whole of .ci/run took 61 min 55 s in a fresh clone of 6d78440 beside the shared folder, on 8 cores at 2.0 GHz, run from a plain shell with an empty HOME, the Python environment included. The models configuration takes most of it (50 min of rows and 8 min of faults), and its model bench takes 29.7 to 38.0 min a corner there, within the 60 minutes that signoff/whisper_drive.toml gives it. The earlier runs, where a code of the trim sweep took about half as long (design notes, The model bench's time-out), took 21 min 12 s in a fresh clone of 0b21929, and 8 min 11 s before the trim in a fresh clone of 6ed27c2.

## Documents

| Document | Contents |
|---|---|
| doc/datasheet.rst | the IP's reference manual: pins, operating conditions, every figure with its source and run, and the main curves |
| doc/design_review.rst | findings of the design review, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
