Design notes
============

Each design failure met while building the amplifier is kept here with its cause and fix. No limit of the specification has been missed, so no attempt at a missed limit is recorded yet.

Reference current off target
----------------------------

The first beta-multiplier pair used 5/5 um units. At 0.5 uA a branch these run in moderate inversion, so the resistor saw about 71 mV instead of the weak-inversion UT ln 8 of 54 mV and the current missed its target. The pair became 20/2 um units (W/L of 10, 40 um2 a unit), which stay in weak inversion, and the rppd resistor was set from a typical run at about 123 kOhm for 0.503 uA.

Start-up kick
-------------

A 1/1 um injection device pulled 13 uA out of the PMOS mirror gate on a 1 us supply ramp, far past the reference's own current. The injection device became 0.5/4 um. It now kicks the reference to its operating point without the overshoot, and draws at most 4.4 pA (at ff_3v6_125c) once the reference runs.

Drive bench measures at the sweep ends
--------------------------------------

The drive bench first took the output at -100 and +100 uA with ``meas dc ... at=``, which finds nothing at the end points of the sweep, and ngspice voided the run. The bench now indexes the swept vector at points 0, 20 and 40 of the 5 uA sweep.

An unsettled start-up gave no figure
------------------------------------

The start-up measure first gave no value when the output was still outside the 20 mV band at the end of the run. With the start-up injection opened, the row then had no value at ss_3v0_m40c, which signoff counts as an error and not as a caught fault. An unsettled output now gets the run's length past the ramp as its settle time, a lower bound that the measure only gives for runs of at least 200 us past the ramp, so it always fails the 100 us limit. The current gates still apply to every settled run.

Time step failures on the supply ramp
-------------------------------------

Once the reference got its estimated wire loads and every bench fed its supply through 1 Ohm, ngspice stopped with "timestep too small" at node vdd in two runs: mismatch sample 2 of iq, with vdd at 0.79 V on its ramp, and function at ff_3v6_125c at the enable edge. On the iq run, neither maxord=2, rshunt, a larger gmin nor trapezoidal integration helped, and a 100 pF decoupling capacitor at vdd moved the failure to sample 9. A tighter charge tolerance (chgtol=1e-16, against the default 1e-14) in the configuration's simulator options cleared every run, including 300 mismatch samples of iq. The device that stalls the step was not isolated.

Top of the output branch at 125 C
---------------------------------

Node a is the gate of the PMOS output device, so the top mirror (xmp3, xmp4), its degeneration and its cascodes (xmp5, xmp6) must fit under the output device's Vsg. That Vsg is 0.49 V at rest at ff_3v6_125c and 0.40 V while sinking 100 uA. The first mirror was 4/4 um in strong inversion (vdsat 0.23 to 0.32 V) with 80 kOhm of degeneration, so the cascode xmp6 sat 0.17 V below its vdsat at ff_3v6_125c and left saturation at 125 C in every process. The open-loop gain fell to 86 dB and THD to -59.3 dBc at that corner.

The mirror is now 48/3 um and the cascodes 24/1 um, both in weak inversion, and the degeneration is 15 kOhm (20 mV). The gain at ff_3v6_125c is back to 122.6 dB and THD to -77.9 dBc.

Cascode bias lines that did not track temperature
-------------------------------------------------

With the mirror in weak inversion, the old cascode bias lines put xmp5 into triode at ff_3v6_125c. vcp and vcn came from long narrow diodes (1/20 um) in strong inversion, whose overdrive grows faster than the absolute temperature, so the mirror's Vds rose from 0.15 V at ss_3v0_m40c to 0.50 V at ff_3v6_125c while the room under node a fell. Each line now comes from a replica of its cascodes at their current density, lifted off its rail by 0.25 uA in about 0.8 MOhm of rppd. That drop is ib times a ratio of rppd, so it is proportional to absolute temperature, like the weak-inversion vdsat that it covers, and does not move with the resistor corner.

Fold sinks in weak inversion raised the offset
----------------------------------------------

The first step toward smaller fold-sink vdsat kept their 180 um2 and raised W/L to 7.5, which doubled their gm over the pair's. The offset sigma over 30 samples rose from 1.14 to 2.04 mV, over the 2 mV stretch row. Every NMOS copy of ib now has L of 7 um, so the fold sinks are 52.6/7 um (368 um2), and the mirror grew from 64 to 144 um2. The sigma is now 1.54 mV over 100 samples.

Headroom left at 125 C while driving
------------------------------------

The design target is 50 mV of vds - vdsat for every signal-path device at the corners and crossings. The headroom bench (benches/headroom.sp, schematic) finds these misses at 769de81 (``make crossings`` and the headroom bench of records/records.toml at tt_3v3_27c and ff_3v6_125c), all at 125 C or with the passives against the transistors. With the output at full drive, the output device's Vsg has fallen toward its minimum current, and the cascode under it has no more room.

.. list-table::
   :header-rows: 1

   * - Device
     - Case
     - vds - vdsat (mV)
   * - xmn6, NMOS cascode under node b
     - ff_3v6_125c, sourcing 100 uA
     - -77
   * - xmn6
     - ff, 3.0 V, 125 C, sourcing 100 uA
     - -74
   * - xmn6
     - ff, 3.6 V, 125 C, wcs passives, sourcing 100 uA
     - -72
   * - xmn6
     - tt, 3.3 V, 125 C, sourcing 100 uA
     - -33
   * - xmn6
     - ss, 3.0 V, 125 C, sourcing 100 uA
     - 10
   * - xmp6, PMOS cascode under node a
     - ff_3v6_125c, sinking 100 uA
     - -42
   * - xmp6
     - ff_3v6_125c, at rest
     - 43
   * - xmp6
     - ff, 3.0 V, 125 C, sinking 100 uA
     - -38
   * - xmp6
     - ff, 3.0 V, 125 C, at rest
     - 47
   * - xmp6
     - ff, 3.6 V, 125 C, wcs passives, sinking 100 uA
     - -46
   * - xmp6
     - ff, 3.6 V, 125 C, wcs passives, at rest
     - 34
   * - xmp6
     - tt, 3.3 V, 125 C, sinking 100 uA
     - 7
   * - xmn3a/b, xmn4a/b, fold sinks
     - ss, 3.0 V, -40 C, bcs passives, at rest and driving
     - 48 to 49

The xmn6 misses grew when the floating NMOS was lengthened (see Negative DC loop gain at 3.6 V), because b falls to about 0.33 V while sourcing at 125 C. xmp6 lost about 8 mV at rest at ff_3v6_125c when the top mirror and its cascodes were split into fingers of 10 um or less, and now keeps 43 mV there. The rows that these cases move are source_shift and sink_shift at ff_3v6_125c, which read 0.130 and 0.040 mV against 20 mV in signoff run at 769de81 (0.169 mV at worst over 10 mismatch samples), and the gain there, 124.1 dB. Every other device keeps 50 mV or more at rest at the three corners.

Start-up sense current at cold, high supply
-------------------------------------------

The start-up sense pull-up was four 0.4/130 um PMOS in series, each with its gate on pd and so a full vdd of gate drive. It drew 0.103 uA at ss, 3.6 V, -40 C and 0.117 uA at ff, 3.6 V, -40 C, over the 0.1 uA that the start-up may draw once the reference runs. The startup bench could not see it, because it gated the injection device xmst, which is off by construction once the reference runs. The bench now gates the sense branch's own current (xmsn), and the pull-up is one 0.4/910 um device, which draws 0.058 and 0.066 uA at those crossings.

