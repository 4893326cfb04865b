Design review
=============

The plan went through a design review before design work began, and a second set of cases (S1 to S4) was raised against it later. Each finding below gives the failing case, its severity, the fix that went in or the reason for none, the test or run that covers it, and what that run showed at this landing. Figures are from the schematic or the extracted core, as each row says, and from the CI run named in the README. A bench that does not exist yet is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 26 16 16

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - At this landing
   * - DR1
     - The cap-bank span sat too low for ff_cold, so the centre landed 2 to 5% high there.
     - blocker
     - Degenerated gm_res and a bank spanned from the corner needs. The fixed part and the unit were set so that ss_hot and ff_cold land about three codes inside the ends.
     - trim bench, centre row, at ss_hot and ff_cold on the schematic
     - Met on the schematic: -0.35% at code 3 of 31 at ss_hot and 0.61% at code 28 at ff_cold.
   * - DR2
     - Half a bank step, the count's rounding and the test-mode offset together exceed the 1.29 MHz residual that 45 dB allows.
     - blocker
     - Count over contiguous windows, a 0.1% test-mode offset target, and SNDR judged at the code the count picks.
     - model bench (sndr row); testmode bench's crossing-interpolated offset at every corner
     - The model bench is not built (listed). The test-mode offset is -1.47, -0.05, 1.48 and -4.36% at tt, ss_hot, ss_cold and ff_cold, so the 0.1% target is missed everywhere.
   * - DR3
     - With gm_in live in test mode, a -6 dBFS input locks the oscillator over about fifteen codes.
     - blocker
     - The test input steers gm_in's tails into its own cascodes, so the pair is off and node A keeps its current and capacitance.
     - testmode bench, started from rest with a 101 MHz interferer
     - Count within 1.8% of the centre at tt, ss_hot and ss_cold; -4.5% at ff_cold (listed).
   * - DR4
     - A falling-edge launch leaves a z^-1 term that makes the loop unstable for quantiser gains over 1.4.
     - major
     - The retiming flip-flop launches on the next rising edge, and DAC2 is 1.2 times DAC1 (48 and 40 µA).
     - modulator bench; model bench for stability over input level
     - Tone within 1.3 dB of the input at all four corners. The model bench is not built (listed).
   * - DR5
     - The node swing was 1.5 times its budget and an undegenerated negres pair compresses at it.
     - major
     - DAC currents set for about 90 mV per side and gm_in set for 0 dB tone gain. The trimmed pair is rppd-degenerated but runs in weak inversion, so its compression at full swing is still to be measured and fed to the model.
     - modulator bench's peak node swing; the model's block simulations
     - Peak node swing 75 to 81 mV per side at the four corners. The negres compression is not measured yet (listed).
   * - DR6
     - An unlimited test-mode oscillation leaves saturation at ss_cold and reads low.
     - major
     - A separate weak-inversion boost pair with a 5 µA tail limits the amplitude. The tail was tried at 3, 7.5 and 5 µA (doc/failures.md).
     - testmode bench's peak swing, tail and load margins at ss_cold
     - At ss_cold the test-mode swing is 6 mV, the lowest gm_res tail drain 265 mV and the lowest load margin 328 mV. At ff_cold the swing reaches 144 mV, so the amplitude is not yet bounded over the corners (listed).
   * - DR7
     - Node and input common modes did not fit ss_cold.
     - major
     - A replica reference, vcm = Vgs of the gm_res device plus an rppd drop, and an input common mode of 0.72 V. The tail bias density was halved to lower the tails' saturation voltage.
     - modulator and testmode benches at ss_cold
     - At ss_cold the tone reads 1.11 dB and the test-mode count 1.48%.
   * - DR8
     - Nothing measured the Q code, and an oscillating code shows the same .ac peak as a decaying one.
     - major
     - Separate boost control. Every bench that searches a Q code rejects a code whose phase rises through +90 degrees.
     - trim bench's stability test of the chosen code; model bench's Q procedure
     - Every trim run chose a stable code, with Q from 63 to 84. The model bench is not built (listed).
   * - DR9
     - From kT/C noise the tank needs 147 clocks to reach 5 mV, so a 64-clock start reads low.
     - major
     - testctl raises kick for two clocks, which unparks DAC1 and holds it in one state.
     - testmode bench, started from rest
     - Every test-mode run started from rest and checked that kick rose. See DR3 for the counts.
   * - DR10
     - DAC switch gates at vdd carry supply ripple into one tank node.
     - major
     - The switch drivers run from a rail filtered by two sections of 6 kOhm rppd and 2.7 pF cap_cmim, 40 dB down at 100 MHz (schematic, tt, run while designing). The rejection is still short, through a common-mode path that the rail filter does not touch (doc/failures.md).
     - psr bench, with the DAC state held through the real latch and drivers
     - Missed on the extracted core in valid held states: 26.4, 21.2, 27.6 and 29.6 dB at tt, ss_hot, ss_cold and ff_cold, 25.8 to 27.0 dB over the mismatch samples (CI run of commit 5850960, listed).
   * - DR11
     - CI time did not close with full-grid code searches and transistor transients in the model fault.
     - major
     - Bisection code searches, a 200 ns start-up ramp, a test-mode run from rest, and a planted fault on the short trim bench.
     - CI run time, recorded in the README
     - 37.9 minutes of ``make test`` on 8 cores in the CI run of commit 5850960, with the extracted core in every bench (19.8 minutes on the schematic at commit 013b12e); over the 30 minutes aimed at, with the breakdown in the README.
   * - S1
     - A kick at every window makes a tank just below threshold look sustained to the Q trim.
     - major
     - testctl kicks once per start and then counts contiguous windows while start stays high. The Q procedure is to run without a new kick and require toggling over several windows.
     - the logic bench and the model bench's Q procedure
     - Fixed in testctl. The logic bench that checks it is not built yet (listed).
   * - S2
     - The cap trim rerun at the trimmed Q code lets the boost pair settle near 300 mV.
     - major
     - The cap trim runs at qtrim 0, on first trim and on every rerun, and the boost pair is sized there.
     - testmode bench, which runs at qtrim 0
     - Fixed in the testmode bench. The rule is listed for the model and the datasheet.
   * - S3
     - Sixteen separately started windows repeat the same rounding.
     - major
     - testctl counts contiguous 256-clock windows after one kick and one 64-clock start, and the controller sums sixteen of them.
     - the logic bench and the model bench's cap procedure
     - Fixed in testctl. The logic bench and the model are not built yet (listed).
   * - S4
     - A linear bank leaves a half step of 1.1 MHz at its worst code, which with the other residuals gives 44.7 dB.
     - major
     - Not fixed yet. The bank is still linear binary, now with a 34 fF unit, so its relative step is largest at its low codes.
     - the model bench's SNDR row at the codes the trim picks
     - Still open (listed).
   * - R1
     - Every .ac bench measured in a DAC state that never occurs: the retiming outputs settled alike, so DAC2 was off or on at both nodes.
     - blocker
     - Initial conditions on every latch node and an operating point found by a transient from them (benches/state.inc), once for each state; later .ac runs start a Newton operating point from those node voltages (benches/heldac.py). Each .ac bench measures both valid states (out high, out low), prints their DAC gate levels and withholds its figure in an invalid state.
     - trim, psr, stability and testmode benches; their logs show the gate levels
     - Both held states were valid at the four locked corners in the local run of commit be88b3a, and the benches read the same figure in both to 0.01 dB or 0.01 %. The held state leaves 40 to 50 mV of DC differential on the tank, which moves the .ac centre at ss_hot and turns supply ripple differential (doc/failures.md), so the modulator bench searches its codes from the plain operating point again (listed as held-state).
   * - R2
     - The count-trimmed code left the resonator 2.7 % (tt) to 5 % (ff_cold) from 100 MHz, far beyond what 45 dB allows.
     - blocker
     - The weak-inversion boost pair was replaced by a limiter on node B driven from the preamplifier, the cap count runs at the trimmed Q code, and testctl kicks for one clock. The testmode bench prints residual_bound_pct, and the row of 1.1 % is the project's own.
     - testmode bench, residual_bound row, at every locked corner
     - Missed: 1.66, 3.76 and 2.04 % at tt, ss_hot and ss_cold in the CI run of commit fd90f95, of which half the bank step is 0.7 to 1.3 %. A geometric bank over the same span would still step 1.8 %, so the row needs a smaller span as well (listed with capbank-segmented).
   * - R3
     - The test amplitude at the slow corners (6 mV per side) was near the comparator's offset.
     - major
     - The comparator offset bench (benches/offset.sp) runs on the 10 fixed-seed samples, and the test amplitude row asks for 15 mV per side (30 mV differential), above 3 sigma of the offset.
     - offset bench (offset_mismatch row), testmode bench (test_amplitude row)
     - The comparator offset is -1.0 mV mean and 20.9 mV at 3 sigma (met). With the 0.8 µA limiter tail the test amplitude was 48.2, 24.7 and 29.2 mV per side at tt, ss_hot and ss_cold (CI run of commit fd90f95), above the 15 mV row.
   * - R4
     - The node common modes carried 13 to 27 % of the supply ripple, and the DAC's one-sided current turned part of it differential.
     - major
     - The path was broken down in valid states (doc/failures.md): the cmfb loads convert the ripple because the held state leaves the tank unbalanced and the loads near the edge of saturation. The third attempt, shorter cmfb control and load devices, gained 1.4 to 3.3 dB at three corners and lost 1.2 dB at ff_cold, and was not taken in.
     - psr bench at every corner and sample; the breakdown table in doc/failures.md
     - Missed on the schematic: 26.8, 20.8, 23.9 and 35.2 dB at tt, ss_hot, ss_cold and ff_cold, 25.8 to 27.1 dB over the samples (local run of be88b3a, listed).
   * - R5
     - The leaf schematics are device grids joined by labels.
     - minor
     - Not redrawn yet (listed with the schematic redraw).
     - a before-and-after comparison of the device lines
     - Open.
   * - T1
     - The changed trim scheme (limiter on node B, cap count at the trimmed Q code, one-clock kick) had not been reviewed by a reviewer given only the specification and the changed plan.
     - major
     - A fresh reviewer was given the specification and the plan with the changes appended, and reported the faults TR1 to TR9 below, each with a worked failing case. It found sound: counting at the trimmed Q code, the limiter's start-up margin (about five times the residual loss), the limiter on node B alone, Q procedure's tank being the loop's tank, the one-clock kick, the 2048 target, the bisection over monotonic codes, the bank's range and the procedure's speed.
     - the review's report, summarised in these rows
     - Done. The faults are open or fixed as each row says.
   * - TR1
     - The held-state .ac centre is not the centre that the running loop sees, so a trim that centres it leaves the loop's notch up to 2 % off at ss_hot.
     - high
     - Not fixed. Scratch runs put the held state's own shift at 0.8 to 1.2 % wherever a core device is near its edge, and three attempts on the test-mode offset are recorded (doc/failures.md). The modulator bench still searches from the plain operating point.
     - testmode bench (both held states), the nulling runs in doc/failures.md
     - Open (held-state, testmode).
   * - TR2
     - The limiter's amplitude grows with the trimmed Q, and its compression pull of 0.3 to 0.94 % over 25 to 50 mV per side is three times the offset budget after one designed correction.
     - high
     - Not fixed. The testmode bench prints the peak swing, and the residual_bound row charges the whole offset.
     - testmode bench, residual_bound row
     - Open (residual_bound).
   * - TR3
     - Half the linear bank's step at ss_hot's code (1.15 to 1.2 %) alone uses the residual budget.
     - high
     - Not fixed. A geometric bank over the same span steps 1.86 %, which fits only with a test-mode offset under about 0.15 %.
     - residual_bound row
     - Open (capbank-segmented, residual_bound).
   * - TR4
     - Four windows after one kick cannot tell a slow decay (Q above 335) from a sustained oscillation, so the Q code found depends on the die's comparator offset.
     - high
     - Not fixed. The number of windows and the back-off are to be set with the model, which runs the Q procedure with the comparator offset.
     - model bench's Q procedure
     - Open (model).
   * - TR5
     - The residual row exceeds 1.1 % at ss_hot by construction and charges the raw offset rather than the part left after the designed correction.
     - high
     - The row keeps its definition, because the designed offset is not known until the model exists. Its about text says that it is a schematic figure.
     - residual_bound row
     - Open (residual_bound).
   * - TR6
     - A 15 mV amplitude per side with a 25 mV offset at node B misses a quarter of the half cycles, and ten samples give a weak 3 sigma.
     - medium
     - The offset is referred to node B (bp less bn). The amplitude row now asks for 22 mV per side, so that 0.707 of the 44 mV differential amplitude stays above the 30 mV bound on 3 sigma of the offset.
     - offset bench (offset_mismatch row), testmode bench (test_amplitude row)
     - See the README's results table for the figures of the CI run.
   * - TR7
     - The plan does not say that testctl counts contiguous windows, so the sum of 16 windows could lose counts at each boundary.
     - medium
     - Already in rtl/testctl.sv, which counts contiguous 256-clock windows while start stays high (S1, S3).
     - the logic bench
     - The logic bench is not built yet (logic-bench).
   * - TR8
     - A sum of 16 windows needs 4160 clocks, far beyond a CI transistor transient.
     - medium
     - The transistor testmode bench counts one window and measures the crossing-interpolated frequency, and the 16-window procedure runs on the model.
     - testmode bench, model bench
     - The model runs the 16-window procedure at every corner (model bench).
   * - TR9
     - The element that raises the negative conductance in test mode moved out of negres into the preamplifier, which is not in the drawn core.
     - low
     - Not changed. The limiter's pair takes its gates from the preamplifier's outputs, so it stays with them, and it is simulated as schematic beside the extracted core.
     - testmode bench on the extracted core
     - Open as a difference from the specification's block list.
   * - L1
     - The core had not been drawn, so centre, loaded Q and supply rejection were judged on the schematic with 20 fF wiring estimates.
     - blocker
     - layout/core.tcl draws the core with interdigitated and common-centroid pairs, one common-centroid bank array with dummies, mirror-symmetric tank routing and a guard ring. signoff/core.toml checks DRC, LVS and one row of the core alone, and plants a bank unit on the wrong bit. signoff/warpnotch.toml simulates the extracted core, and the bank was re-centred for its wiring.
     - signoff/core.toml (drc, lvs, core_centre, the fault), every bench of signoff/warpnotch.toml
     - See the README's results table for the figures on the extracted core.
   * - M1
     - Matching moves the trim (bank and gm_res mismatch) and the comparator offset, but only supply rejection had a mismatch row.
     - major
     - The project's own rows run the centre and loaded Q (measured by the psr bench with the trim bench's measurement, benches/heldac.py) and the comparator offset on the 10 fixed-seed samples. A bit's bank units are m copies and share one mismatch draw, while the bits and the two nodes' banks draw independently, as capbank.sch says.
     - centre_mismatch, q_loaded_mismatch and offset_mismatch rows
     - See the README's results table.
   * - X1
     - The crossings of process, supply, temperature and passives outside the locked corners had not been run.
     - major
     - Each block's shortest bench runs at four crossings with `make crossed` (doc/crossed_corners.md).
     - doc/crossed_corners.md
     - The centre, loaded Q and stability held where they finished; supply rejection missed 35 dB there as at the locked corners. Part of the runs did not finish (listed as crossed).
   * - R8, W3
     - Nothing held the model's centres, test-mode frequency or notch to the transistors, and model_agreement compares only the tone, which a detuned notch hardly moves.
     - blocker
     - The model carries the extracted core's capacitance at every cap code and Q code and against each node's DC differential, and its blocks' large-signal curves. The agreement bench compares the model's held-state centre and test-mode frequency with the extracted core at the codes of the nominal die's trims, as rows of the project's own within 0.3 %.
     - centre_delta and testmode_delta rows of the agreement bench
     - See the README's results table. make notch, which compares the notch of the running loop, has not been run at 4096 bits.
   * - W2
     - With boost low, a 101 MHz interferer on the input toggles the comparator and passes for an oscillation in the Q procedure.
     - blocker
     - Not fixed in the circuit. The model bench runs the procedures with the interferer, as the SNDR row requires, and prints the thresholds of the procedure without it beside them. The row sndr_quiet judges a die trimmed with no input.
     - model bench (sndr and sndr_quiet rows, q_threshold and q_threshold_quiet figures)
     - Confirmed on the model at every corner: the trims with the interferer leave the SNDR row at 12 to 41 dB in the CI run of commit 709cf20 (listed as warpnotch:spec:sndr and interferer).
   * - R11
     - ``make sim`` stopped on a clean machine for want of matplotlib, and wrote its plot over a committed file.
     - major
     - ``make sim`` installs matplotlib from PyPI where Python lacks it, and writes its plot to build/spectrum_tt.png.
     - ``make sim`` on a clean clone with an empty HOME
     - See the README's run-time section.
   * - R9, W4
     - The model and agreement benches would take CI past 180 CPU-minutes.
     - major
     - The agreement bench runs 64 + 96 transistor cycles instead of 320, and the model fault is aimed at the model bench's sndr_quiet figure, so its rerun runs no long transistor transient. The budget itself is now a ratio to commit b8ba282 (R17, V4).
     - the CI run's CPU time, the README's table
     - See the README's run-time section.

   * - W5
     - A count that drops the last transition, or a window of 255 clocks, stays within one count of a frequency's estimate and biases a 16-window sum by 8 of 2048 (0.39 %).
     - major
     - The counter's bench (benches/testctl_tb.sv) checks each window's count against the exact number of transitions that it drove, and the exact 16-window sum, with the model's bit and with bits of its own. The planted fault drops each window's last transition.
     - logic_bench row and the planted counter fault
     - See the README's results table. In scratch runs of the bench against eleven faulty versions of testctl (a 255-clock window, 63- and 65-clock starts, a kick on every window, a 2-clock kick or done, the last transition dropped or counted twice, and others), every version failed, with 17 to 25267 mismatches.
   * - R17, V4
     - CI's CPU time depends on the machine (commit b8ba282 took 150 CPU-minutes on one and 330 on another) and had passed its budget, and the counter, the flow and later work add to it.
     - major
     - The budget is a ratio: the clean-clone ``.ci/run`` takes at most 0.8 of what commit b8ba282 takes on the same machine. The test-mode transient gets back the truncation-error factor that ngspice cuts for its XSPICE bridges and runs at 1e-3, the modulator transient at 2e-4, start-up at 7e-4, and the agreement bench's test-mode transient at 1e-3 and 50 ps. The held-state searches start their operating-point transients from solved code pairs. The limiter fault reruns one corner. The README's table gives every bench's CPU-minutes and an estimate for later work.
     - the clean-clone CI run's CPU time (/usr/bin/time) against b8ba282's on the same machine, the README's table
     - See the README's run-time section.
   * - V5
     - Looser tolerances had been judged at tt and ss_hot alone, while a growing tank at ff_cold had hidden its growth at 1e-3.
     - major
     - Each relaxed transient was run at all four locked corners, at the codes its bench picks, and held to stated bounds (tone 0.05 dB, test-mode frequency 0.05 %, test amplitude 0.5 mV, start-up time 5 ns, the count unchanged). The agreement bench's tone transient, which moved more at every looser setting tried, keeps 1e-4.
     - doc/failures.md, "Long transients at looser tolerances"
     - Every figure of the relaxed settings that were taken stayed within its bound at every corner (scratch runs against the clean-clone CI run of commit b8ba282).
   * - R13
     - The noise near the running loop's notch lies flat, and the Q trim does not move it, so a model without its cause reads the SNDR row high.
     - blocker for margin
     - Diagnosed in part. Scratch transistor runs at ss_hot found two causes (doc/failures.md): the tank's centre falls with the node amplitude, so the shaped noise pulls and moves the notch, and the real DACs add a floor that stays when the swing is halved. The model carries the tank's large-signal curves and the DACs' charge by their last two decisions. Neither cause is fixed in the circuit.
     - make notch against the model at the same codes
     - make notch has not been run (listed as notch and notch-floor).
   * - Q1
     - Near-zero-offset dies are trimmed by the tank's noise ring to Q code 0 to 3.
     - blocker
     - Latch hysteresis, about 5 mV, with test high and boost low.
     - sndr_quiet on dies at 0, ±0.2 mV
     - Met at every corner (CI run ab40caa).
   * - D1
     - The README's centre and Q rows read as the trim procedure's codes, and start-up as any bias ramp.
     - minor
     - Rows name the .ac search's codes and start-up's bias and settling conditions.
     - README results table
     - Documents only.
