Design notes
============

Each design failure met while building the amplifier is kept here with its cause and fix. No limit of the specification has been missed on the schematic, so no attempt at a missed limit is recorded yet.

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

Top of the output branch at the fast corner
-------------------------------------------

At ff_3v6_125c the drive bench shows the PMOS cascode xmp6 0.17 V below its vdsat at rest and 0.23 V while sinking 100 uA, and the mirror xmp4 17 mV below. An operating point at that corner shows the cause. The output device needs only 0.49 V of Vsg at rest, while the mirror's degeneration (0.13 V), its vdsat (0.32 V) and the cascode's (0.22 V) add to 0.67 V, because the branch current has grown with temperature to 1.84 uA. The open-loop gain falls from 130 dB at typical to 86 dB. The gain, shift and THD rows still hold at that corner. The fix is open and listed in the pending list. It must find about 0.2 V under node a, from a smaller mirror vdsat, less degeneration or a larger Vsg of the output device, each weighed against the headroom at ss_3v0_m40c and the offset.
