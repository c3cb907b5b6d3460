whisper-drive
=============

Micropower class-AB buffer amplifier on IHP SG13G2
--------------------------------------------------

whisper-drive is an always-on unity-gain buffer for a power-management chip. It runs from 3.0 to 3.6 V over -40 to 125 C within a 16 uA supply budget, and sources or sinks 100 uA with an output shift of well under a millivolt. The push-pull output stage idles at a few microamperes and conducts up to its current limit of about 1 mA on demand, because Monticelli's floating class-AB control sets its quiescent current without limiting its drive. A PMOS-input folded cascode gives over 120 dB of open-loop gain, and two Miller capacitors with nulling resistors hold the phase margin above 50 deg for loads of 2 to 20 pF. An enable pin turns every branch off and leaves the output in high impedance. The figures below give each value with its run.

The IP is built from the kit's sg13_hv transistors, rppd resistors and cap_cmim capacitors. It contains no logic: the enable path is a pair of sg13_hv inverters inside the reference.

Block diagram
-------------

::

              vdd ──────────────────────────────────────────────────────┐
     en ──► wd_bias ──ib──► ┌──────────────── wd_core ─────────────────┐  │
            reference,      │ wd_fc    input pair, folded cascode ──a──┐│  │
            start-up,       │          cascode bias                   ││  │
            enable ─pd,pdb─►│ wd_ab    floating pair, diode loops ─b───┤│  │
                            │ wd_out   push-pull output ◄─────────────┘├──┼─► out
     inp ──────────────────►│ wd_comp  Ccp + Rzp out to a,             │  │
     inn ──────────────────►│          Ccn + Rzn out to b              │  │
                            └──────▲───────────────────────────────────┘  │
  trim[5:0] ──► wd_trim ─fl, fr────┘                                      │
              vss ──────────────────────────────────────────────────────┘

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Function
   * - wd_bias
     - Beta-multiplier reference (0.5 uA at 27 C, proportional to absolute temperature) with a start-up branch, and the inverters that make pd and pdb from en.
   * - wd_fc
     - PMOS-input folded cascode with a 2 uA tail, weak-inversion top mirror, and the cascode and class-AB bias lines.
   * - wd_ab
     - Floating class-AB pair between the output gates a and b, with a cascode over the floating NMOS, its replica in the mirror branch, and the two stacked diode loops that set the output quiescent current.
   * - wd_out
     - Common-source push-pull output (PMOS ten 8/1 um units, NMOS ten 4.5/1.8 um units), a current limit on each output device, and a start-up hold that keeps both off until the bias current runs.
   * - wd_comp
     - Two Miller capacitors of about 4 pF (cap_cmim), each with a 15 kOhm rppd nulling resistor, from out to a and to b.
   * - wd_trim
     - Offset trim. A unit generator on ib, whose unit follows the input pair's gm over temperature, feeds binary PMOS sources and NMOS sinks that the code steers into one fold node (fl or fr) and out of the other.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - Pin
     - Type
     - Description
   * - vdd
     - supply
     - 3.0 to 3.6 V.
   * - vss
     - ground
     - Ground and substrate.
   * - en
     - digital input
     - Enable, a CMOS input that must be driven rail to rail with fast edges (see Enable input for its levels). High turns the amplifier on. Low turns every branch off and leaves out in high impedance.
   * - inp
     - analog input
     - Non-inverting input, a MOS gate.
   * - inn
     - analog input
     - Inverting input, a MOS gate. Tied to out for the unity-gain buffer.
   * - out
     - analog output
     - Buffer output, current limited.
   * - trim0 to trim5
     - digital inputs
     - Offset trim code trim[5:0] in two's complement, trim0 the LSB and trim5 the sign, CMOS inputs driven to vss or vdd. A positive code raises out - inp (see Offset trim).