Second enable stopped the simulator
-----------------------------------

With en low for 100 us and then high again, ngspice stopped with "timestep too small" at the second rising edge at tt_3v3_27c and ss_3v0_m40c. When pd fell, the channel charge of the 130 um pull-up devices pulled the inner node sp1, which had floated at 3.74 V while disabled, to -13.7 V. The pull-up's gate is now at vss, so it stays charged to vdd while disabled, and an NMOS pass switch on pdb sits below it. The core's floating nodes (fl, fr, tail, lb, dm3, dm4, and abp1 and abn1 between the stacked diodes) now have clamps to their off rails. The second enable then settled in 2.3 to 7.1 us at the three corners in the signoff run of that design (95b9599), and a plain operating point of the disabled circuit converged at every corner.

A chain of long PMOS devices in the kit's model
-----------------------------------------------

With their gates at vss, the inner nodes of a chain of four 0.4/130 um PMOS devices fell to -9.7 V while vdd passed 0.7 to 0.86 V on a 10 us supply ramp at ss_3v0_m40c, and the run stopped. Those nodes touch only p+ to NWell junctions, so nothing holds them above vss. In an isolated deck the chain did this from L of 30 um up, but not at 10 um, and the non-quasi-static mode did not help. A single long device, whose bottom node sits on an NMOS junction, dips only to about -0.5 V on the same ramp, so the sense pull-up is one device. The earlier time step failure on the supply ramp in mismatch sample 2 of iq may have had the same cause. That was not tested.

Short rppd segments in the drawn core
-------------------------------------

The first drawing cut the long rppd resistors (the cascode bias drops of 1500 and 1650 um, the degeneration and the nulling resistors) into straight 40 um segments in series. On the extracted core, 3 of 30 offset mismatch samples stopped on a false operating point, with offsets up to 25.7 mV and a sigma of 6.25 mV against 1.63 mV on the schematic. Each inner node of a chain adds an unknown that only two resistors hold. Segments of up to 150 um cleared it in the first drawing, with a sigma over 30 samples of 1.43 mV. The compact drawing below uses 110 um segments. A bent rppd PCell would have no inner nodes, but Magic extracts it about 3 % longer than its l (1543.5 against 1500 um), and LVS refuses it.

Compact core drawing and the loop sweep
---------------------------------------

The first drawing placed every row under the last and the rppd chains in a row of their own, 138 x 370 um (51,055 um2). The compact drawing stands the rows side by side in four tiers and folds the rppd chains into horizontal 110 um segments under the MIM pair, 119 x 148 um (17,643 um2), which became 19,022 um2 when the floating NMOS was lengthened (see Negative DC loop gain at 3.6 V). It is DRC and LVS clean, but in the amplifier's run phase_margin_mismatch got no value in 4 of its 90 samples, because from a few kHz up the loop gain of those samples jumped by tens of dB from point to point and crossed 0 dB 11 to 43 times.

Magic extracts the body of every rppd segment as a node of its own, tied to ground through 1e15 Ohm. At the sweep's first point of 10 mHz, such a node's admittance is about 1e-15 S, below ngspice's default absolute pivot threshold (pivtol, 1e-13), and the pivot order chosen there is reused up the sweep. Eleven drawing variants (segments of 110 and 150 um, chain gaps of 3 to 8 um, bent chains, the drawing turned 90 degrees) each failed 1 to 8 of 60 samples at tt_3v3_27c, while the first drawing failed none of 240, for reasons not found. So the fault lies in the solver's pivot order, not in the drawing. The two loop decks (loop and core_loop) now set pivtol=1e-20, and the loop bench at 20 pF with 30 samples at each corner then gave 90 values of 90 on the compact drawing (70.1 deg at worst), with the nominal margins unchanged. The option stays in those decks, because in the configuration's options for every bench it stopped the startup run at ss_3v0_m40c with a 1 ms ramp on "timestep too small" at node vdd.

Negative DC loop gain at 3.6 V
------------------------------

Plotting the loop bench's response showed that at ff_3v6_125c the loop gain at 10 mHz had a phase of -176 deg, rising to -92 deg by 10 Hz, at 121 dB of magnitude. The open-loop amplifier had a right-half-plane pole near 0.3 Hz. The closed loop was stable, because the loop gain is large, and the margin at the unity-gain frequency was unchanged, so the transient benches settled. The gain row passed, because the loop measurement took only the magnitude.

The cause was impact ionization in the floating NMOS xmabn, whose bulk is on vss. With 2.6 V across it at 3.6 V, it lost 1.5e-3 of its current (1.37 nA) to the substrate. When b rises, xmabn's Vgs falls and its substrate current falls with it, so less current is drawn from a. The pair of nodes a and b then sees a negative conductance that outweighed the output conductance of the cascodes. In an admittance deck kept outside the project, the net conductance at b was -5.8 nS, and +2.8 nS with impact ionization turned off (swimpact=0) in xmabn alone, which also brought the phase at 10 mHz back to -1.4 deg. Turning it off in xmabnr or in the floating PMOS changed nothing. The effect appeared at 3.6 V at every process and temperature except slow at -40 C, and at no corner at 3.0 or 3.3 V.

xmabn became 0.7/5 um (W/L 0.14), which holds it in strong inversion (vdsat 0.37 V at ff_3v6_125c) and cuts both the share of its current lost to the substrate (to 5.7e-4) and the gm that multiplies it. D4 became 0.7/5.5 um, which brings the output quiescent current back to 4.83 uA at tt_3v3_27c (4.87 uA before), and the replica xmabnr 1.5/5 um, which holds lb within 2 mV of b. In the same admittance deck the net conductance at b is now +1.5 to +3.2 nS at 3.6 V, and in signoff run the phase at 10 mHz is -4.4, -5.1 and -3.8 deg at tt_3v3_27c, ss_3v0_m40c and ff_3v6_125c. The margin is small: at the fast corner the sign turns again near 3.7 V, and at the worst 3.6 V point (fast, 85 C) the substrate current could grow 1.6 times before it does. A cascode on xmabn would take away the voltage that drives the effect, at the cost of a device and its headroom. The change costs 7.8 % of the core's area (19,022 um2), and while sourcing 100 uA at ff_3v6_125c the NMOS cascode xmn6 now sits 81 mV under its vdsat (7 mV over before), because b falls to 0.33 V. The source shift there grew from 0.05 to 0.13 mV, against 20 mV.

The loop measurement now gives no value unless the loop gain's phase at the lowest frequency lies within 90 deg of zero.

Operating point warnings in the model bench
-------------------------------------------

The model bench first took any "singular matrix" line in an ngspice log as a failed run, and so gave no figures at ss_3v0_m40c. There, the DC sweeps with tight tolerances reach their operating point through gmin and source stepping, which warn of a singular matrix at the Miller capacitors' inner nodes on the way, and then converge. The bench now fails a run on an error, an interrupted or aborted analysis, a time step failure, or an output file that is missing or garbled, and no longer on the warning.

Slew in the first model
-----------------------

