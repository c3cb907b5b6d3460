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
| floating class-AB control | ip/wd_ab.spice | vdd vss a b la lb iabp iabn |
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

signoff/wd_core.toml checks DRC, LVS and the phase margin of the extracted core alone. doc/wd_core_layout.png is generated from the GDS by `python3 layout/picture.py build/gds/wd_core.gds doc/wd_core_layout.png`.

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

All figures below come from one run of `signoff run signoff/whisper_drive.toml`, the models configuration, on the schematic (no extracted layout yet), at the three corners of the specification. The mismatch rows run at tt_3v3_27c only.

| Row | Limit | tt_3v3_27c | ss_3v0_m40c | ff_3v6_125c |
|---|---|---|---|---|
| supply current (uA) | at most 16 | 13.05 | | |
| supply current, worst of 10 mismatch samples (uA) | at most 16 | 13.83 | | |
| open-loop gain, 10 pF (dB) | at least 80 | 129.5 | 131.2 | 86.0 |
| phase margin, worst of 2 to 20 pF (deg) | at least 50 | 75.8 | 76.6 | 74.8 |
| output shift sourcing 100 uA (mV) | at most 20 | 0.015 | 0.008 | 1.00 |
| output shift sinking 100 uA (mV) | at most 20 | 0.039 | 0.029 | 3.60 |
| rising slew (V/us) | at least 0.1 | 0.204 | 0.134 | 0.323 |
| falling slew (V/us) | at least 0.1 | 0.203 | 0.134 | 0.292 |
| THD, 1 kHz, 1 Vpp (dBc) | at most -55 | -74.6 | -71.5 | -59.3 |
| function, largest settled error (mV) | at most 20 | 0.007 | 0.002 | 0.147 |
| start-up settle after a 1 us ramp (us) | at most 100 | 8.6 | 8.0 | 5.1 |
| start-up settle after a 1 ms ramp (us) | at most 100 | 0 | 0 | 0 |
| disabled supply current (nA), own row | at most 100 | 0.58 | 0.53 | 7.0 |
| offset sigma, 30 mismatch samples (mV), stretch | at most 2 | 1.14 | | |
| THD at typical (dBc), stretch | at most -65 | -74.6 | | |

The model of the amplifier's errors and its agreement row are not built yet, nor the drawn core. signoff/pending lists every open item with its reason, and CI prints it.

## Use

The main job, the whole amplifier from supply ramp and enable through four input steps into a trim divider, at the typical corner:

    make function

The tests, which run pytest on the measurements and then `signoff run` whole on signoff/whisper_drive.toml:

    make test

One bench at one corner while designing:

    make sim BENCH=loop CORNER=ss_3v0_m40c

## Tools

The project needs ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT, Python 3 with numpy, scipy and pytest for the measurements, and signoff, the sign-off command installed on the machine (`signoff help`). signoff runs the benches at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until the open items are built, the run ends in SIGNOFF OPEN.

.ci/run makes a virtual environment with numpy, scipy and pytest, runs `make test` and prints signoff/pending.

## Documents

| Document | Contents |
|---|---|
| doc/design_review.rst | findings of the design review, their fixes and the runs that cover them |
| doc/design_notes.rst | design failures met, with cause and fix |