The pins carry no ESD protection. inp, inn and out are bare MOS gates and drains, and en drives the gates of an inverter, so every pin must connect only to on-chip nets of the same supply domain. A pin that reaches a pad needs the chip's own protection in front of it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 10 32

   * - Condition
     - Min
     - Max
     - Unit
     - Note
   * - Supply voltage
     - 3.0
     - 3.6
     - V
     -
   * - Temperature
     - -40
     - 125
     - C
     -
   * - Load capacitance
     - 2
     - 20
     - pF
     - for the specified phase margin, with larger loads given under AC
   * - Load current at the specified output shift
     - -100
     - 100
     - uA
     - the output drives up to its current limit within 20 mV at DC, see DC
   * - Resistive load
     - V(out) / 100 uA
     -
     - Ohm
     - the smallest load to vss (or from vdd) at which the specified shift holds, for example 12 kOhm at 1.2 V. The 20 kOhm to 1.2 V of the THD and slew rows is well above it.
   * - en, low
     -
     - 0.3 vdd
     - V
     - off. The disabled figures hold with en at vss. Between vss and 0.3 vdd the amplifier stays off, but the first enable inverter conducts, so the supply current is then no longer leakage. The highest level at which the amplifier is still wholly off is given under Enable input.
   * - en, high
     - 0.7 vdd
     -
     - V
     - on. Levels between low and high turn the amplifier partly on and draw up to hundreds of microamperes.
   * - Input level, unity gain
     - 0.1
     - vdd - 0.8
     - V
     - the narrowest input and output range over the corners (vdd - 0.80 V at ss_3v0_m40c)

Characteristics
---------------

Every figure is given at the specification's three corners: tt_3v3_27c (typical, 3.3 V, 27 C), ss_3v0_m40c (slow MOS with worst-case passives, 3.0 V, -40 C) and ff_3v6_125c (fast MOS with best-case passives, 3.6 V, 125 C). Typ is the figure at tt_3v3_27c, and min and max are the least and the largest over the three corners, unless the conditions name one corner. Unless stated otherwise, the amplifier is a unity-gain buffer (inn tied to out) with inp driven at 1.2 V through 1 kOhm, en high and the trim at code 0.

The source column says what was simulated. Extracted means the core (wd_fc, wd_ab, wd_out and wd_comp), the reference (wd_bias) and the trim (wd_trim) as their extracted layouts with capacitances, joined by the top's netlist, except in run T, where the whole IP is extracted as one cell. Schematic means every block as its schematic. Model means whisper_drive/model.py, with parameters from the model bench's simulations at the same corner. The limit column gives the specification's bar for its binding and stretch rows, the locked rows of the sign-off configuration beside them, and the project's own rows.

The runs are:

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Run
     - Command
     - Commit
   * - S
     - ``signoff run signoff/whisper_drive.toml``, the models configuration, with the model bench and the trim bench
     - b242a8e
   * - C
     - ``signoff run signoff/wd_core.toml``, the drawn core alone
     - b242a8e
   * - B
     - ``signoff run signoff/wd_bias.toml``, the drawn reference alone
     - b242a8e
   * - U
     - ``signoff run signoff/wd_trim.toml``, the drawn trim alone
     - b242a8e
   * - T
     - ``signoff run signoff/whisper_drive_top.toml``, the whole IP drawn as one cell
     - b242a8e
   * - L
     - ``make large_loads``
     - b242a8e
   * - M
     - ``make mismatch``
     - b242a8e
   * - R
     - ``make model_records``, on the model bench's folders of run S
     - b242a8e
   * - G
     - ``make layout`` and ``make rules``, the GDS files and layout/rules.py on the drawn core, the reference, the trim and the whole IP
     - b242a8e

.. include:: datasheet_figures.rst

Offset trim
-----------

The trim word trim[5:0] moves the input offset in steps of about 0.33 mV from code -32 to code 31. A code moves its number of half units into one fold node and as many out of the other (into fl for positive codes), so each step of the code changes the current between fl and fr by one unit (about 5.8 nA at 27 C, typical). gm1, the transconductance of one side of the input pair (about 17.4 uS), refers it to the input. The unit generator makes the unit follow gm1 over temperature, so a code found at 27 C still cancels most of the offset at -40 and 125 C. The offset moves up with the code, so a positive offset needs a negative code.

The unit generator starts after the amplifier, and until it runs the code's correction is missing. After power-up or enable the offset therefore reaches its trimmed value later than the start-up time and the settling after a second enable, which are given until out is within 20 mV of inp. The generator's loop (xmtf, xmtv and the rhigh string) has a second operating point with almost no current, at which the code moves almost nothing: a DC operating point can find it, and a transient from power-up or enable leaves it.