The model's first slew limit was the tail current over the two Miller capacitors, 0.259, 0.168 and 0.416 V/us at tt_3v3_27c, ss_3v0_m40c and ff_3v6_125c, some 25 % above the 0.206, 0.135 and 0.326 V/us of the slew bench. A transient of the slew bench on the schematic, with the tail, fold and cascode currents printed, showed the tail's 2.07 uA flowing out of the a and b nodes as expected, but the gates ramping down at about a quarter of the output's rate. Under the 20 kOhm load the output stage must carry more current as the output rises, so its gates move against the output by the gate slope g (-0.28 at tt_3v3_27c), and each Miller capacitor swings 1 - g times the output. The model now divides by 1 - g, the same factor that its distortion uses, and read 0.202, 0.129 and 0.329 V/us (2 % low, 5 % low and 1 % high) in the model bench of the commit that made the fix (7165be5).

Input range of the first model
------------------------------

The model bench first gave the input and output range as the input levels at which the unloaded buffer stays within 1 mV of its input. That reached 2.42 V at ss_3v0_m40c, where the input pair's source would lie above the 3.0 V supply and the tail is starved, because 135 dB of gain hides a starved pair in a DC error. The range is now the span around 1.2 V where the buffer's incremental gain stays within 1e-4 of one, which is what 80 dB of loop gain gives and which also counts the common-mode error. It ended at 2.24 V at ss_3v0_m40c in the model bench of the commit that made the change (09b4753).

Devices over the kit's PCell limits
-----------------------------------

The kit's nmosHV and pmosHV PCells take a finger of at most 10 um and a gate of at most 10 um (maxW and maxL in their technology table), yet neither the PCells, the DRC deck nor LVS refuse a larger one. Thirteen devices broke the limits: the fold sinks xmn3 and xmn4 (13.15 um a finger), the top mirror and its cascodes xmp3 to xmp6 (12 um), the NMOS copies of ib xmnb, xmnbp and xmnab (11.2 um), the reference pair xmn1 and xmn8 and the sense device xmsn (20 um), and the start-up pull-up xmsp (0.4/910 um). Every device now keeps its total width in more fingers, and tests/test_pcell_limits.py reads every MOS of ip/ and fails a finger or a gate over 10 um. The finger widths moved the NMOS copies of ib slightly closer to their drawn ratios, so the fold current rose by about 2 % and the output quiescent current at tt_3v3_27c fell from 4.83 to 4.64 uA on the schematic (signoff sim of the headroom bench, --schematic, at 5c1d079).

Start-up pull-up within the limits
----------------------------------

