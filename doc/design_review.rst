Design review
=============

The architecture was reviewed before design work by working concrete cases through it. R1 to R8 are its findings. C1 and C2 come from a second reading of the architecture against the specification. F1 to F7 come from a review of the first cut on transistors, which read the netlists and simulated them at the corners and crossings. G1 to G8 come from a review of the signed-off IP at 1b59dc1, as a designer at the three corners and as an integrator following the README on a fresh clone, with benches at the supply edge, under overload and with larger loads. B1 to B5 come from a review of the architecture's steps beyond the specification (the whole IP drawn, the trimmed offset and the sleep range) against the landed netlists, and H1 from a review of the sleep range against the repaired IP on schematic copies. Each line gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures named "signoff run" come from ``signoff run signoff/whisper_drive.toml``, the models configuration with the drawn core extracted, at the three corners, at 7328c0d for R1 to F7 and at 769de81 for G1 to G8. Figures named "make crossings", "make thd_fine", "make mismatch" and "make rules" come from those targets, whose results doc/design_notes.rst records.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 27 32

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The class-AB loops ignore the drain voltages of their devices and the mismatch of small units, so Iq_out and the supply current rise past the budget in most mismatch samples.
     - serious
     - Loop devices have L of 1 um or more (2 um for the floating PMOS and D2, 5 and 5.5 um for the floating NMOS and D4), D1 and D3 are 8 um2 units of their output devices, and the stack ratios are set from a typical operating point at out = 1.2 V.
     - The headroom bench prints the output device current and each loop device's Vds on the schematic, since the extracted core renames its devices, and the model bench prints the output device current from a schematic operating point (4.83 uA at tt). supply_current is 13.18 uA and the worst of 10 mismatch samples 14.00 uA in signoff run. make mismatch gave a worst of 14.10 uA over 100 samples (sigma 0.43 uA) with the core extracted.
   * - R2
     - The model divides every harmonic by the loop gain at the fundamental, so its THD is 10 dB optimistic.
     - serious
     - The model divides harmonic k of the output stage's gate drive by 1 - g (g, the gate's slope against the output along the load line) and by abs(1 + T) at k times the signal frequency, T taken from the model bench's AC loop response at the same corner.
     - pytest of a cubic output stage in a one-pole loop: the model's HD3 matches the closed form within 0.05 dB, the closed form matches a time-domain solution of the loop within 0.3 dB (0.001 dB seen), and dividing by the loop gain at the fundamental would be 9.5 dB off. model_agreement is 0.33, 0.32 and 0.46 dB at tt_3v3_27c, ss_3v0_m40c and ff_3v6_125c in signoff run.
   * - R3
     - A circuit that never starts passes the start-up row, because its output sits inside the band at t = 0, and the iq bench reads leakage.
     - serious
     - The settle time is the last time the error leaves the band, less the end of the ramp. An output still outside the band at the end of the run is given the run's length past the ramp (at least 200 us, against the 100 us limit), so it fails. A settled run gives no value unless the reference current lies within 0.5 to 2 times 0.5 uA T / 300 K and the start-up sense branch draws under 0.1 uA (see F3). iq gives no value unless out is within 20 mV of its input.
     - pytest cases that never settle, settle during the ramp, and settle then leave the band. The planted fault open_startup is caught by spec:startup in signoff run. On a patched copy, startup gives 300 us at ss_3v0_m40c after a 1 us ramp and iq gives no value there, but at tt_3v3_27c the reference starts from leakage 11.6 us after a 1 us ramp, so iq reads 13.18 uA and supply_current is not voided there. That item is listed as open.
   * - R4
     - The transistor THD sits near the simulator's numerical floor, so the model agreement row cannot be judged.
     - serious
     - The thd bench runs with maxstep 0.2 us, reltol 1e-5 and vntol 1e-8, and measures the THD of a linear RC node driven by the same source as its floor. It gives no value unless the floor is below -75 dBc. The model bench runs the thd bench's own deck and gives no thd_error_db unless that floor lies 20 dB under the transistors' THD.
     - pytest of the floor check with a -90 dBc harmonic and spurs at -95 and -110 dBc, and of the 20 dB rule at and just past its edge. The floor reads below -200 dBc at the three corners in signoff run. make thd_fine ran the bench with maxstep 0.02 us and reltol 1e-6 at the three corners, and THD moved by less than 0.001 dB at each.
   * - R5
     - A phase margin printed in the wrong frame reads 253 deg, and a function error taken as the largest signed value hides a -45 mV step.
     - serious
     - The margin is 180 deg plus the phase of A = -v(out)/v(inn), unwrapped from 10 mHz, at exactly one 0 dB crossing, and lies between 0 and 180 deg. error_mv is the largest magnitude.
     - pytest on two-pole responses with 30 and 70 deg of margin, on a two-pole ngspice circuit, on two crossings and on a negative margin, and settled errors of opposite sign in both orders. phase_margin is 71.8 deg at worst in signoff run. The margin check also refuses a loop gain whose phase at the lowest frequency lies outside 90 deg (see doc/design_notes.rst on the negative DC loop gain at 3.6 V).
   * - R6
     - The beta-multiplier resistor was sized without body effect, so the reference current came out 28 % low.
     - minor
     - The NMOS bulks are on the substrate, the pair units are 40 um2, and the resistor (about 123 kOhm of rppd) was set from a typical run for 0.5 uA.
     - iref_ua from the startup bench is 0.503 uA at tt, 0.360 uA at ss and 0.727 uA at ff in signoff run, each within its window. Slew at ss_3v0_m40c is 0.133 V/us.
   * - R7
     - The fold sinks' share of the offset did not fit the fold-node headroom.
     - minor
     - The sinks are 368 um2 each (52.6/7 um) without degeneration, and the weak-inversion top mirror is 144 um2 a side with 20 mV of rppd degeneration.
     - offset_sigma is 1.39 mV over 30 samples in signoff run, and make mismatch gave 1.54 mV over 100 samples on the schematic. The model gives 1.51 mV at tt_3v3_27c from the kit's Pelgrom coefficients, with shares of 0.92 mV from the input pair, 1.09 mV from the fold sinks and 0.50 mV from the top mirror (make model_records).
   * - R8
     - The top mirror and its cascode must fit within Vsg of the PMOS output device, which falls to about 0.5 V at ff_3v6_125c.
     - minor
     - The mirror and its cascodes run in weak inversion with 20 mV of degeneration, and the cascode line tracks the temperature (see F2).
     - The drive bench prints vdd - v(a), and the headroom bench the vds - vdsat of every signal-path device. At rest the cascode xmp6 keeps 52 mV at ff_3v6_125c, and the open-loop gain there is 132.0 dB in signoff run. While driving 100 uA at 125 C, xmp6 (sinking) and xmn6 (sourcing) miss the 50 mV target, as doc/design_notes.rst lists.
   * - C1
     - With en low the floating pair's gate lines are held only by their own diodes, so microamps flow from vdd through a, the pair and b, while disabled_ua gates nothing.
     - serious
     - wd_fc clamps iabp to vdd and iabn to vss when disabled, and the function bench gives no error_mv unless disabled_ua, averaged from 45 to 55 us after en falls, is below 0.1 uA.
     - pytest of the disabled-current gate, and the configuration's own row disabled_current at every corner. disabled_ua is 4.7 nA at tt, 3.1 nA at ss and 13.2 nA at ff in signoff run, higher than the 0.58, 0.53 and 7.0 nA before the start-up pull-up was redrawn, because that pull-up recharges its bottom node for some 100 us after en falls (see F3). The circuit without the clamps was not measured, because its function run at ss_3v0_m40c aborted on a time step error at the enable edge.
   * - C2
     - The model's THD error has no defined sign and its row has only an upper limit, so a model 18 dB optimistic passes.
     - serious
     - thd_error_db is the absolute difference between the model's and the transistors' THD in dB.
     - pytest with the model 4 dB above and 4 dB below the transistors, each giving 4 dB, and a non-finite figure failing. model_agreement in signoff run at every corner.
   * - F1
     - The replica PMOS xmabpr in the mirror's branch never conducted (29 pA), because its source la lies a cascode's Vsd below the mirror gate. xmabnr carried the whole branch, lb sat 42 to 69 mV below b, and the left NMOS cascode xmn5 was 33 mV under vdsat at ff_3v6_125c. The fold sinks ran in strong inversion (vdsat 0.24 V at ff).
     - serious
     - The replica is one NMOS, xmabnr, which carries the whole branch at xmabn's Vgs, its width set from the operating point. The fold sinks are 52.6/7 um (W/L 7.5, 368 um2) with vdsat 0.13 V at tt, and their fold nodes are set by the new vcn line (see F2).
     - make crossings: lb - b is -1.1 to +4.4 mV at every crossing (it was -3.9 to -5.7 mV before the replica was resized with the floating NMOS), and every fold sink and NMOS cascode keeps 49 mV or more of vds - vdsat at rest (headroom bench, schematic).
   * - F2
     - The top mirror xmp3, xmp4 (4/4 um) ran in strong inversion, so the cascode xmp6 left saturation at 125 C in every process (gain 86 dB and THD -59.3 dBc at ff_3v6_125c).
     - serious
     - The mirror is 48/3 um and the cascodes 24/1 um, in weak inversion, with 20 mV of degeneration. vcp and vcn come from replicas of their cascodes, lifted off the rail by 0.25 uA in about 0.8 MOhm of rppd, which is proportional to absolute temperature like the vdsat it covers.
     - Gain 132.0 dB and THD -77.8 dBc at ff_3v6_125c in signoff run. make crossings: gain 128.1 dB at tt and 128.9 dB at ss moved to 125 C, 124.2 dB at ff and 3.0 V. The misses of the 50 mV target while driving at 125 C are listed in doc/design_notes.rst.
   * - F3
     - The startup bench gated xmst, which is off by construction once the reference runs, and the sense chain drew 0.103 and 0.117 uA at 3.6 V and -40 C (ss and ff).
     - serious
     - The bench gates the sense branch's own current (xmsn, isense_ua). The pull-up is one 0.4/910 um PMOS with its gate at vss above an NMOS pass switch on pdb.
     - startup in signoff run at every corner with the new gate (isense 0.038 to 0.041 uA). make crossings: 0.066 uA at ff, 3.6 V, -40 C and 0.058 uA at ss, 3.6 V, -40 C. open_startup is still caught by spec:startup at ss_3v0_m40c. With the reference drawn, its devices have no names in the extracted netlist, so the bench gates what the reference draws beyond three times ib, which holds the sense branch: 0.041 to 0.061 uA at the three corners in signoff run at 6427b57, at most 0.060 uA at the crossings (make crossings at e59a5e2), and open_startup is caught as before with the drawing following the patch.
   * - F4
     - ``make function`` failed on a fresh clone, because only .ci/run made the Python environment.
     - serious
     - The Makefile makes build/venv on first use and puts it first on PATH for the post scripts. .ci/run calls ``make test`` alone.
     - ``make function`` and ``make test`` in a fresh clone from a plain shell, before landing.
   * - F5
     - The phase margin is 47 deg at 100 pF and under 20 deg at 1 nF, and no largest load was stated.
     - minor
     - The datasheet states the largest load for 50 and 45 deg.
     - ``make large_loads`` (loop at 30 to 200 pF at the three corners with 10 mismatch samples), recorded in doc/design_notes.rst: 50 deg holds to 60 pF and 45 deg to 80 pF at every corner and in every sample at 7328c0d, and to 50 and 70 pF at 769de81.
   * - F6
     - A plain operating point of the disabled circuit did not converge, because fl, fr, tail, dm3, dm4 and lb floated.
     - minor
     - Every such node has a clamp to its off rail on pd or pdb, and so do abp1 and abn1 between the stacked diodes.
     - A plain .op of the disabled amplifier in a scratch deck converged at the three corners (at ss_3v0_m40c through gmin stepping). No bench keeps it.
   * - F7
     - A second enable stopped ngspice with "timestep too small" at tt_3v3_27c and ss_3v0_m40c. The channel charge of the old sense chain pulled its floating inner node to -13.7 V on the enable edge.
     - serious
     - The sense pull-up stays charged to vdd while disabled, and the core's floating nodes are clamped (see F3 and F6).
     - The project's own row reenable (benches/reenable.sp, en low for 100 us, then high): 4.2, 7.2 and 2.4 us at the three corners in signoff run, against the 100 us start-up limit.
   * - G1
     - Thirteen devices broke the kit's PCell limits of 10 um a finger and 10 um of gate, which neither the PCells, DRC nor LVS check: the fold sinks, the top mirror and its cascodes, three NMOS copies of ib, the reference pair and its sense copy, and the 0.4/910 um start-up pull-up.
     - serious
     - More fingers at the same total width. The start-up pull-up is a 0.3/10 um PMOS on the mirror gate, and su is held high while disabled so that every enable kicks the reference (doc/design_notes.rst, Start-up pull-up within the limits).
     - tests/test_pcell_limits.py reads every MOS of ip/ and fails a finger or a gate over 10 um, with known answers both ways and an unparsed line failing. The startup bench gates the sense current under 0.1 uA: 0.043 to 0.064 uA at the three corners in signoff run, and at most 0.064 uA at 3.6 V and -40 C at ss and ff (signoff sim). Every row of both configurations is met in signoff run.
   * - G2
     - The output stage drove 10.6 mA into a short to vss and 15.3 mA into a short to vdd, while its path was drawn for about 1.6 mA (0.4 mA, counting the single Via3 at each lane-trunk crossing).
     - serious
     - A current limit on each output device (a sense copy against two units of ib, the excess mirrored onto the gate), and an output path of 2 um lanes and trunks, 16 Via3 at each crossing and a Via1 column and two Via2 on every strip of the output units.
     - Own rows short_source_current and short_sink_current (benches/short.sp, a 1 Ohm short from a supply ramp): 0.63 to 1.28 mA and 0.67 to 1.22 mA over the corners in signoff run, against the 2.90 mA that layout/rules.py finds the drawn path carries (``make rules``, limited by the output units' Metal1 strips), which is the rows' limit. pytest of the path measure on small layouts, each link limiting in turn.
   * - G3
     - The open-loop dc gain turned negative between 3.7 and 3.8 V at tt and ff and at 3.96 V at every process, from impact ionization in the floating NMOS with 2.6 V across it.
     - moderate
     - A cascode inside the floating branch, with its gate one PMOS diode above the NMOS stack, leaves the floating NMOS about 0.8 V.
     - Own row gain_supply_edge (loop at 3.96 V, -40 and 125 C, 10 pF, every corner): 125.4 dB at worst in signoff run. doc/design_notes.rst, Cascode in the floating branch, gives the loop at 3.6, 3.8 and 3.96 V before and after. With the reference drawn the row first read 58.7 dB at ss_3v0_m40c from an operating point that had not converged. The loop bench now breaks the loop with a series source and refuses an unsettled operating point (doc/design_notes.rst, Loop operating point with the reference drawn), and the row reads 125.4 dB at worst in signoff run at 6427b57.
   * - G4
     - On a 1 us supply ramp out overshot its input by 276 to 596 mV for 2 to 4 us, and startup.sp left out unloaded.
     - moderate
     - startup.sp carries the divider and 10 pF of function.sp. A start-up hold on a MIM capacitor keeps both output devices off until the bias current runs.
     - Own row startup_overshoot (largest out - inp over the run, both ramps, every corner): 0 mV after a 1 us ramp and 1.2 mV at worst after a 1 ms ramp in signoff run. pytest of the measure with known overshoots before, during and after the ramp. With the reference drawn the bench joins the two blocks itself with ammeters between them, and the row reads 0 mV after a 1 us ramp and 1.6 mV at worst after a 1 ms ramp in signoff run at 6427b57.
   * - G5
     - The drawn core was not the simulated netlist: merged pairs, a replica not built of the floating NMOS's unit, long rppd drops as one device, no dummies at the class-AB loop groups, and fl and fr with unequal wire loads.
     - moderate
     - Every drawn unit is its own netlist instance, layout/wd_core.py reads the netlists and refuses a device without a place, the replica is four units of the floating NMOS, and every loop group has a dummy at each end. The fold nodes' trunks stand together.
     - The extracted fl and fr read 54.3 and 56.5 fF (3.9 % apart, ``signoff extract`` at 769de81). offset_sigma reads 1.19 mV over 30 samples and the worst supply current of 10 samples 13.71 uA in signoff run. pytest of the drawing's netlist reader and arrangement check.
   * - G6
     - The documents disagreed in ten places, some figures named no run, and an integrator missed the short-circuit and continuous current, en levels, disable time, leakage, smallest load, cell size, pins and a word on ESD.
     - minor
     - The README's results table and the datasheet's tables are generated from the same runs, and the datasheet gains the integration figures, the pin table and an ESD statement.
     - pytest of the generators (whisper_drive/results.py, whisper_drive/datasheet.py). Own rows en_off_level, en_on_level, disabled_leakage and disable_time (benches/pins.sp, function bench).
   * - G7
     - core_loop fed ib at 0.49 to 0.51 uA at every corner, while the reference gives 0.36 and 0.73 uA at ss and ff.
     - minor
     - core_loop feeds ib by the reference's law on a copy of its rppd, 0.50, 0.35 and 0.72 uA at the three corners. The reference's schematic could not be used, because the analog configuration then requires its layout.
     - core_phase_margin in signoff run of signoff/wd_core.toml: 70.1 deg at worst.
   * - G8
     - The pending row core_probe_names was only partly true.
     - minor
     - Removed. Device probes need --schematic by the tool's design, and the extracted name of a block's inner net reaches it, so nothing stays open there.
     - signoff/pending read at this review.
   * - B1
     - Asleep, the cascode bias drops on xrcb and xrpb fall to about 2 UT, so the fold sinks and the top mirror leave saturation and cascode mismatch adds about 1.7 mV of offset sigma.
     - serious
     - Planned: the drop resistors switch to four times their length asleep.
     - Not built yet. The sleep range stands in signoff/pending (sleep_range), and its offset row asleep and the vds - vdsat of the four devices asleep will cover it.
   * - B2
     - A trim step copied from ib follows absolute temperature while the offset that it cancels is nearly constant, so the range falls to 6.0 mV at -40 C and a code found at 27 C leaves a third of the offset at 125 C.
     - serious
     - The trim unit is the sum of a gate voltage across rhigh and a PTAT copy of ib, which follows gm1 within about 6 % from -40 to 125 C (Design notes, Offset trim), and the step is specified at every corner.
     - trim_step and trim_range at the three corners, trim_residual and trim_residual_temperature over 10 samples at tt_3v3_27c (signoff run at b242a8e), and the model bench's step at -40, 27 and 125 C beside the transistors'.
   * - B3
     - Asleep, the loop gain at 1 kHz falls by 10 to 12 dB and the 25 uA peak grows to 21 times the output quiescent current, so THD at 1 kHz lands near -48 to -55 dBc.
     - serious
     - Planned: the THD row asleep is taken at 250 Hz, a quarter of the awake frequency, and the awake rows are unchanged.
     - Not built yet, with the sleep range (sleep_range in signoff/pending).
   * - B4
     - Devices of the signed-off core beyond the start-up pull-up broke the kit's PCell limits.
     - moderate
     - G1's fix, before anything more was drawn.
     - tests/test_pcell_limits.py reads every MOS of ip/, the drawn reference's units included. Both drawn blocks and the whole IP are DRC and LVS clean in signoff run of signoff/wd_bias.toml and signoff/whisper_drive_top.toml at 6427b57.
   * - B5
     - If the reference were scaled asleep, xmsn would sink 0.097 uA at -40 C, under the 0.1 uA that the pull-up may source, so the start-up would keep injecting.
     - serious if the reference is scaled
     - Planned: the reference keeps its awake current, and only its output mirror is switched.
     - Not built yet, with the sleep range (sleep_range in signoff/pending), whose start-up row with slp high will cover it.
   * - H1
     - Asleep, gm1 falls to 0.32 of its awake value while the pair's current falls to 0.25, so a trim unit scaled with ib gives 0.77 of the awake step, and the awake code leaves up to 0.86 mV asleep.
     - serious
     - Planned: the trim unit follows gm1 across the mode change, through a slp-switched mirror of its own or a correction that does not depend on gm1.
     - Not built yet. The trim is built with a unit that does not yet switch with slp, and the sleep range stands in signoff/pending (sleep_range), whose trim rows asleep with the awake code will cover it.