The trim bench searches the code of least offset at 27 C and takes it to -40 and 125 C, over 10 mismatch samples at tt_3v3_27c, and sweeps every code at each corner for the steps, the range and the supply current. The model bench measures the unit current on a second copy of wd_trim at code 31, biased from the IP and held at its fold-node voltages, and gm1 from the operating point. It plants 3 mV in series with inp, takes the model's code at 27 C and the transistors' own best code from five codes about it, and gives the residual of that code at -40 and 125 C beside the model's.

.. include:: datasheet_trim.rst

Typical curves
--------------

The plots are drawn by whisper_drive/plots.py (``make datasheet``) from the folders of run S, and each names its source.

.. figure:: loop.png

   Open-loop gain and phase with 10 pF at the three corners (extracted, run S).

.. figure:: shift.png

   Output shift against the current that the output sources, out at 1.2 V (extracted, model bench of run S).

.. figure:: thd.png

   THD against amplitude at 1 kHz and against frequency at 0.5 V, 20 kOhm to 1.2 V with 10 pF (model, with parameters from the model bench of run S).

.. figure:: startup.png

   Start-up on a 1 us supply ramp with en tied high (extracted, run S).

.. figure:: noise.png

   Input-referred noise density from .noise (extracted, model bench of run S).

.. figure:: trim.png

   Offset against the trim code at the three corners (trim bench of run S).

The model
---------

whisper_drive/model.py models the amplifier's errors from parameters that whisper_drive/characterise.py (the model bench, ``model`` in signoff/whisper_drive.toml) simulates at each corner on the same netlists as the other benches.

- Crossover distortion comes from the output stage's static transfer: the mean of the two output gates, swept against the current that the output sources at 1.2 V and against the output level with no load. Along a sine on the thd bench's load, harmonic k of that gate drive is the stage's error at its input. The Miller capacitors make the stage alone put it on the output divided by 1 - g, where g is the gate's slope against the output, and the loop divides it by abs(1 + T) at k times the signal frequency, with T from an AC loop sweep on the same load.
- The offset sigma adds the threshold and mobility mismatch of the input pair, the fold sinks and the degenerated top mirror, each referred to the input by its gm over the pair's. The coefficients are the kit's for sg13_hv devices (7.0 and 4.5 mV um for the threshold, 0.5 and 0.4 % um for the mobility, NMOS and PMOS). The rppd degeneration resistors' own mismatch is not modelled. Their share is estimated at about 0.14 mV against 1.51 mV in all at tt_3v3_27c, from the kit's 1.5 % sheet-resistance coefficient taken over the square root of the area in square microns.
- The finite-gain error is 1.2 V over abs(1 + T) at 10 mHz, the systematic offset is read from the operating point, and the slew limit is the tail current over (Ccp + Ccn)(1 - g), because the gates ramp against the output as the load current grows. The output stage's own limit is given at the 100 uA that the drive rows show, into 10 pF.
- Input-referred noise comes from an ngspice .noise analysis of the buffer with the source resistor made noiseless. ngspice has no noise in its transient devices, so the noise figures come from .noise only.
- The trim step at a temperature is the unit current per code over gm1 at that temperature. A search at 27 C finds the code -offset / step rounded to the nearest code and clamped to -32 and 31, and that code leaves offset + code x step at another temperature. The offset is taken as constant over temperature, as threshold mismatch is.

The bench also runs the thd bench's deck on the same netlist and prints thd_error_db, the absolute difference between the model's THD and the transistors', only when the transistor run's floor (the THD of a linear RC node on the same source) lies 20 dB under the transistors' THD. The model_agreement row holds it to 4 dB at every corner.

``make model_records`` prints, from the model bench's folders of a finished run, the model's THD against amplitude and frequency and its offset over 100,000 drawn amplifiers with each group's share. These records come from the model, not from transient runs.

Layout
------

.. figure:: whisper_drive_layout.png

   The whole IP, whisper_drive, with the reference on the left, the core on the right and the trim in a strip across both (layout/picture.py from the GDS that layout/whisper_drive.py writes).