The sense pull-up must draw under 0.1 uA once the reference runs, which with its gate at vss took 910 um of gate, and a chain of shorter devices had let its inner nodes fall volts below vss (see A chain of long PMOS devices in the kit's model). The pull-up is now a 0.3/10 um PMOS on the mirror gate pg, 0.075 of xmp2. Once the reference runs, it carries that fraction of the reference current, 0.043 to 0.064 uA at the three corners and at 3.6 V and -40 C at ss and ff (signoff sim of startup, --at vdd=3.6 --at temp=-40). While the reference is off, pg sits near vdd less a threshold, and the pull-up's current below threshold lifts su until the injection device kicks the mirror. The reference starts on both ramps at every corner. The output settled 8.3 us after a 1 us ramp at worst (ss_3v0_m40c) before the start-up hold of Power-up overshoot was added, and settles 12.4, 20.0 and 8.2 us after it at the three corners with the hold (signoff run at 769de81).

Second enable with the pull-up on pg
------------------------------------

With that pull-up, a second enable never started the reference at tt_3v3_27c or ss_3v0_m40c (reenable ended with the output 1200 mV off its input), while ff_3v6_125c settled after 80 us. The disable clamp holds pg at vdd, so after en rose the pull-up had no gate drive at all, and su stayed at vss. su is now held at vdd while disabled, by a PMOS clamp on pdb in place of the NMOS clamp on pd, and an NMOS switch on pdb above the injection device keeps the injection open while disabled, so that the held-high su draws no current from the clamped pg. Every enable then kicks the reference as a supply ramp does, and reenable settled in 5.2, 8.2 and 3.3 us at the three corners (signoff sim of reenable) before the start-up hold was added, and settles in 9.9, 14.1 and 5.5 us with it (signoff run at 769de81).

Cascode in the floating branch
------------------------------

The floating NMOS xmabn had a - b across it, 2.6 V at 3.6 V and 3 V at 3.96 V, and its impact ionization current turned the open-loop dc gain negative between 3.7 and 3.8 V at tt and ff (see Negative DC loop gain at 3.6 V). Two 1/1 um NMOS units (xmabc1, xmabc2) now sit between a and xmabn's drain. Their gate is the top of the NMOS stack, iabn, which a PMOS diode xd5 (4/2 um, in a well on its own source) lifts above xmabn's gate line abn2, so xmabn keeps about 0.8 to 0.9 V across it over the whole output swing and the cascode takes the rest (2.1 to 2.2 V at rest at 3.96 V and 125 C). A PMOS was used for xd5 because it has no body effect, which leaves the stack source xmpab 0.19 V above its vdsat at 3.0 V, slow and cold. The replica in the mirror's branch is now four units of xmabn under four cascode units. The loop bench at 10 pF before (drawn core) and after (schematic), where a negative gain means that the measure refused a phase at 10 mHz beyond 90 deg:

.. list-table::
   :header-rows: 1

   * - Case
     - Before: gain (dB), phase at 10 mHz (deg)
     - After: gain (dB), phase at 10 mHz (deg)
   * - tt, 3.6 V, 27 C
     - 137.1, -9.9
     - 131.7, -4.3
   * - tt, 3.8 V, 27 C
     - -138.9, -163.4
     - 132.0, -4.5
   * - tt, 3.96 V, -40 C
     - -129.4, -173.6
     - 132.2, -4.5
   * - tt, 3.96 V, 125 C
     - -121.8, -175.7
     - 128.8, -2.6
   * - ss, 3.6 V, -40 C
     - 134.0, -7.6
     - 132.1, -5.7
   * - ss, 3.8 V, -40 C
     - 142.3, -23.8
     - 132.4, -5.9
   * - ss, 3.96 V, -40 C
     - -135.8, -166.3
     - 132.6, -6.1
   * - ss, 3.96 V, 125 C
     - -124.8, -173.9
     - 130.4, -4.5
   * - ff, 3.6 V, 125 C
     - 132.0, -3.8
     - 124.7, -0.4
   * - ff, 3.8 V, 125 C
     - -131.2, -172.8
     - 125.2, -0.6
   * - ff, 3.96 V, -40 C
     - -124.7, -176.3
     - 131.7, -3.2
   * - ff, 3.96 V, 125 C
     - -119.7, -176.7
     - 126.1, -0.9

The phase margin at 10 pF moved by less than 1 deg in every case. At ff and 125 C the gain now turns negative between 4.3 and 4.4 V. The gain at ff_3v6_125c fell from 132.0 dB (signoff run at 7328c0d) to 124.1 dB (at 769de81), because the old figure was helped by the negative conductance that it now lacks. With the 20 kOhm load of the thd bench the loop gain at 10 mHz falls likewise, and the model's finite-gain error at 1.2 V at ff_3v6_125c rose from 33.8 uV (model bench at 7328c0d) to 88.1 uV (at 769de81). The own row gain_supply_edge holds the gain at 3.96 V and both ends of the temperature range to at least 80 dB at every corner.

With the replica built of xmabn's unit, lb sits at b only where xmabn carries exactly half the branch, and that share moves with temperature. lb - b now spans -4.7 to +3.4 mV over the three corners (headroom bench, schematic), against +1.6 to +2.0 mV before. xmabp (4.9 um) and xd4 (5.7 um) were set from the typical operating point to centre it, which also put the output quiescent current back at 4.84 uA.

Loop operating point of one mismatch sample
-------------------------------------------

With the first stage split into its drawn units, mismatch sample 2 of the loop bench at tt_3v3_27c failed its Newton operating point with a singular matrix at a node of a resistor chain. ngspice then fell back on a transient operating point, which settled out at 3.3 V through the 1 GH break inductor, and the measure found no 0 dB crossing. The loop bench now also starts out at the input level (.nodeset v(out)=1.2), and the nominal figures did not move.

Bias of the core alone
----------------------

The core-alone bench fed ib from 5.62 V through 10 MOhm, so the core ran at 0.49 to 0.51 uA at every corner while the reference gives 0.36 uA at ss_3v0_m40c and 0.73 uA at ff_3v6_125c. Feeding it from the reference's schematic was tried first, but in an analog configuration signoff then requires the reference's layout and fails the row while wd_bias is not drawn. The bench now feeds ib by the reference's own law, 0.503 uA at 27 C on the typical rppd, proportional to absolute temperature and inverse to the resistance of a copy of the reference's rppd at the corner, through 100 MOhm. The core then draws 0.497, 0.352 and 0.721 uA at the three corners, the 100 MOhm taking about 1 % (core_loop in signoff run of signoff/wd_core.toml at 769de81), against 0.503, 0.360 and 0.728 uA from the reference in the startup bench.

Drawing and netlist
-------------------

LVS merges parallel devices and joins series resistors before it compares, so the drawn core matched a netlist that listed the floating NMOS, D2, D4, the fold sinks, the top mirror and the output devices as one device each where the drawing had two or ten, and each long rppd drop as one resistor where the drawing had fifteen segments. The mismatch runs then drew one sample where the chip has several devices. Every drawn unit is now its own netlist instance, and layout/wd_core.py reads every device's kind, nets and size from the block netlists through layout/netlist.py, so the drawing cannot differ from what is simulated. The script refuses a netlist device without a place, a placed name that the netlist lacks, and a resistor chain that is not in series. Both class-AB loop groups have a dummy at each end.

The fold nodes fl and fr carried different wire loads. In the extraction of signoff/wd_core.toml (``signoff extract``), summing every capacitor on each net, fl and fr read 47.7 and 57.8 fF on the earlier drawing (21 % apart). Their figures on the drawing as it stands are under Core area. The 8.65 and 0.91 fF named in finding G5 of the design review were not reproduced by that sum, which counts the coupling to every other net as well as to ground. On the drawing as it stands, 7.95 fF of fl and 9.65 fF of fr go to vss, and the rest couples to neighbouring lanes such as pd, vcn, lb and ib.

Output current into a short
---------------------------

The output stage drove 6.7 to 7.2 mA into a 1 Ohm short to vss and 7.8 to 8.4 mA into a short to vdd at the three corners (benches/short.sp in a scratch deck on the netlists of 1b59dc1), and finding G2 of the design review gives 10.6 and 15.3 mA. The PCell's Metal1 strips of the output units alone cannot carry that for the kit's lifetime, so each output device now has a current limit. A sense copy of MPout (1/640 of its W/L, gate on a) and of MNout (three series units, 1/600) is compared with two units of the bias current, and only the excess flows into a diode, which a mirror with a gain of 20 puts onto a or b. Every inner node is a diode, so a and b stay the only slow nodes of the limit loop, which does not ring. Below the limit every reference sits in triode carrying the sense current of a few nanoamperes, so the limit costs no supply current of note.

Three things went wrong on the way. The first sense ratios gave 2.8 to 3.7 mA at ff_3v6_125c, because a narrower sense device raises the limit and does not lower it. With the mirror gates pl and nm floating below the limit, the drive bench's DC sweep at ss_3v0_m40c found a false solution with a source shift of 502 mV. Half units (xmpkeep, xmnkeep) now hold those gates at their rails. The limit was then set about 20 % lower, under what the output units' Metal1 strips carry. The short bench reads 0.63 to 1.28 mA settled at the three corners, with a peak of up to 1.72 mA for about a microsecond when the start-up hold lets go (signoff run at 769de81), and at most 1.28 mA at 3.96 V (signoff sim of short on the schematic).

Power-up overshoot
------------------

On a 1 us supply ramp with the trim divider and 10 pF, out overshot its 1.2 V input by 395, 247 and 564 mV at tt, ss and ff for 2 to 4 us (startup bench with the load, on the netlists of 1b59dc1). The reference starts 1 to 2 us after such a ramp ends. Until then a and b float, and the Miller capacitors hold them near out while vdd rises, so both output devices conduct (a at vdd - 1.6 V and b at 1.5 V at the end of the ramp at tt) and out sits at their balance near 1.6 V. The current limit alone still let 116 to 417 mV through, because holding a against that coupling takes about 10 uA of clamp current.

wd_out now has a start-up hold. Node h powers up high on a 10 x 10 um MIM to vdd and holds a at vdd and b at vss through small clamps until an ib unit pulls it low. hb then rises on a vbp unit, and the hold rests with no current. While disabled, h is set high, so a second enable starts the same way. A first latch with a static pull-up powered up in its released state, because the gate capacitance pulled the wrong way, and a long pull-up never released it. The startup bench now carries the load of the function bench, and its overshoot_mv is the largest out - inp over the run.

Core area
---------

The drawn core grew from 19,022 to 30,313 um2 (167.9 x 180.6 um). The output path's 2 um lanes and trunks, the current limits and the start-up hold with its two small MIMs, the cascodes and replica units of the floating branch, and the fingers that the PCell limits added need a fifth tier. The strip beside the rppd block under the small MIMs (about 50 x 42 um) stays empty, because the tiers stack only above the block. With the fold nodes' trunks at different places, fr's lanes ran 57 um beside la, iabn, b and vcp, and the extracted loads of fl and fr read 50.8 and 66.7 fF (24 % apart). Both trunks now stand together, and fl and fr read 54.3 and 56.5 fF (3.9 % apart, ``signoff extract signoff/wd_core.toml wd_core``, every capacitor on each net summed).

The en sweep between its levels
-------------------------------

The pins bench sweeps en from 0 to vdd and back in DC. Between about 0.3 and 0.5 vdd the first inverter's output pd passes through mid-supply, the core is partly on, and at tt_3v3_27c the supply current reaches 333 uA. In that window ngspice converges at two sweep points only through its transient fallback, which signoff notes for the bench. A sweep of 0 to 0.3 vdd and one of 0.5 vdd to vdd on a copy of the run's deck converged at every point without it, and the en levels are read outside the window, where pd is within 10 % of a rail. The datasheet therefore asks for en driven rail to rail.

Two drawings at once
--------------------

``make large_loads`` and ``make mismatch`` started together both rebuilt the GDS, and one stopped in the kit's PCell library, which writes and removes a fixed file (/tmp/via_stack_code_pre.py) while it loads. The records targets are run one after the other. Once the reference was drawn, the same failure stopped the planted fault open_startup in signoff run, because its build draws the reference while the build of half_stack_current draws the core. layout/draw.py now points the library at a temp folder of its own while it loads, and four drawings of wd_bias started at once then all finished.

Fingers off the drawing grid
----------------------------

The first drawing of the split fold sinks failed DRC, because 26.3 um in three fingers put the PCell's shapes off the 5 nm grid. The script now places each device from its drawn active area, and the PCell draws 8.765 um fingers for the netlist's 8.7667 um, which LVS accepts within its tolerance.

Device comments against the operating point
-------------------------------------------

An operating point of every device at the three corners (headroom deck of the runs at 769de81, schematic) contradicted four comments. The reference pair xmn1 was said to be in weak inversion, but at ff_3v6_125c its gm/id is 18, moderate inversion. The top mirror was said to be in weak inversion at 27 C, but its gm/id is 17 there (22 slow and cold, 12 at 125 C fast), and the output device's vsg at 125 C fast is 0.48 V, not 0.49 V. The references of the two current limits were given as 1 uA, the current that they can sink, while below the limit they sit in triode and carry the few nanoamperes of the sense devices. The comments now say so.

An operating point of the reference's schematic at the three corners and at six crossings (ss and ff at 3.6 V and -40 C, ff at 3.0 V and 125 C, ss at 3.0 V and 125 C, tt at 125 C and at -40 C), once its units were split for the drawing, contradicted three more comments. The sense pull-up xmsp was said to draw under a tenth of the reference current, but it draws 0.086 to 0.116 of it at the three corners (0.086 at ff_3v6_125c, 0.116 at ss_3v0_m40c), at most 0.063 uA at ff_3v6_125c. The sense device xmsn was said to sink about ten times the pull-up. It sits in triode at 3 to 4 mV and carries just the pull-up's current, while its capacity, xmn1's current, is 8.6 to 11.6 times that current. xmn1 was said to reach moderate inversion at 125 C on the fast corner only, but tt at 125 C gives a gm/id of 17.9 too. The comments now say so (operating point of bias_ref on the schematic at the three corners at 6427b57).

Drawing the reference
---------------------

The first drawing of wd_bias stood its four 119 um rppd segments at a 1.4 um pitch, and DRC failed pSD.b and EXTB.b, because the PCells' pSD and EXTBlock rims came within 0.31 um of each other. At 1.8 um Sal.b (0.42 um) failed, so the segments stand at 1.9 um. The 0.3 um wide start-up pull-up xmsp failed M1.d, because a 0.29 um via pad on its 0.3 um strips leaves 0.086 um2 of Metal1. layout/draw.py now gives the 0.31 um pad to a strip whose area would fall short. The core's narrowest fingers are 0.35 um wide, so its drawing did not change.

The first drawing of the reference packed its lanes and placed its trunks with a copy of the core's lane and trunk search. The wiring is now written out in two tables in layout/wd_bias.py, the lanes of each channel with one track a net and the x of each trunk, which the script checks against the netlist's straps. The first version of the tables failed M3.d (0.144 um2) at three lanes that reach a single strap, until each lane was given the core's least run of 0.3 um again (lane_spans in layout/draw.py). With the tables, the planted fault open_startup no longer built, because its patch gives xmst's drain a net that no lane carried, and a fault whose build fails is no catch. The patch now gives that net a lane too, as a designer renaming it in both places would.

pytest of the drawing scripts put layout/ first on the module path, so layout/whisper_drive.py hid the whisper_drive package from every test collected after it. The tests now append layout/ to the path, and load the top's script by its file path.

The 119 um resistor column sets the cell's height (69.7 x 126.3 um), and the lower right of the cell (about 58 x 60 um) stays empty. In the whole IP (242.6 x 195.4 um, 47,392 um2) the core sets the height, so the reference costs its width of 70 um over the whole height, and the strip under it stays empty too. The two cells alone take 39,285 um2. A narrower reference standing its rows in one column beside the resistor, about 45 um wide, would save about a tenth of the IP's area. It was not drawn.

Reference currents with the reference drawn
-------------------------------------------

The startup bench read the reference current from xmn1, the injection from xmst and the sense branch from xmsn by their device names. The extracted reference renames its devices, so once its layout was keyed in every startup run stopped on the missing vectors. The bench now instantiates the two blocks itself, joined as in whisper_drive, with a 0 V source on ib and another on the reference's supply. The reference gate reads ib, which xmpo copies from the branch, and the sense gate reads what the reference draws beyond three times ib, that is the sense branch, the enable inverters and the branches' own differences. At tt_3v3_27c on the schematic that figure is 0.050 uA (signoff sim of startup at 3b20389 with the bench changed), against 0.043 uA for xmsn alone in the signoff run at 769de81, so the gate is about 7 nA stricter than before. The injection current is no longer printed.

Loop operating point with the reference drawn
---------------------------------------------

With the reference extracted, gain_supply_edge read 58.7 dB at ss_3v0_m40c, 3.96 V and -40 C (signoff run at 67d6bcc). ngspice had failed its Newton operating point, gmin stepping and source stepping, and its transient fallback of 10 us cannot settle the loop through the 1 GH break inductor, so out sat at 0.53 V and inn at 1.2 mV. A nodeset on inn, nodesets on the reference's gates and on a and b, rshunt, and the default pivot threshold each only moved the failure to other runs. With each of them 1 to 6 of the configuration's 48 loop runs still fell back, and one that came back with out settled at its input still read 65 dB, because the sweep's own operating point had fallen back again.

The loop is now broken by a 0 V source in series at inn that carries the AC stimulus (vinject), as in Middlebrook's voltage injection. It closes the loop at DC, so the operating point is the follower's, and since inn is a gate the injected voltage sees no load. ngspice's transient fallback (optran) now runs for 300 us, long enough for the reference to start and the follower to settle. The loop measure gives no value unless out lies within 20 mV of its input at the operating point. At 10 pF at the three corners the gain moved by at most 0.03 dB and the margin by at most 0.01 deg against the inductor's runs that had converged by Newton, and the three loop runs that still fall back to the transient in signoff run at 6427b57 settle out within 1.1 uV of its input, or at its offset of 0.42 mV in the one mismatch sample among them. core_loop and the model's loop deck changed alike, and the offset and drive benches got the same 300 us fallback, because a 10 us fallback left mismatch sample 30 of the offset bench 0.27 mV from its Newton solution. The drive bench now also starts out at 1.2 V. The model's follower decks kept their nodesets, because a nodeset on out stopped the transfer deck's DC sweep of the input at ss_3v0_m40c at 2.53 V.

Offset over 30 samples with the reference drawn
-----------------------------------------------

offset_sigma over the configuration's 30 samples moved from 1.19 mV (signoff run at 769de81) to 1.52 mV (at 6427b57), and over 100 schematic samples from 1.47 to 1.62 mV (make mismatch at 769de81 and e59a5e2). The model gives 1.52 mV at tt_3v3_27c. The reference's own mismatch moves every current alike and the offset hardly at all, so the change is taken to come from the draws of the core's devices, which differ once the reference's units are devices of their own, as the 30-sample figure moved with the netlist's devices before (see Mismatch, 100 samples). That was not isolated. Sample 60 of the 100 reads 6.37 mV, both at its Newton operating point and at the end of a 400 us transient from a supply ramp, so it is a sample of the circuit and not a false solution.

Offset trim
-----------

The trim word trim[5:0] moves the input offset by about a third of a millivolt a code. Each code moves a current into one fold node of the folded cascode and the same current out of the other, and that difference over gm1, the transconductance of one side of the input pair, is the correction referred to the input. A positive code sources its magnitude in half steps into fl from binary PMOS units and sinks as many half steps from fr through binary NMOS units, which raises the offset. A negative code does the same the other way round with the inverted bits and one unit more on each side (xmupx, xmunx), because the one's complement of a two's-complement code plus one is its magnitude. Code 0 sends no current to either fold node, and the trim pins drive only the gates of the steering switches and their inverters.

gm1 is 18.1, 17.4 and 16.3 uS at -40, 27 and 125 C at tt_3v3_27c (model bench, signoff run at b242a8e). ib grows with absolute temperature while the pair's gm/Id falls as 1/T and a little further as it nears moderate inversion at 125 C, so a unit copied from ib would give a step that follows absolute temperature, while the offset that it cancels is mostly threshold mismatch (design review, B2). The unit generator therefore sums two currents in the PMOS master xmtm. xmtf holds the gate voltage of xmtv, a 4/2 um device near 3 nA, across 6.4 MOhm of rhigh, and xmts adds a narrow copy of ib (11 nA at 27 C), which also starts the loop. The gate voltage falls by about 1.6 mV/K, faster than rhigh's resistance (-2300 ppm/K), so the first share falls with temperature, and the PTAT share lifts it back. In the same run the step reads 0.312, 0.333 and 0.317 mV at -40, 27 and 125 C at tt_3v3_27c, within 6 % of its value at 27 C, against 0.77 and 1.37 times that value for a unit copied from ib (ib over gm1 at the operating point of a schematic copy, design review, B2). The model's step, the unit current over gm1, lies within 0.7 uV of the transistors' at every corner and temperature. The resistor is rhigh rather than rppd because the two shares balance only where the resistance times the PTAT share's current is near 0.45 V. At the 60 nA that the budget leaves, that is about 25,000 squares of rppd (260 Ohm/sq) but 4,700 of rhigh (1360 Ohm/sq), whose own negative temperature coefficient also takes part of the flattening.

The comment beside xmts first called it a 1/75 copy of ib, the ratio of the widths, but at its 0.3 um width it carries 1/46 of ib (10.9 nA at tt_3v3_27c, 5.8 and 20.2 nA at ss_3v0_m40c and ff_3v6_125c, operating point of a schematic copy at code 31). The comment now gives the current. Each half step is a 4/5 um finger. The masters (xmtm, xmtq, xmtn) have 8 um fingers, because matched fingers would need 24 of them in xmtm alone. In weak inversion a narrow-width threshold shift between two finger widths becomes a current ratio of exp(dVt / n UT), which moves with temperature. With 1 um unit fingers the NMOS ratio moved from 0.67 to 0.85 of its nominal from -40 to 125 C (schematic copy), and the step from 0.90 to 1.07 of its value at 27 C. At 4 um the ratio moves by about 3 %.

One-sided correction moved the output stage's current
-----------------------------------------------------

The first trim sourced the whole correction into one fold node from PMOS units. The pair then split its current to balance the top mirror, both branch currents of the fold fell by half the correction, and so did the current of the floating class-AB pair, whose gate-source voltages set the output stage's quiescent current. At codes 31 and -32 the supply current was 13.77 uA against 13.12 uA at code 0 (a schematic copy at tt_3v3_27c), 0.65 uA against the trim's budget of 0.3 uA at any code. The trim now takes as much current out of the other fold node as it puts into one, so the branch currents keep their values and the supply current grows only by the sources' own current, 0.11 uA at the extreme codes (trim bench, extracted, signoff run at b242a8e).

The trim search
---------------

Every operating point of the IP falls back to gmin stepping, since ngspice's Newton iteration does not converge from its starting point. The node that stops it was not traced. The first trim bench swept the code with a dc sweep, which fell back to gmin stepping at every point as well, and then ran the search after it. Its nominal run at ss_3v0_m40c took more than 9 minutes, and the configuration 36 minutes in all (signoff run at 15ab734, 22 minutes of rows and 14 of faults). A sweep of the code by one operating point a code, each starting with gmin stepping (optran's first argument 0, which skips the failing Newton iteration), took 3.2 s a code against 8.5 s a point of the dc sweep on a copy of that run's deck at ss_3v0_m40c, with the same offsets within 5 uV. About one code in five still needs the 300 us transient fallback, about 20 s. The nominal run now sweeps every code in four single-threaded ngspice sessions at once and takes the sweep's best code to -40 and 125 C, and took 80 s at ss_3v0_m40c (signoff sim at b242a8e).

