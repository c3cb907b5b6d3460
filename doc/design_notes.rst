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

The design target is 50 mV of vds - vdsat for every signal-path device at the corners and crossings. Two devices miss it at 125 C with the output at full drive, where the output device's Vsg has fallen to its minimum current.

.. list-table::
   :header-rows: 1

   * - Device
     - Case
     - vds - vdsat
   * - xmp6, PMOS cascode under node a
     - ff_3v6_125c, sinking 100 uA
     - -32 mV
   * - xmp6
     - ff MOS, 3.6 V, 125 C, wcs passives, sinking 100 uA
     - -34 mV
   * - xmp6
     - tt MOS, 3.3 V, 125 C, sinking 100 uA
     - 18 mV
   * - xmn6, NMOS cascode under node b
     - ff_3v6_125c, sourcing 100 uA
     - 7 mV

The rows that these cases move are source_shift and sink_shift at ff_3v6_125c, which read 0.05 and 0.04 mV against 20 mV. At rest every device keeps 58 mV or more.

Start-up sense current at cold, high supply
-------------------------------------------

The start-up sense pull-up was four 0.4/130 um PMOS in series, each with its gate on pd and so a full vdd of gate drive. It drew 0.103 uA at ss, 3.6 V, -40 C and 0.117 uA at ff, 3.6 V, -40 C, over the 0.1 uA that the plan allows. The startup bench could not see it, because it gated the injection device xmst, which is off by construction once the reference runs. The bench now gates the sense branch's own current (xmsn), and the pull-up is one 0.4/910 um device, which draws 0.058 and 0.066 uA at those crossings.

Second enable stopped the simulator
-----------------------------------

With en low for 100 us and then high again, ngspice stopped with "timestep too small" at the second rising edge at tt_3v3_27c and ss_3v0_m40c. When pd fell, the channel charge of the 130 um pull-up devices pulled the inner node sp1, which had floated at 3.74 V while disabled, to -13.7 V. The pull-up's gate is now at vss, so it stays charged to vdd while disabled, and an NMOS pass switch on pdb sits below it. The core's floating nodes (fl, fr, tail, lb, dm3, dm4, and abp1 and abn1 between the stacked diodes) now have clamps to their off rails. The second enable settles in 2 to 6 us at every corner, and a plain operating point of the disabled circuit converges at every corner.

A chain of long PMOS devices in the kit's model
-----------------------------------------------

With their gates at vss, the inner nodes of a chain of four 0.4/130 um PMOS devices fell to -9.7 V while vdd passed 0.7 to 0.86 V on a 10 us supply ramp at ss_3v0_m40c, and the run stopped. Those nodes touch only p+ to NWell junctions, so nothing holds them above vss. In an isolated deck the chain did this from L of 30 um up, but not at 10 um, and the non-quasi-static mode did not help. A single long device, whose bottom node sits on an NMOS junction, dips only to about -0.5 V on the same ramp, so the sense pull-up is one device. The earlier time step failure on the supply ramp in mismatch sample 2 of iq may have had the same cause. That was not tested.

Compact core drawing and the loop sweep
---------------------------------------

The compact drawing on this branch (four tiers of rows side by side, the rppd chains in horizontal 110 um segments under the MIM pair, 17,643 um2) is DRC and LVS clean, and signoff/wd_core.toml passes. In the amplifier's run, phase_margin_mismatch got no value in 4 of its 90 samples (tt sample 6, ss sample 4, ff samples 2 and 4). From a few kHz up, the loop gain of those samples jumps by tens of dB from point to point, so the 0 dB crossing is found 11 to 43 times.

Magic extracts the body of every rppd segment as a node of its own, which the extraction ties to ground through 1e15 Ohm. At the sweep's first point of 10 mHz, such a node's admittance is about 1e-15 S, below ngspice's default absolute pivot threshold (pivtol, 1e-13), and the pivot order chosen there is reused up the sweep. In a scratch copy of a failing run, either a lower pivtol (1e-22) or ties of 1e9 Ohm gave a clean curve with one crossing. One sample (seed 11 of a bent-chain variant) also lost its operating point, which fell to a transient op on a false solution. That matches what was seen earlier with 40 um segments.

Over seeds 1 to 60 of the loop bench at tt_3v3_27c with 20 pF, every drawing variant tried failed 1 to 8 samples. These were the horizontal segments at 110 and 150 um, chain gaps of 3 to 8 um, a bent device a chain (6 bodies), two-segment short resistors, the whole drawing turned 90 degrees, and the main branch's rppd row as a column beside the tiers. The main branch's own netlist failed none of 180 seeds, and none after its instance or capacitor lines were shuffled. Shuffling the capacitor lines of a compact netlist changed which samples failed but not how many. The cause of the main drawing's robustness was not found.