whisper_drive is one cell with its twelve pins on its top edge, on Metal4, and a LEF abstract written by the same script. The reference and the core are placed as instances with their top edges in line and the trim across both above them, and vdd, vss, ib, pd and pdb join on straight Metal5 tracks in a channel above the trim. fl and fr rise from the core's pair of trunks to the trim's on two straight Metal4 bridges of one length. The cell is DRC and LVS clean, and its LEF passes signoff's check, in run T. Its size is given under Physical in the table above, and its pins and boundary, from the GDS of run G, are below. Each pin is a Metal4 shape 1 um deep from the top edge, x and y give its centre, and the width is its extent along the edge.

.. include:: datasheet_pins.rst

Every metal layer that the cell uses is obstructed in the LEF over the area it covers, Metal4 up to the strip of the pins. The top's out, vdd and vss continue the core's 2 um Metal4 trunks, 4 mA at the kit's density.

.. figure:: wd_core_layout.png

   The drawn core, wd_core (layout/picture.py from the GDS that layout/wd_core.py writes).

The core is drawn by layout/wd_core.py from the kit's PCells, reading every device from the block netlists, and is DRC and LVS clean in run C. The input pair is a 2 x 4 common-centroid array of 6/2 um units with dummies, the class-AB loop devices are interleaved with their partners with a dummy at each end of every group, and each drawn unit is its own netlist device.

.. figure:: wd_bias_layout.png

   The drawn reference, wd_bias (layout/picture.py from the GDS that layout/wd_bias.py writes).

The reference is drawn by layout/wd_bias.py, and is DRC and LVS clean in run B. Its 1:8 pair is a 3 x 3 common centroid of 20/2 um units with xmn1 in the middle and a dummy at each end of every row, and the PMOS mirror and the output copy are interleaved in two rows with one centroid.

.. figure:: wd_trim_layout.png

   The drawn offset trim, wd_trim (layout/picture.py from the GDS that layout/wd_trim.py writes).

The trim is drawn by layout/wd_trim.py and signed off alone by signoff/wd_trim.toml (run U). Its NMOS sinks with their master and its PMOS sources with theirs form two arrays of 4/5 um unit fingers, three rows each, with a dummy finger at each end of every row. Bits 3 and 4 fill the outer rows of each array and share one centroid. The ten 217.5 um rhigh segments of the unit generator lie flat under the routing rows. fl and fr leave the bottom edge on neighbouring trunks at the pitch of the core's pair.

The output path (out, vdd and vss from the output devices to their lanes) is drawn for the current limit. layout/rules.py counts the contacts and vias of each output unit and takes the narrowest metal of the path at the kit's current densities for 11 years at 105 C (process specification, section "Maximum Current Densities"). That figure is the largest continuous output current in the table, and the short-circuit rows hold the limited current under it.

Notes
-----

- The reference current is proportional to absolute temperature, so the supply current rises with temperature (Supply current at each corner in the table). The specification's 16 uA budget applies at 3.3 V, 27 C and typical process.
- The floating NMOS has a cascode of its own, so that its impact ionization no longer gives the first stage's output nodes a negative conductance within the supply range. The open-loop DC gain stays above 80 dB up to 3.96 V at both ends of the temperature range (the supply-edge rows in the table).
- While the output sources 100 uA at ff_3v6_125c, the NMOS cascode of the output branch leaves saturation, so the output shift there is several times that of the other corners, still far under the limit.
- A short of out to either rail is held at the current limit, which follows the bias current and so grows with temperature (the short-circuit rows). The limit draws no current while the output stays below it.
- For a reference buffer, the rms noise over 0.1 Hz to 100 kHz is the figure to budget, because flicker noise dominates the low frequencies (noise plot, run S).
- The largest loads for 50 and 45 deg of phase margin are given in the table (run L). Larger loads need an isolating resistor at the output.
- en is a CMOS input and must be driven rail to rail. Held between its low and high levels it turns the amplifier partly on, and the supply current can reach hundreds of microamperes. With en at vss, out is in high impedance (Output leakage, disabled) and the supply current is leakage.