The first run of the new sweep stopped on an unparsed line, "point ho" followed by "Note: Starting dynamic gmin stepping". ngspice writes its notes to stderr, and with both streams in one log a note split a printed point. The trim bench and the model bench now keep stderr in a file of their own, parse only stdout, and still look for errors in both.

A mismatch sample keeps its draws only within one ngspice session, so it searches in one: it takes the slope from codes 16 and -16, simulates five codes about the estimate, and refuses a least offset on the window's edge unless that edge is an end of the code range. The same five codes are then run at -40 and 125 C, and the code of least offset at the corner carries its offsets there into residual_temperature_mv.

Drawing the trim
----------------

The first drawing of wd_trim stood its fifteen 145 um rhigh segments upright in one column beside nine tiers of devices, and the top cell placed it between the reference and the core. The cell was 109.1 x 162.8 um, most of it routing channels, and the whole IP grew from 47,392 to 70,828 um2 (+49 %). The trim is now a strip of 239.3 x 41.0 um across the reference and the core, with the rhigh chain split into ten 217.5 um segments that lie flat under its routing rows (ip/wd_trim.spice changed only in that split), and the IP is 242.58 x 236.815 um, 57,447 um2 (+21 %). fl and fr now rise from the core's pair to the trim on two straight Metal4 bridges of one length, and their wiring adds about 5 fF to each fold node of the core (68.70 and 70.74 fF in the whole IP against 63.96 and 65.75 fF in the core alone, signoff extract at 14acf2c, whose drawing b242a8e repeats exactly). With three rows an array, bit 2 cannot share the centroid of bits 3 and 4 without losing theirs, so it stands 15.4 um from it in the PMOS array (1.3 um in the NMOS one).

