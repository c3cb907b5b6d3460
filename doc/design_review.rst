Design review
=============

The plan was reviewed before design work by working concrete cases through it. R1 to R8 are its findings. C1 and C2 come from a second reading of the plan and the specification. Each line gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it. Figures named "signoff run" come from ``signoff run signoff/whisper_drive.toml``, the models configuration on the schematic, at the three corners.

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
     - Loop devices have L of 1 um or more (2 um for the floating pair, D2 and D4), D1 and D3 are 8 um2 units of their output devices, and the stack ratios are set from a typical operating point at out = 1.2 V.
     - The iq bench prints the output device current (4.81 uA at tt) and each loop device's Vds. supply_current is 13.05 uA and the worst of 10 mismatch samples 13.83 uA in signoff run. Outside CI, ``signoff sim`` of iq at tt_3v3_27c gave a worst of 14.76 uA over 300 mismatch samples (sigma 0.43 uA), and 12.80 uA at 3.0 V and 13.33 uA at 3.6 V.
   * - R2
     - The model divides every harmonic by the loop gain at the fundamental, so its THD is 10 dB optimistic.
     - serious
     - Each harmonic k is to be divided by the loop gain at k times the signal frequency.
     - Not built yet. The model, its pytest case with a cubic stage and the model_agreement row are pending.
   * - R3
     - A circuit that never starts passes the start-up row, because its output sits inside the band at t = 0, and the iq bench reads leakage.
     - serious
     - The settle time is the last time the error leaves the band, less the end of the ramp. An output still outside the band at the end of the run is given the run's length past the ramp (at least 200 us, against the 100 us limit), so it fails. A settled run gives no value unless the reference current lies within 0.5 to 2 times 0.5 uA T / 300 K and the start-up branch draws under 0.1 uA. iq gives no value unless out is within 20 mV of its input.
     - pytest cases that never settle, settle during the ramp, and settle then leave the band. The planted fault open_startup is caught by spec:startup in signoff run (300 us at ss_3v0_m40c with both ramps, 155 us at tt_3v3_27c with the 1 us ramp). With the fault, iq gives no value at ss_3v0_m40c, but at tt_3v3_27c the reference starts from leakage before the end of the 200 us iq run and iq reads 13.05 uA, so supply_current is not voided there. That item is listed as open.
   * - R4
     - The transistor THD sits near the simulator's numerical floor, so the model agreement row cannot be judged.
     - serious
     - The thd bench runs with maxstep 0.2 us, reltol 1e-5 and vntol 1e-8, and measures the THD of a linear RC node driven by the same source as its floor. It gives no value unless the floor is below -75 dBc.
     - pytest of the floor check with a -90 dBc harmonic and spurs at -95 and -110 dBc. The floor reads -208 to -234 dBc at the three corners in signoff run. Still to come: the thd bench with maxstep and reltol divided by ten at each corner, outside CI, and the model bench's 20 dB floor rule.
   * - R5
     - A phase margin printed in the wrong frame reads 253 deg, and a function error taken as the largest signed value hides a -45 mV step.
     - serious
     - The margin is 180 deg plus the phase of A = -v(out)/v(inn), unwrapped from 10 mHz, at exactly one 0 dB crossing, and lies between 0 and 180 deg. error_mv is the largest magnitude.
     - pytest on two-pole responses with 30 and 70 deg of margin, on a two-pole ngspice circuit, on two crossings and on a negative margin, and settled errors of opposite sign in both orders. phase_margin is 74.8 deg at worst in signoff run.
   * - R6
     - The beta-multiplier resistor was sized without body effect, so the reference current came out 28 % low.
     - minor
     - The NMOS bulks are on the substrate, the pair units are 40 um2, and the resistor (about 123 kOhm of rppd) was set from a typical run for 0.5 uA.
     - iref_ua from the startup bench is 0.503 uA at tt, 0.360 uA at ss and 0.727 uA at ff in signoff run, each within its window. Slew at ss_3v0_m40c is 0.134 V/us.
   * - R7
     - The fold sinks' share of the offset did not fit the fold-node headroom.
     - minor
     - The sinks are 180 um2 each without degeneration, and the top mirror carries 0.1 V of rppd degeneration.
     - offset_sigma is 1.14 mV over 30 samples in signoff run. The model's per-device offset shares are still to come.
   * - R8
     - The top mirror and its cascode must fit within Vsg of the PMOS output device, which falls to about 0.5 V at ff_3v6_125c.
     - minor
     - The mirror carries rppd degeneration instead of a large Vdsat.
     - The drive bench prints vdd - v(a) and vds - vdsat of the mirror (xmp4) and cascode (xmp6). At ff_3v6_125c the cascode sits 0.17 V below its vdsat at rest and 0.23 V while sinking, and the open-loop gain falls to 86 dB. The output device needs only 0.49 V of Vsg there, against 0.67 V for the degeneration and both vdsat. The rows hold there, but the headroom fix is open and listed.
   * - C1
     - With en low the floating pair's gate lines are held only by their own diodes, so microamps flow from vdd through a, the pair and b, while disabled_ua gates nothing.
     - serious
     - wd_fc clamps iabp to vdd and iabn to vss when disabled, and the function bench gives no error_mv unless disabled_ua, averaged from 45 to 55 us after en falls, is below 0.1 uA.
     - pytest of the disabled-current gate, and the configuration's own row disabled_current at every corner. disabled_ua is 0.58 nA at tt, 0.53 nA at ss and 7.0 nA at ff in signoff run. The circuit without the clamps was not measured, because its function run at ss_3v0_m40c aborted on a time step error at the enable edge.
   * - C2
     - The model's THD error has no defined sign and its row has only an upper limit, so a model 18 dB optimistic passes.
     - serious
     - thd_error_db is to be the absolute difference between the two THD figures in dB.
     - Not built yet. The rule is written in the pending row of model_agreement, with its test of the model both above and below the transistors.