Four slips of the drawing failed DRC, LVS or the script's own checks on the way. The script summed every Activ shape of a MOS PCell, which also draws small Activ squares at its strips, so a row's width came out too large and the switch tier shifted until a union of the shapes took its place. Both ends of the flat rhigh chain first sat at one x, and their straps shorted ta to vss, so LVS found no rhigh at all; the end vias now move along their rows, and the script checks them. Straps of one net a few tenths of a micron apart gave overlapping Via2 (V2.a) until they shared one via and a Metal2 bridge. Lanes of the lower channel joined the nearest trunk rather than their own cluster's. The planted faults crossed_power_down and pair_drain_swap no longer applied once their target scripts changed, and their patches were made again against the scripts as they stand.

The model bench's time-out
--------------------------

The model bench runs its decks one after another at each corner, and signoff gives a command bench 30 minutes by default. In a whole .ci/run in a fresh clone of 4a4d71f, on 8 cores at 2.0 GHz, it finished tt_3v3_27c in 29.6 minutes, ss_3v0_m40c ran out of the 30, and ff_3v6_125c gave no value either: its last file, written 28.6 minutes after its start, shows it in trim_window, the third of its four trim decks. model_agreement had no value at those two corners, and the models configuration failed. On that machine one operating point of the IP costs about twice as long as on the machine of the earlier runs: the nominal trim sweep's deck at ss_3v0_m40c, 16 codes each by gmin stepping alone, took 107 s by itself, 6.7 s a code against the 3.2 s given under The trim search, and 142 to 155 s each with eight copies at once. The model bench at ss_3v0_m40c alone took 22.7 minutes (signoff sim of model at 4a4d71f with the change below). The bench now has 60 minutes (minutes in signoff/whisper_drive.toml). No deck, figure or limit changed. The time goes to a few slow operating points and to the thd transient: at ff_3v6_125c in the passing run below, trim_step took 14.7 minutes, because 3 of its 10 operating points, which already start with gmin stepping, failed gmin and source stepping and fell back to the 300 us transient, and thd took 10.2 minutes. Why those points fail both steppings was not traced. In the .ci/run in a fresh clone of 6d78440 on the same machine, it took 29.7, 30.3 and 38.0 minutes at the three corners, every configuration ended in SIGNOFF PASS, and the README's results table came out unchanged.

Floating pair comment against its operating point
--------------------------------------------------

The comment beside the floating pair xmabp still said that its widths were set for 4.8 uA in the output. Since the fingers were split for the PCell limits (see Devices over the kit's PCell limits), the output carries 4.65 uA at tt_3v3_27c, and 3.44 and 6.56 uA at ss_3v0_m40c and ff_3v6_125c, while xmabp and the two xmabn units still split the branch evenly (0.665 and 0.661 uA at tt_3v3_27c). These figures come from one schematic operating point of whisper_drive at the three corners at code 0, and at tt_3v3_27c at codes 31 and -32, printing every MOS device's current, vds - vdsat and vgs - vth at 408d1c5. The comment now gives these currents. The other comments' currents, ratios and regions agree with it within about 10 % (the cascode bias xmpcn, half a pmos unit and 0.25 uA in its comment, carries 0.272 uA at tt_3v3_27c). The gm/Id and vdsat figures in the comments and the output devices' gate voltages at 125 uA were not printed, so they were not checked.

Records
=======

The runs below are too long for CI or lie outside its corners. Each is a make target, and each names the commit of the circuit and layout that it ran on.

Crossings of the ranges
-----------------------

``make crossings`` runs startup (1 us ramp), drive, headroom (schematic), loop at 2 and 20 pF (with the 3.96 V runs of gain_supply_edge), and iq at each crossing and writes build/records/crossings/table.md. The crossings of passives against transistors use two corners of records/records.toml, which CI does not run. At b242a8e, with the three blocks extracted and the trim at code 0, every block works at every crossing. The supply current is judged at 3.3 V, 27 C and typical process only, and it reads 16.48 uA at tt and 125 C and 18.19 uA at ff, 3.0 V and 125 C, where the reference current has grown with absolute temperature. Every loop run gave a positive DC loop gain. The sense column is what the reference draws beyond three times ib (see Reference currents with the reference drawn), at most 0.060 uA at ff, 3.0 V and 125 C. records/crossings_summary.py writes the table below from build/records/crossings/table.md.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Start-up (us)
     - Sense (uA)
     - Gain (dB)
     - Margin 2 / 20 pF (deg)
     - Largest shift (mV)
     - Least vds - vdsat at rest / driving (mV)
     - lb - b (mV)
     - Supply (uA)
   * - ss, 3.0 V, -40 C
     - 15.0
     - 0.041
     - 130.0
     - 85.9 / 74.3
     - 0.024
     - 52 / 52
     - 2.8
     - 9.42
   * - ff, 3.0 V, 125 C
     - 7.5
     - 0.060
     - 123.6
     - 83.8 / 69.4
     - 0.131
     - 47 / -74
     - -6.0
     - 18.19
   * - tt, 3.3 V, 125 C
     - 9.3
     - 0.055
     - 128.3
     - 85.2 / 72.6
     - 0.055
     - 84 / -33
     - -5.8
     - 16.48
   * - ss, 3.0 V, 125 C
     - 11.1
     - 0.049
     - 130.0
     - 85.9 / 74.3
     - 0.033
     - 81 / 10
     - -6.2
     - 14.66
   * - ff, 3.6 V, -40 C
     - 10.0
     - 0.051
     - 131.3
     - 85.2 / 71.9
     - 0.023
     - 59 / 59
     - 4.1
     - 12.55
   * - ss, 3.6 V, -40 C
     - 14.8
     - 0.042
     - 131.7
     - 86.5 / 75.3
     - 0.022
     - 58 / 58
     - 3.3
     - 9.99
   * - ss, 3.0 V, -40 C, bcs passives
     - 10.6
     - 0.050
     - 128.1
     - 84.2 / 70.2
     - 0.027
     - 49 / 48
     - 2.8
     - 11.71
   * - ff, 3.6 V, 125 C, wcs passives
     - 10.8
     - 0.050
     - 127.9
     - 86.1 / 74.6
     - 0.098
     - 34 / -72
     - -4.6
     - 15.27

The shift is the larger of the two drive shifts, the vds - vdsat the least over every signal-path device but the class-AB pair and its cascodes (headroom bench, schematic), and the supply current is from iq, all on the extracted core but the headroom.

Tenfold tolerances on the THD bench
-----------------------------------

``make thd_fine`` ran the thd bench as it stands (maxstep 0.2 us, reltol 1e-5) and a copy with maxstep 0.02 us and reltol 1e-6 at the three corners, on the extracted blocks at 78fbf79. THD was -74.308, -71.666 and -77.076 dBc at tt_3v3_27c, ss_3v0_m40c and ff_3v6_125c both as the bench stands and with the tenfold tolerances, so the change is under 0.001 dB, as it was on every earlier drawing. The floor on the linear RC node was -206 to -229 dBc. The reference's wiring was written out as tables after that run (e59a5e2), which changed only the reference's extracted wire loads, and this run was not repeated.

Mismatch, 100 samples
---------------------

``make mismatch`` ran 100 samples at tt_3v3_27c at b242a8e, with the trim at code 0. On the schematic, the offset sigma is 1.62 mV, with samples from -2.63 to 6.37 mV, as at e59a5e2 before the trim. With the three blocks extracted, the supply current has a sigma of 0.43 uA and samples from 12.31 to 14.54 uA, against the 16 uA limit (13.13 uA without mismatch, of which the trim's unit generator draws about 0.09 uA). The 30-sample offset_sigma row reads 1.52 mV on the extracted blocks in the signoff runs at 6427b57 and b242a8e, against 1.19 mV at 769de81 and 1.39 mV at 7328c0d, when the drawn halves and units of the matched devices were still one netlist device each. The 30-sample figure moves this much with the netlist's devices and their order alone, as 200 further seeds showed on the earlier drawings (1.53 and 1.55 mV). The model gives 1.52 mV.

Large loads
-----------

``make large_loads`` runs the loop bench on the extracted blocks at 30 to 200 pF at the three corners. The phase margins at b242a8e, with the trim drawn and at code 0, nominal and worst of 10 mismatch samples:

.. list-table::
   :header-rows: 1

   * - Load
     - tt_3v3_27c (deg)
     - ss_3v0_m40c (deg)
     - ff_3v6_125c (deg)
   * - 30 pF
     - 66.6, 64.7
     - 69.0, 66.7
     - 63.6, 62.0
   * - 50 pF
     - 57.4, 55.3
     - 60.1, 57.5
     - 54.2, 52.5
   * - 60 pF
     - 53.9, 51.7
     - 56.6, 53.9
     - 50.6, 49.0
   * - 70 pF
     - 50.8, 48.7
     - 53.5, 50.9
     - 47.6, 46.0
   * - 80 pF
     - 48.2, 46.1
     - 50.9, 48.3
     - 45.1, 43.5
   * - 100 pF
     - 44.0, 42.0
     - 46.5, 44.1
     - 41.0, 39.5
   * - 200 pF
     - 32.2, 30.7
     - 34.3, 32.3
     - 29.9, 28.7

The margin holds 50 deg to 50 pF at every corner and in every sample, and nominally to 60 pF at every corner. It holds 45 deg to 70 pF at every corner and in every sample, and nominally to 80 pF. Each figure lies within 0.2 deg of the run at e59a5e2, before the trim, whose wires add about 5 fF to each fold node. At 7328c0d the same run gave 50 deg to 60 pF and 45 deg to 80 pF in every sample, so the repairs cost 1.5 to 2 deg at each large load. signoff sim exits non-zero for this target, because the loads past 50 pF miss the 50 deg row.

Trim codes
----------

``make trim_records`` ran at b242a8e on the extracted blocks. At tt_3v3_27c the loop bench gave 130.94, 131.01 and 130.89 dB of open-loop gain at codes -32, 0 and 31 with 10 pF, and phase margins of 78.97, 79.37 and 78.96 deg (72.22, 72.55 and 72.21 deg with 20 pF), and at 3.96 V at -40 and 125 C the extreme codes stay within 0.15 dB and 0.5 deg of code 0. The thd bench gave -74.27, -74.31 and -74.31 dBc at the three codes. The extreme codes cost the loop about 0.4 deg and nothing measurable in THD, because the trim's currents leave the fold's branch currents as they are.

The trim bench with the passives against the transistors (records/records.toml) gives a step of 0.4287 to 0.4344 mV and a range of 13.3 mV at ss_3v0_m40c_bcs, and 0.2295 to 0.2403 mV and 7.23 mV at ff_3v6_125c_wcs. Two steps of the second fall 0.5 uV under the 0.23 mV that the trim_step row holds at the specification's corners, which that crossing is not. The spread comes from the two resistors' corners: the unit follows rhigh, while gm1 follows the reference's rppd, and the kit moves rhigh by 25 % and rppd by 10 % between their corners. A step 3 % larger at 27 C would centre both crossings in the row's window. It was not drawn.

The model's records
-------------------

``make model_records`` reads the model bench's folders of the signoff run and prints the model's THD against amplitude and frequency and its offset over 100,000 amplifiers drawn from the kit's Pelgrom coefficients. No transient is run for these figures. From the run at b242a8e, which gave the same figures as the runs at 6427b57 and 769de81, at 1 kHz the THD rises from -88.9 dBc at 0.05 V to -73.5 dBc at 1 V at tt_3v3_27c (-86.1 to -71.7 dBc at ss_3v0_m40c), and at 0.5 V it rises by about 20 dB a decade of frequency, from -94.8 dBc at 100 Hz to -54.9 dBc at 10 kHz, because the loop gain falls at that rate. The offset sigma is 1.52 mV at tt_3v3_27c, with shares of 0.92 mV from the input pair, 1.10 mV from the fold sinks and 0.51 mV from the top mirror, and 4.8 % of the drawn amplifiers lie beyond 3 mV.

The model's fault
-----------------

tests/faults/half_stack_current.patch draws the two class-AB stack sources at half size (0.25 uA each), which a designer could do by taking the half units of the cascode bias for them. The output stage then idles at a fraction of its current, because both diodes of each loop carry the stack current. The model bench, run by hand on a patched copy of 7328c0d, gave these figures against the signoff run of that commit:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_3v3_27c
     - ss_3v0_m40c
     - ff_3v6_125c
   * - output quiescent current (uA), without and with the fault
     - 4.83, 0.59
     - 3.51, 0.43
     - 6.86, 0.82
   * - model THD (dBc)
     - -75.3, -60.9
     - -72.5, -60.4
     - -78.3, -60.9
   * - transistors' THD (dBc)
     - -75.0, -60.8
     - -72.2, -60.5
     - -77.8, -57.9
   * - thd_error_db (dB)
     - 0.33, 0.14
     - 0.32, 0.04
     - 0.46, 2.97
   * - model slew (V/us)
     - 0.203, 0.100
     - 0.130, 0.065
     - 0.329, 0.160
   * - phase margin at 20 pF (deg)
     - 74.2, 23.4
     - 75.9, 26.8
     - 71.8, 19.9

signoff catches the fault with the phase_margin row, because the output stage's gm and with it the second pole fall. It still does at b242a8e, where the patch touches only wd_fc and the drawing follows it (faults in signoff run). The model follows the fault within 3 dB. At ff_3v6_125c its THD lies 3.0 dB under the transistors', because with 0.8 uA in the output devices the distortion is no longer small against the loop's correction.

Layout rules
------------

``make rules`` measures the drawn core and the whole IP with layout/rules.py. The kit's DRC deck, which signoff runs, judges the same spacing rules, but it passes an N+ strip whose near end touches a tie region however far its other end lies (LU.b), and it misses the space between two wide lines, because the wide line's own edge shields its check (M1.e, Mn.e, Mn.f, TM2.bR). Both were shown on small test layouts run through the deck alone. The script measures the real figures, and on the core also the current that the output path carries at the kit's densities for 11 years at 105 C (process specification, section "Maximum Current Densities"). It traces out, vdd and vss from their labels through the vias, counts the contacts, Via1 and Via2 of the worst output unit and the narrowest Metal1 and Metal2 over its strips, each times the ten units, and adds the lanes, the trunks and the Via3 at each lane-trunk crossing. The whole IP holds the reference, the trim and the core, so its LU.b and spacing figures cover the reference and the trim too. The figures from ``make rules`` at b242a8e:

.. list-table::
   :header-rows: 1

   * - Figure
     - Drawn core
     - Whole IP
     - Limit
   * - farthest N+ outside NWell from a substrate tie (LU.b)
     - 11.00 um
     - 11.00 um
     - at most 20 um
   * - space beside a Metal1 line wider than 0.3 um, run above 1 um
     - no such space under 1.1 um
     - 0.775 um, in the trim
     - at least 0.22 um
   * - the same on Metal2
     - 0.29 um
     - 0.29 um
     - at least 0.24 um
   * - the same on Metal3
     - 0.40 um
     - 0.40 um
     - at least 0.24 um
   * - the same on Metal4
     - 0.44 um
     - 0.30 um, in the trim
     - at least 0.24 um
   * - the same on Metal5
     - no such space under 1.2 um
     - 1.00 um, between the top's tracks
     - at least 0.24 um
   * - space beside a Metal5 line wider than 10 um, run above 10 um
     - 3.00 um
     - 3.00 um
     - at least 0.6 um
   * - Metal2 to Metal4 lines wider than 10 um, TopMetal2 lines wider than 5 um
     - none drawn
     - none drawn
     -
   * - current that the output path carries (out, vdd and vss alike)
     - 2.90 mA, limited by the PCell's 0.29 um Metal1 strips of the ten units
     - not measured, the top's out, vdd and vss continue the core's 2 um Metal4 trunks
     - at least the short-circuit current, 1.28 mA at worst

The short-circuit rows take 2.9 mA as their limit. Every other link of the path carries more: 4.0 mA in the 2 um lanes and trunks, 6.4 mA in the 16 Via3 of each lane-trunk crossing, and 8 mA or more in the units' Via2, straps, Via1 and contacts.

The kit's own deck reports no DRC error in signoff's runs of signoff/wd_core.toml, signoff/wd_bias.toml, signoff/wd_trim.toml and signoff/whisper_drive_top.toml at b242a8e.
