# Design failures

Each entry is a failure met while building warpnotch, with its cause and the fix that went in. The figures come from schematic simulations at single corners, run with `signoff sim` while designing on the revision of that day, unless a CI run is named.

## Loop oscillated at fs/4 in the first loop model
The first behavioural model of the loop fed the DAC pulses back with the sign of ordinary negative feedback, and the bitstream locked into a 1100 pattern with the resonator nodes growing past a volt. For an NTF of 1 + z^-2 the sampled DAC response must be +[0, 0, 1, 0, -1, ...], because z^-2 is -1 at fs/4. The DACs now push node A and node B in the direction of node B's sign at the decision, and the model and the transistors agree on it.

## Tone 5 dB high with the planned DAC currents
With 25 µA and 30 µA DACs the first transistor transient read the tone 5 dB above the input. The loop model had taken each DAC as plus and minus I on both sides, while a steering DAC sinks I from one side only, which is I/2 per side differentially. The DACs were raised to 40 µA and 48 µA, and the 100 MHz tone then read within 0.6 dB of the input at tt.

## Tank oscillated with no negative conductance
The first resonator measured a Q of 7 at 130 MHz with the Q-trim off, and the phase rose through the peak. The cascode node of each gm_res adds about 90 ps of delay, which is 3.3 degrees at 100 MHz and acts as about -50 µS on each node. A MIM across the degeneration resistor gives a matching phase lead. It was first 108 fF and is now 63 fF (see the ff_cold entry below).

## Common-mode loops near oscillation
With 160 µm by 2 µm PMOS loads and plain sense pairs the common-mode loops had 1.7 degrees of phase margin at 36 MHz, because the loads' gate capacitance put a pole at the mirror node below the loop's unity-gain frequency. Each node's load is now split into a fixed share from vbp (l = 3 µm, its gate a quiet node held to vdd) and a small controlled share at l = 1 µm, so the mirror node carries little capacitance. The sense pairs have split tails with rppd degeneration. The margin is over 60 degrees at every locked corner.

## Node common modes 110 mV apart
Only node A carries the input stage's current, so one load ratio cannot serve both nodes, and with a degenerated sense pair the common modes sat 110 mV below and 144 mV above vcm. The input stage now steers its tails into its own cascodes in test mode, so node A draws the same current in both modes, and a cascoded balance sink in the DAC cell draws the matching current from node B. In the stability bench's operating point, run while designing, both common modes then sat within 10 mV of vcm at tt and within 45 mV at the other locked corners.

## Q code chosen at the wrong cap code
The first trim search chose the Q code at a fixed cap code and then moved the cap code, and the loaded Q at the final codes read 203. Q near the top of the trim range is steep in the cap code as well. The benches now search the cap code first and the Q code at the chosen cap code.

## Search state lost between analyses
In ngspice every analysis opens a new plot, and vectors made in one plot were not found after a reset, so the code searches ran with empty codes. The search state is now kept in the const plot and each result is copied there before the next step.

## Node common modes ran apart at ss_hot
At ss_hot the modulator's output stuck high after some 60 ns while node A's common mode rose to 0.84 V and node B's fell to 0.52 V. The two nodes form a common-mode loop of their own: a low node B starves the tails of the gm_res that it drives, which then draws less from node A, and so on. Three changes broke it. vcm was raised by 30 mV, the tail bias density was halved (2.5 µA per µm at l = 1 µm) to lower the tails' saturation voltage, and the common-mode sense pairs were given 50 µA tails and more degeneration, because the plain pairs rectified the node swing into a common-mode error.

## Phase lead over-compensated at ff_cold
The 108 fF lead capacitor that cancelled the cascode pole at tt left the tank with a loaded Q of 7 at ff_cold, where the rppd and the cascodes are both faster. With 63 fF the Q-trim search lands between Q 63 and 84 at the four locked corners in CI.

## Supply rejection 28 dB
The first DAC driver rail had a 1 kOhm, 1.35 pF filter, which is only 3 dB down at 100 MHz, and the psr bench read 28 dB at tt. The filter became 4 kOhm and 5.4 pF and the bench read 55 dB at tt, but that run held the latch state through a .nodeset that ngspice ignored (see below), so the DAC state was undefined. The figure with a defined state is in the entry on supply rejection short of 35 dB.

## Growing tanks passed as stable
The trim search first flagged a growing tank by a phase crossing of -90 degrees on the way up, but a growing tank's phase rises towards +180 degrees from the start, so it was never flagged and an oscillating code was kept. The benches now flag a crossing of +90 degrees.

## Q code overshot with a coarse sweep
With 300 points a decade the search's bandwidth estimate was too coarse for a Q above 50, and the final Q came out at 206 and 433. The Q search and the final measurement now sweep 2001 points from 90 to 110 MHz.

## Latch state not held in .ac
A .nodeset on out and qb did not survive the operating point. The set-reset latch and both retiming slaves are bistable while the clock is low, and the plain operating point in ngspice fails its first Newton pass on this circuit and falls back to gmin stepping, which ignores node sets. It left the set-reset latch metastable at 0.63 V and both slaves low, so out and qb were both high, DAC2's switches were both off and its cascode node collapsed. Node sets on every latch node did not help for the same reason. The .ac benches now set initial conditions on every latch node (benches/state.inc) and find the operating point by a 1 µs transient from them (`optran`), which keeps the set state. Each bench prints the DAC gate levels of both states (out high, out low) and withholds its figure in an invalid state. In valid states the centre at tt moved from -0.89 % to -0.71 % at the same codes and the supply rejection fell from 30.4 dB to 26.7 dB at tt and from 35.1 dB to 15.8 dB at ff_cold.

## Oscillating codes accepted after the transient operating point
With the operating point found by a transient, a code whose tank grows ends that transient in the middle of a large oscillation, and the .ac is linearised at that instant. At tt, Q code 16 then showed a peak at 88.7 MHz with a Q of 20 and passed the Q search. The searches now run a 40 ns transient after the operating point and reject a code whose tank still rings by more than 1 mV. Settled codes ring by 10 µV or less (tt, Q code 6), and Q code 16 rang by 0.7 V.

## Test-mode count pulled low by gm_res compression
With the weak-inversion boost pair the test-mode oscillation at tt settled at 66 mV per side and 97.90 MHz, 1.46 % below the .ac centre of 99.35 MHz at the same code (code 14, Q code 0, transient without the counter). The offset grows with the square of the amplitude, and extrapolates to the .ac centre at zero amplitude. A DC sweep of one gm_res gave a large-signal transconductance of 0.986 of its small-signal value at 132 mV differential, which accounts for it, and 0.967 at 100 mV differential at ss_hot, where its tails have less headroom. At the trimmed Q code the same pair settled at 116 mV per side and 4.0 % low. A cross-coupled pair in weak inversion cannot hold a small amplitude with margin to start, because its amplitude is about 93 mV differential times its excess over the tank's loss. The boost pair was taken out of negres. The preamplifier now carries a limiter pair whose gates take its outputs (a gain near 4) and whose drains sit on node B, so it switches fully at a few millivolts and its tail current sets the amplitude against the trimmed tank's loss. testctl kicks for one clock instead of two, which starts the tank near that amplitude. With a 0.5 µA tail, at tt, code 14 and Q code 6 (transient with the clock, without the counter or the interferer) the oscillation held at 30 mV per side and 0.4 % below the .ac centre, but at ss_hot it decayed (see the entry on ss_hot below). The tail is now 0.8 µA (0.6 µm by 2 µm), which held 21 mV per side at ss_hot without the interferer.

## Test-mode tank away from the held-state .ac centre at ss_hot
At ss_hot (code 3, Q code 23) the held-state .ac centre is 102.08 MHz, while the test-mode tank rings at 99.6 MHz with no input tone, 2.4 % lower. At Q code 0 the same code peaks at 99.89 MHz, so the difference is the Q-trim pair's contribution. A held DAC state sinks its current from one node of each pair, which leaves node A with about 50 mV and node B with about 40 mV of DC differential (tt). That shifts the current split of the rppd-degenerated Q-trim pair, and with it the reactive part of its conductance, which the balanced test-mode tank does not see. The running loop averages the DAC current to a small differential, so neither figure is yet known to be the loop's own centre. At ss_hot the limiter did not sustain the oscillation either (30 mV falling to 7 mV per side over 600 ns), and with the 101 MHz interferer the decaying tank was pulled from 98.6 MHz to 101.1 MHz. The testmode bench read -0.91 % at ss_hot and +0.67 % at ss_cold, both towards the interferer, with 12 to 17 mV per side. This is open (see signoff/pending).

## Supply rejection short of 35 dB at three corners
With the DACs parked the supply reaches node B 120 dB down, so the path runs through the active DACs. The driver rail was given a second filter section (40 dB down at 100 MHz) and vbn, vcas and vcm larger decoupling, which moved the figure little. The tank nodes carry 14 to 23% of the supply ripple as common mode at 100 MHz, and the DAC's one-sided current makes the nodes asymmetric enough to turn part of it differential. The drain junctions of the PMOS loads to their n-well are the likely common-mode path, but the path was not isolated. Filtering the loads' n-well gave 41 dB at tt but 28 dB at ff_cold, so it was taken out again. The row stays open with 23 dB at ss_hot in the CI run of 013b12e.

## Supply rejection in valid held states
The earlier figures were taken in invalid states. In valid held states, with the limiter in place and the boost pair gone, the psr bench reads 26.8 dB at tt, 20.8 dB at ss_hot, 23.9 dB at ss_cold and 35.2 dB at ff_cold, and 25.8 to 27.1 dB over the 10 samples at tt (local `signoff run` of commit be88b3a, schematic). This is the baseline for the third attempt. The third attempt shortened the common-mode loop's control devices and the controlled share of the loads in cmfb from l = 1 µm to 0.5 µm. It read 28.8, 22.2, 27.2 and 34.0 dB at the four corners and 28.0 to 28.8 dB over the samples (scratch runs of `signoff sim` on the psr bench), so ss_hot stayed 13 dB short and ff_cold fell below 35 dB. It was not taken in. The row stays open with 20.8 dB at ss_hot.

## Supply ripple turned differential by the load conductance
In a valid held state the DACs sink their current from one side of each node, and the resonator holds that as a static differential of 55 mV across node A and 45 mV across node B at ss_hot. The PMOS loads of cmfb have 0.35 to 0.40 V across them there, so the device on the higher node sits near the edge of saturation, and the controlled share (M9, M10) draws 65 µS from the supply ripple on that side against 37 µS on the other. The ripple across the loads therefore drives a differential current straight into the tank. Current probes at every block pin at ss_hot found 9.9 µA per volt of supply entering node A differentially from the controlled share and 6.1 µA from the fixed share (M13, M14), against 3.6 µA or less from each transconductor and the DACs. At ss_hot and ss_cold vctl also sat at 0.31 to 0.35 V, which left M2 and M4 of the sense pair in triode with 0.1 V across them, so vctl followed vdd by only 82 % on node B at ss_hot. Balancing the DACs' DC current with ideal sources, as a diagnostic on the revision before commit 14320e0, took the static differential to 5 mV and raised the figure at ss_hot from 20.9 to 27.6 dB at the same common-mode ripple.

The table gives each supply path alone, fed from its own source in a scratch deck at the psr bench's codes on commit 14320e0 with out high (the other state agrees within 0.1 dB). Input-referred is the path's transfer to bp - bn over the input's, at 100 MHz. A load share and its own bias generator nearly cancel, so single rows exceed the total, and the last two rows of each corner give what is left. gm_res, capbank and negres have no device on vdd.

| Path | Corner | Fraction of total | Input-referred (dB) | Phase (deg) | Common mode A (%) | Common mode B (%) |
|---|---|---|---|---|---|---|
| all supplies | ss_hot | 1.00 | -20.8 | -143 | 27.4 | 25.6 |
| bias, vbp generator (M2, C1) | ss_hot | 0.75 | -23.3 | 114 | 23.0 | 23.6 |
| bias, replica source (M3) | ss_hot | 0.28 | -31.9 | 173 | 4.4 | 4.3 |
| cmfb, fixed load share (M13, M14) | ss_hot | 1.39 | -18.0 | -73 | 25.6 | 25.3 |
| cmfb, controlled load share (M9, M10) | ss_hot | 3.22 | -10.6 | -55 | 87.4 | 100.4 |
| cmfb, sense loads (M7, M8) | ss_hot | 3.60 | -9.7 | 133 | 74.5 | 78.9 |
| gm_in | ss_hot | 0.04 | -49.4 | 94 | 1.2 | 0.3 |
| dac | ss_hot | 0.01 | -60.3 | -70 | 0.0 | 0.0 |
| preamp | ss_hot | 0.00 | -70.7 | 96 | 0.4 | 0.9 |
| latch | ss_hot | 0.00 | -82.5 | 102 | 0.0 | 0.0 |
| clkbuf | ss_hot | 0.00 | -172.4 | -63 | 0.0 | 0.0 |
| M7 to M10 together | ss_hot | 0.63 | -24.7 | -177 | 21.6 | 23.2 |
| M13, M14 with the bias cell | ss_hot | 0.63 | -24.9 | -105 | 6.4 | 5.7 |
| all supplies | ff_cold | 1.00 | -35.3 | 135 | 13.1 | 12.3 |
| bias, vbp generator (M2, C1) | ff_cold | 0.82 | -37.0 | 149 | 24.9 | 24.3 |
| bias, replica source (M3) | ff_cold | 0.86 | -36.5 | -158 | 5.6 | 5.5 |
| cmfb, fixed load share (M13, M14) | ff_cold | 1.26 | -33.2 | 4 | 28.0 | 27.3 |
| cmfb, controlled load share (M9, M10) | ff_cold | 3.21 | -25.1 | -4 | 93.8 | 104.5 |
| cmfb, sense loads (M7, M8) | ff_cold | 3.79 | -23.7 | 167 | 91.9 | 102.5 |
| gm_in | ff_cold | 0.03 | -67.0 | 73 | 1.2 | 0.3 |
| dac | ff_cold | 0.08 | -57.7 | -65 | 0.0 | 0.0 |
| preamp | ff_cold | 0.03 | -64.9 | -102 | 0.2 | 0.8 |
| latch | ff_cold | 0.00 | -85.4 | 95 | 0.0 | 0.0 |
| clkbuf | ff_cold | 0.00 | -187.2 | 49 | 0.0 | 0.0 |
| M7 to M10 together | ff_cold | 0.78 | -37.5 | 130 | 7.4 | 7.3 |
| M13, M14 with the bias cell | ff_cold | 0.30 | -45.6 | 142 | 5.0 | 4.6 |
| all supplies | tt | 1.00 | -26.8 | 167 | 17.7 | 15.6 |
| bias, vbp generator (M2, C1) | tt | 0.55 | -32.0 | 138 | 24.6 | 24.7 |
| bias, replica source (M3) | tt | 0.39 | -35.1 | -173 | 4.8 | 4.9 |
| cmfb, fixed load share (M13, M14) | tt | 0.79 | -28.8 | -42 | 27.6 | 27.3 |
| cmfb, controlled load share (M9, M10) | tt | 1.94 | -21.1 | -34 | 92.7 | 104.6 |
| cmfb, sense loads (M7, M8) | tt | 2.82 | -17.8 | 148 | 89.3 | 98.7 |
| gm_in | tt | 0.03 | -57.7 | 83 | 1.3 | 0.3 |
| dac | tt | 0.02 | -58.8 | -68 | 0.0 | 0.0 |
| preamp | tt | 0.01 | -66.1 | 169 | 0.3 | 1.0 |
| latch | tt | 0.00 | -84.3 | 101 | 0.0 | 0.0 |
| clkbuf | tt | 0.00 | -176.7 | -38 | 0.0 | 0.0 |
| M7 to M10 together | tt | 0.88 | -27.9 | 150 | 10.8 | 10.4 |
| M13, M14 with the bias cell | tt | 0.30 | -37.3 | -134 | 6.2 | 5.6 |

Shortening M7 to M10 from 1 µm to 0.5 µm lifted vctl by 0.1 V, brought M2 and M4 back into saturation and made vctl follow vdd within 1 %. It read 28.8, 22.2, 27.2 and 34.0 dB at tt, ss_hot, ss_cold and ff_cold and 28.0 dB for the worst sample at tt, with stability margins of 90 and 81 degrees (ss_hot, ff_cold) and the trim rows met at tt and ff_cold. At ff_cold the shorter devices' output conductance moved the Q code from 2 to 4, and the figure there falls with the Q code. Wider controlled devices (22.0 and 23.4 dB), shorter fixed devices (20.4 dB) and a capacitor from vctl to vdd (18.5 dB) did no better at ss_hot in scratch runs on the revision before 14320e0, and a larger fixed share lifted the node common mode until the Q search failed. No load size within the drain headroom at 1.08 V removes the conversion, so 35 dB needs a smaller static differential on the tank in the held state, or more headroom for the loads.

## Modulator codes from a held state
With its code search in a valid held state, the modulator bench chose code 4 and Q code 23 at ss_hot, and the running loop's tone read -2.82 dB, outside the 2.5 dB row (local `signoff run` of commit be88b3a). The held state's DC differential weakens the Q-trim pair there (see the entry on ss_hot below), so the Q code it picks sits close to oscillation for the running loop, whose DAC current averages out. A search in test mode could not measure Q, because gm_in's parked pair shapes the input's path to the tank, and a search on the growth threshold flagged every code, because the balanced tank still rang by more than 1 mV after the 1 µs operating-point transient. The modulator bench therefore keeps its earlier search from the plain operating point, whose retiming outputs are not a valid state. Its codes are to come from the count procedure once the model runs it.

## Test-mode amplitude not bounded over the corners
With a 3 µA boost tail the tank at ss_cold only rang down from the kick (2.7 mV), and the count read 2.3% high. With 7.5 µA it settled at 110 mV at tt and 187 mV at ff_cold, and the count read 4.1% and 9.2% low. At 5 µA the count is within 1.8% at tt, ss_hot and ss_cold but 4.5% low at ff_cold, where the swing is 144 mV (CI run of 013b12e). At qtrim 0 the tank's loss differs by about a factor of two between the corners, so one tail cannot both start the ss corners and hold ff_cold under 90 mV. The row stays open.

## Cap search on an oscillating tank
The first cap search ran at Q code 16, where the tank already grows at tt. Its phase never fell through -90 degrees, so every centre measurement failed and the search walked down to code 0. The cap search now runs at Q code 0.

## Bank span at the ends of the code range
After the load and bias changes ss_hot needed code 0 (centre 2.5% high) while ff_cold needed code 31. The unit went from 27 to 31 fF and the fixed part was moved twice, and the CI run of 013b12e picks code 3 at ss_hot and code 28 at ff_cold.

## Common-mode loop starved by long sense devices
Sense devices of 2 µm by 2 µm needed more gate voltage than vcm left for their tails, the tails fell into triode, and node A settled at 0.1 V. The sense devices went back to 8 µm by 0.5 µm.

## Bench results lost after linearize
In ngspice `linearize` opens a new plot, so the power measure in the modulator deck and the echoed figures of the test-mode deck found no vectors when they came after it. Every figure is now measured and printed before the waveforms are linearized and written.

## Test-mode offset follows the tank's common mode at ss_hot
Scratch .ac runs at ss_hot, cap code 4 and Q code 23, on the schematic of commit 058a401, separated the parts of the test-mode offset. Ideal current sources were used only as probes. The held normal state peaks at 99.50 MHz with Q 77. Nulling its DC differential with ideal currents moves it to 100.30 MHz (Q 170). Parking the DACs alone gives 96.49 MHz, steering gm_in alone 100.40 MHz, and the full test mode 98.34 MHz (Q 39). The operating points show why. In the held state the cascode of gm1 on the low side of node B is 57 mV into triode and the gm_res input devices sit at the edge of saturation, and node B's common mode is 117 mV under vcm, because the cmfb loop's transconductance is only about 0.6 mS. The 40 and 48 µA DAC currents that test mode parks therefore move the node common modes by 30 to 120 mV between the modes, and with the stack at its edge the centre moves with them.

## Parked DAC current kept on the tank
To give test mode the DC currents of normal mode, the DAC gate drivers were changed to NAND gates that turn both switches on when parked, and the vdd dummies were removed. At ss_hot the test-mode centre then sat 1.71 % above the held normal centre instead of 1.17 % below it, and the test-mode Q fell from 39 to 22, because two on switches that share a source load the tank differentially. Cascoded sinks in gm_in and in the balance sink, switched on by test and each taking half a parked DAC current, avoid that load. They gave +1.70, +0.81 and +0.54 % at ss_hot, tt and ss_cold (a spread of 1.16 % against 1.52 % before) but raised the test-mode Q to between 96 and 553, away from the tank that the Q procedure is meant to measure. Neither change was taken in (scratch runs on commit 058a401).

## Headroom rebalanced at ss_hot
The third attempt on the test-mode offset widened the gm_res cascodes to 80 µm, the cmfb control devices to 80 µm and its sense loads to 40 µm, raised the fixed load share to 204 µm, cut the balance sink to 35 µm and the vcas resistor to 44 µm, and kept the test-only sinks above. Every core device was then saturated at ss_hot in both modes, with the node common modes within 10 mV of vcm. The test-mode centre still read +1.86, +0.24, +0.66 and +2.2 % from the held normal centre at ss_hot, tt, ss_cold and ff_cold. At ff_cold the held state latched at Q code 8, with 160 to 320 mV of DC differential. The nulling runs above show the cause. A held state puts about 25 mV of DC differential on each node, the DAC current over the resonator's DC transconductance, and that moves the small-signal centre by 0.8 to 1.2 % by itself, the same in both states, wherever a device is near its edge. The change was not taken in. The testmode row stays open after this third attempt, with -2.64 % at ss_hot as its best figure.

## Tank wiring of the first floorplan
The first drawing of the core was a tall column with the tank nets run on long metal3 tracks out to metal4 spines at the sides. Each tank net carried 195 to 249 fF of extracted wiring, about ten times the 20 fF estimated on the schematic, with 10 fF between an and bp but almost none between ap and bn. The core alone resonated 19 % low at every corner (core_centre: 81.5 MHz against 100.0 MHz on the schematic at tt). The floorplan was redrawn with node A's blocks below the bank, node B's above it and the tank spines near the centre line. That left 122 to 130 fF on each net with symmetric coupling between the nodes, and the bank was re-centred for it.

## Finger-by-finger extraction too slow to simulate
Magic extracts every drawn finger as its own transistor, so the extracted core held 512 MOS instances against about 120 in the schematic, and one trim run at tt took 24 minutes instead of 4. Merging each device's fingers into one instance with ng summed was not equivalent: PSP places the junction edges of ng fingers differently, and the tank moved from 97.0 to 101.4 MHz at tt. Fingers that are alike in every net and parameter are now written as one instance with m (layout/merge.py), which reads 97.03 MHz and Q 135.2 in both netlists in an .ac run at tt. A trim run at tt on a merged netlist of the later floorplan took 5.5 minutes.

## Bank span after the re-centring
The first re-centre only shrank the fixed part, which put ss_hot at code 3 but needed code 32 at ff_cold, and ss_cold's Q search ran to Q code 31. A 34 fF unit with a 15.9 µm fixed part brings ss_hot to code 3 and ff_cold to code 28 on the extracted core. ss_cold still takes Q code 31, the top of the Q trim, where its loaded Q is 68.6, so a die there has no Q code to spare.

## Test-mode bench stopped on the extracted core
The CI run of commit f48265b gave no test-mode figure at any corner. The bench measured gm1's tail by its schematic name (xdut.xcore.xgm1.s1), which the flat extracted core calls xgm1_s1, and the failed measure stopped ngspice. The bench now takes the name that the netlist it is given contains, and stops with an error if it finds neither.

## Cap-bank fault no longer caught
In the same run the planted fault that wires the bank's MSB switches to bit 3 left every centre row passing, because the benches simulate the extracted core and a schematic change does not reach it. The fault moved to signoff/core.toml, where the core's LVS fails on it.

## Test-mode amplitude at the slow corners on the extracted core
On the extracted core, at the trimmed Q code, the limited test-mode oscillation at ss_hot and ss_cold peaks near 23 mV per side about 450 ns after the kick and falls to 8.4 and 11.4 mV by the end of the window (CI run of commit 5f6dd71). The counts are still within 1.8 % of the .ac centre, but the test amplitude row misses there. On the schematic the same corners held 24.7 and 29.2 mV (CI run of commit fd90f95).

The cause is the 101 MHz interferer, not a decay. The envelope of node B in those runs, as the peak of each 50 ns, falls from 32 to 8 mV, rises to 23 mV and falls to 6 mV again at ss_hot, a beat of about 550 ns, near the 510 ns period of the 1.96 MHz between the free oscillation (99.04 MHz, below) and the interferer. The same transients rerun with the input tone removed, codes and everything else alike (scratch runs on the CI folders of commit 5f6dd71), settle at 17.0 mV per side at ss_hot and 17.6 mV at ss_cold and stay there to the end of the window. So the limited oscillation is steady but small at the slow corners, about 17 mV against the 22 mV of the row, and the interferer adds about 7 mV at node B through gm_in's parked pair, which the end-of-window peak catches at a minimum of the beat. The interferer also pulls the oscillation: at ss_hot the crossing frequency over the counting window read 99.72 MHz with the tone and 99.04 MHz without it, 0.69 % towards 101 MHz; at ss_cold 98.97 against 99.08 MHz. The row stays open. What would close it: less of the interferer on the tank in test mode (the parked pair's gate-drain capacitance cancelled by a cross-coupled pair of dummies, a change of the drawn core), and more limiter current at the slow corners without more amplitude at tt, where the oscillation still grows through the window to 50 mV.

## Limiter tail raised for the slow corners
To lift the slow corners' test amplitude over the 22 mV row, the limiter tail (ML4 in the preamplifier) was widened from 0.6 to 0.9 µm at the same length, for about 1.5 times its current. The test-mode transients of the CI run of commit 5f6dd71 were rerun with it, at their codes and with the interferer (scratch runs, extracted core). At ss_hot the peak of node B per side over the last 50 ns rose from 6.4 to 27.6 mV, but the stronger oscillation was no longer pulled up by the interferer, and the crossing frequency of the counting window fell from 99.72 to 98.67 MHz, 2.3 % under the held-state centre of 101.0 MHz, outside the ±2 % testmode row. At tt the amplitude rose from 50 to 60 mV per side and the crossing frequency fell from 99.60 to 99.35 MHz, and at ff_cold from 35 to 44 mV and from 100.64 to 100.36 MHz, both by gm_res compression. The change was not taken in: more limiter current alone trades the test amplitude against the count's accuracy at every corner.

## Operating-point transients at a relaxed tolerance
To shorten CI, the 1 µs operating-point transients of the held-state .ac benches were first run at 1e-3 tolerance with 20 ns steps. At tt the trim and testmode runs then stopped with "Transient op failed, timestep too small" on the Q codes whose tank grows (Q code 12 at code 11 in the testmode bench, and in the trim run at tt), and with the whole deck at 1e-3 (1 ns steps) a growing tank at ff_cold, Q code 8, rang by 0.15 mV in the 40 ns ring check instead of the 0.41 V it reaches at 1e-4, so a looser tolerance hides growth. The transients now keep 1 ns steps and run at 1e-3 only where no ring check follows; the one before each ring check keeps 1e-4. At tt and ff_cold this gave the same .ac peaks and loaded Q within 0.01 % (scratch runs on the CI folders of commit 5f6dd71), and the CI runs of commits a6e5176 and 5850960 gave the figures of 5f6dd71.

## Drawn sizes copied into the layout script
The first layout script kept its own table of device sizes beside the schematic. It drew each negres pair device as two 2 µm fingers, where the schematic had one 4 µm finger, and LVS passed because it merges parallel fingers before it compares widths. The script now reads every size from build/core.spice, and the negres pair devices are two fingers in the schematic too. The extracted netlist came out identical to the one of the CI run of commit 5f6dd71.

## Bank bottom plates left charged by the transient operating point
The first model of the tank, built from the extracted core with both tank nodes driven by sources, read its held-state centre 0.28 % under the trim bench's .ac at tt (99.52 against 99.80 MHz at codes 12 and 8). Bisecting the difference between the two circuits found no device or connection that differed. It was the operating point. The .ac benches find theirs by a 1 µs transient from initial conditions (benches/state.inc), and in that transient the bottom plate of every unit whose switch is off is charged by its cap_cmim as the tank nodes rise, and stays there: 0.38 to 0.54 V at tt. Such a node has DC paths only to ground, through the off switch's channel and junction, so its DC level is 0 V, which a Newton operating point finds. The off switches' junction capacitance differs between the two levels, and the centre at codes 12 and 8 moved from 99.80 to 99.52 MHz. The same circuit with the DAC's inputs held by sources read 99.795 MHz from the transient operating point and 99.52 MHz from a Newton one (scratch runs at tt on the extracted core of commit f3c3dd5). On a die the plates leak to 0 V within microseconds to milliseconds of power-up, so the Newton level is the one that the running loop and a trimmed die see. The test-mode and modulator transients start from a Newton point too, so part of the offset that the testmode and residual_bound rows charge against the held-state centre comes from the bench's own operating point. The model and its comparison with the transistors use the Newton level, and so, since the next entry, do the held-state .ac benches.

## Held-state .ac benches on the transient operating point
The trim, psr and testmode benches found the operating point of every .ac run by a 1 µs transient from the held state's initial conditions, which left the off bank units' bottom plates charged (the entry above) and took about 3.5 s of each run's 4 to 5 s, three or four times a run. Their .ac runs now share benches/heldac.py. It finds each held state once by that transient and writes every node's voltage out (`wrnodev`); later runs start a Newton operating point from those voltages as node sets on every node, which keeps the latch state where node sets on the latch nodes alone did not (the entry "Latch state not held in .ac"), and finds the plates at 0 V. Each run keeps its own node voltages for the next, which starts from the nearest code pair solved so far whose tank decays. Where Newton from another code pair's voltages loses the state, as it did at tt from Q code 0 to Q code 16, whose tank grows, and from there to Q code 8, the bench finds the state at those codes by the transient and runs again; a state lost then is an error. A growing tank shows as a phase that rises through +90 degrees across the peak, now at a Newton point, so the 40 ns ring check of the entry above is gone. At tt the trim took the same codes as before (12 and 8) and read the centre of state 1 at 99.524 MHz (-0.476 %) where the transient operating point read 99.80 MHz, and the psr bench read 30.9 dB in state 1 and 26.4 dB in state 0, as before (scratch runs of the working tree at tt on the extracted core). A trim run took 2.6 minutes of CPU, with six other simulations on the machine.

## Interferer taken for an oscillation by the model's Q procedure
On the model at tt, with the comparator offset at its mean (-1 mV) and the 101 MHz interferer at -6 dBFS on the input, every Q code counted 128 to 130 in each of the four windows after the kick, so the Q procedure stopped at code 0 and the long run at those codes read 34.7 dB (scratch runs of the model on parameters from a scratch characterisation at tt). Without the interferer the counts at codes 0 to 8 came from the tank's thermal noise (44 to 124, changing from window to window), and the first code that toggled in all four windows was 10. The interferer reaches node B through gm_in's parked pair (2.7 µS from the input to node A in test mode, against 136 µS in normal mode). This is the failing case of the review's W2 on the model. The model bench prints both thresholds and judges the SNDR row at the codes of the procedure with the interferer, as the row requires. The cure is in the circuit, by taking the input off the tank in test mode.

## SNDR row with the interferer on the input
The SNDR row trims each die with the 101 MHz interferer at -6 dBFS on the input, and on the model it failed at every corner (the entry above; clean-clone CI run of commit 709cf20: 21.6 dB at tt, 40.7 dB at ss_hot, 11.7 dB at ss_cold, nothing measurable at ff_cold). Two attempts went into the trim procedure; each was judged on the model bench's parameters of the working tree at the four corners (scratch runs of the model, both 3-sigma comparator offsets, 65536 cycles; the first row is the model bench itself on the same parameters).

| Attempt | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| procedure as it was (threshold, back-off 2) | 39.8, 21.6 | 43.4, 40.7 | 11.7, 13.1 | 8.1, no tone 10 dB above the noise |
| 1. the tank must also toggle 3 codes either side, its count falling with the code | 49.9, 48.5 | 43.1, 40.7 | 11.7, 13.1 | 44.4, 44.2 |
| 2. as 1, with a back-off of 1 code | 50.7, 48.3 | 43.1, 40.7 | 11.7, 13.1 | 50.0, 48.1 |

Attempt 1 stops the interferer from passing for an oscillation in the Q procedure. At tt the interferer toggled the comparator from Q code 7 at cap code 11, near 101 MHz, but not at code 8, so the check rejected codes 7 to 11 and took 12, the threshold without the interferer. With the comparator offset at its mean (-1 mV) the interferer toggles the comparator at every code with boost low, at 129 counts. The check's first form asked the count to fall by half a count a code, and at Q code 8 the counts three codes either side (130.3 and 126.5 in the mean of four windows) passed it, so that die took 8 and read 44.8 dB; asking one count a code held it at threshold 10 (47.6 dB), while a real oscillation at tt fell by 1.9 counts a code (scratch runs at tt). Attempt 2 is for ff_cold, where one Q code moves the loaded Q from 57 to 122 (trim bench), so the back-off of 2 left too little Q. Neither reaches the slow corners. There no Q code toggles with boost low at a 3-sigma offset, so the top code is taken whatever the procedure, and the cap count with boost high, where the limited oscillation has about 17 mV per side, beats with the interferer's 7 mV: windows lose counts, the sums read low, and the bisection walked to cap code 2 at both slow corners. The third attempt belongs in the circuit, taking the input off the tank in test mode, and has not been made.

## Model's held-state centre at a growing tank
The first clean-clone CI run with the Q procedure's check (commit 8800c8f, stopped after its model bench) read centre_delta at -0.650 % at ss_hot, against -0.095 % before. The check found no threshold for the nominal die trimmed with no input there and took the top Q code, 31, where the procedure had taken 29. At code 31 the model's held tank grows: its ring-down ended at 19 and 143 mV in the two held states, so it reads the centre in compression, while the transistors' .ac reads the small-signal centre. The model now reads the held-state centre at small amplitude: the held state settles at Q code 0, the most damped, then takes the die's Q code with a kick of one step (20 µA for 78 ps into node A), and the mean of the rising and falling crossings' frequencies from 100 to 600 ns gives the centre, a ring of 2 to 8 mV. On the parameters of the CI run of commit 608eca4 it read 101.178 and 101.187 MHz at ss_hot, codes 3 and 31, against the transistors' 101.145 and 101.220 MHz (+0.03 and -0.03 %), and at the other corners it moved by 0.03 % or less (tt -0.12, ss_cold -0.06, ff_cold -0.26 %, scratch runs of the model on those parameters). A first version read the crossings about the fixed point of Q code 0 and found none in one held state at tt, where the fixed point moved by more than the ring; the crossings are now read about the mean of the window.

## Modulator transient at a longer step
A 50 ps step for the modulator bench's transient, as the test-mode and start-up transients now take, moved its tone from -0.18 to -0.26 dB at tt and saved only 10 % of the run, most of which is the code search (scratch runs at tt). The modulator and agreement transients keep 20 ps.

## Model tank composed from the wrong measurements
The first characterisation held each tank node with grounded sources at its common mode, drove both nodes together to measure each cap code and each Q code, and took the cross terms from the reference codes alone. At tt, codes 12 and 8, its linearised tank read 99.07 MHz and Q 66 in the held state, against 99.80 MHz and Q 76 on the transistors (scratch runs on the extracted core of commit f3c3dd5). Three causes were found by measuring the admittance matrix directly at those codes. The grounded sources also held each node's common mode at 100 MHz, which in the held state, with its DC differential, couples back into the differential. The cross capacitance between the nodes moves with the cap code (-10.9 fF at code 16, -6.1 fF at code 12), because the bottom-plate nets of the two nodes' banks couple across the shared array. And the cross conductance moves with the Q code (by 0.5 µS from code 16 to code 8) through the common-mode shift of the trim pair's tail current, which the summed drive charged to the node itself. Q is that sensitive because the net loss of each node is only a few microsiemens. The characterisation now holds each node's differential with a floating source and leaves its common mode to its own loop, drives one node at a time at every cap code and every measured Q code, and measures the change of the admittance with each node's DC differential. The model's held-state centre then read within 0.16 % and its test-mode frequency within 0.15 % of the transistors at tt.

## Model's held tank read as growing
The first ring-down of the model's held state read 42.8 MHz and did not decay. The model was not unstable: its thermal noise, 81 nV/rtHz referred to the input and injected at node A as 11 pA/rtHz, kept the tank ringing at about 2 mV rms, and the crossings of that noise about the last sample gave no frequency. The ring-down and the test-mode comparison now run with the noise off, as the transistors' .ac and transient are noiseless.

## Noise floor at the running loop's notch
Long transistor transients of the running loop read 44 to 49 dB in 1 MHz, and near the notch the noise lay flat instead of falling with the shaping. At ss_hot, cap code 3 and Q code 24, with the -6 dBFS tone on bin 1025 of 4096 (100.098 MHz), the loop read 45.4 dB, its notch lay at 98.87 MHz and its floor at -54.2 dBFS per MHz, where the slope of the shaping alone falls under -62 dBFS per MHz within 0.7 MHz of the notch. The same run with the tone's phase turned by 90 degrees read 43.4 dB, 98.38 MHz and -52.2 dBFS per MHz, which shows the scatter between runs.

Two things fill the notch. The tank's centre falls with the node amplitude, and the shaped noise on the nodes is large and uneven, so the notch sits low and moves from cycle to cycle. At the same codes a kicked tank, with the DAC currents held balanced and the loop open, rang at 101.4 MHz when small, 1.0 % lower at 50 mV per side and 6.6 % lower at 131 mV per side. In the loop, node A carries the tone with 27 mV per side and another 27 mV rms per side of shaped noise, with peaks of 89 mV. The real DACs add a second floor of about -56 dBFS per MHz, which does not fall with the node swing.

| Run, 4096 kept bits | SNDR in 1 MHz (dB) | Notch (MHz) | Floor (dBFS per MHz) | Peak swing of node A per side (mV) |
|---|---|---|---|---|
| transistors, -6 dBFS | 45.4 | 98.87 | -54.2 | 89 |
| transistors, -6 dBFS, tone phase 90 degrees | 43.4 | 98.38 | -52.2 | 86 |
| transistors, -20 dBFS | 36.6 | 100.05 | -57.1 | 69 |
| transistors, half the DAC swing and input | 45.7 | 101.10 | -56.2 | 42 |
| ideal sampler, real DACs, -6 dBFS | 41.4 | 98.47 | -52.1 | 89 |
| ideal DACs and sampler, -6 dBFS | 50.0 | 100.39 | -59.0 | 90 |
| ideal DACs and sampler, half the DAC swing and input | 47.4 | 101.14 | -69.4 | 46 |

With ideal DACs and an ideal sampler the floor fell to -59.0 dBFS per MHz and the notch rose to 100.39 MHz. Halving the node swing of that loop lowered the floor by a further 10.4 dB and brought the notch within 0.25 MHz of the small-signal centre, a quarter of the shift at full swing, as a term in the square of the amplitude gives. With the real DACs and comparator, halving the swing moved the notch the same way but lowered the floor only to -56.2 dBFS per MHz. A tone at -20 dBFS lowered the floor by 2.9 dB, so the floor is not a skirt of the tone. Both half-swing runs read less SNDR than their floors allow, because their notch lies 1.0 MHz above the tone. With an ideal sampler and the real DACs the loop read like the transistors (41.4 dB, 98.47 MHz, -52.1 dBFS per MHz), so the comparator adds neither the floor nor the shift, and the DACs' switching does. The run with ideal DACs and the real comparator did not finish in time, so that part stands on the difference of the two runs.

The Q-trim pair and the bank set little of the centre's shift. The kicked tank at Q code 0 fell by 1.1 % at 50 mV per side, with every bank bit on (code 31) by 0.88 % and with every bit off (code 0) by 1.15 %. The DC transfer of the gm_res pairs accounts for about 0.4 % (describing functions of 0.993 for the pair driven by node A and 0.999 for the pair driven by node B at 50 mV per side), and the rest was not split between the other devices on the tank. At tt, code 12 and Q code 8 the kicked tank fell by 0.67 % at 50 mV per side. The Q code cannot remove either floor, as the review found.

All of these were scratch runs of decks made from the modulator bench, on the extracted core of commit f3c3dd5 (the netlists are the same at bb54af4), with the codes fixed, from the plain operating point and with 64 bits discarded. The half-swing runs drew the DAC current taken out of the switching evenly from both sides as DC, so the operating point stayed. The records were read with measure/notch.py.

Both parts need a fix. The second floor must be traced in the DAC cell first, because it stays when the swing is halved. The path was not isolated. Likely ones are the switches' common source nodes, which move by 140 mV with the data (0.19 to 0.33 V on DAC1), the filtered driver rail, which moves by 30 mV, and DAC1's rising and falling switch crossings, which lie 17 ps apart (a probe run of 80 cycles on the same deck). Each makes the charge of a transition depend on the bits before it. Less node swing for the same full scale, by scaling both DAC currents and gm_in down together, or a more linear tank would then lower the first. The trim must pick the code for the centre at the running loop's amplitude, because the notch moved by 0.75 MHz between the full and the half swing. The model must carry the tank's centre against the node amplitude (1.0 % at 50 mV per side at ss_hot and 0.67 % at tt) to read the floor and the notch's offset.

## Model's running loop optimistic next to the count's code
One run of `make notch` at ss_hot (4096 kept bits at -6 dBFS, Q code 24, the extracted core for the transistors and the model on its own characterisation of that corner) read the transistors at 45.8, 45.4 and 33.8 dB at cap codes 2, 3 and 4, with notches at 99.58, 98.80 and 95.30 MHz, and the model at 50.1, 46.9 and 37.6 dB, with notches at 101.37, 98.94 and 94.91 MHz. The model ranks the codes alike and reads the count's code within 1.5 dB, but not the neighbours within 2 dB. At tt (Q code 8, cap codes 11, 12 and 13) the same run read the transistors at 51.1, 45.3 and 46.6 dB and the model at 51.2, 44.0 and 45.2 dB, each within 2 dB and ranked alike, with notches within 0.8 %. At code 2 the model's notch lies 1.8 % above the transistors'. This entry first put the difference on the tank's centre against amplitude, which the model was said to carry only as about 0.4 % of the 1.0 % that the kicked transistor tank falls at 50 mV per side at ss_hot. That 0.4 % was an estimate from gm_res's DC curves alone, not a run of the model, and it is withdrawn: the model's own tank, kicked by a current step into node A in held state 1 with the noise off, fell by 0.88 % at 49 mV per side at ss_hot (codes 3 and 24, parameters of the CI run of commit 8c9fb76) and by 0.61 % at 51 mV per side at tt (codes 12 and 8, a scratch run of that tree), against 1.0 and 0.67 % for the transistor tank kicked with its DAC currents held balanced, a condition close to but not the same as the held state. What makes the model optimistic at the neighbours at ss_hot is therefore open. The DACs' second floor (the entry above), which stays when the swing is halved and which the model's DAC, with its memory of one previous bit, may not carry, is the next suspect; its path in the DAC cell was not isolated. In the characterisation's pattern run at ss_hot (32 bits, CI run of commit 8c9fb76) the charge of each period scatters about the mean of its class of (previous decision, decision) by 1.10 % rms for DAC1 and 1.20 % for DAC2 (0.53 and 0.71 % at tt). A third bit of history takes that only to 1.00 and 1.18 %, so the scatter is not a longer memory of the bits; leaving out the first 8 periods, which still settle from the start, takes it to 0.62 and 0.91 %. What the rest follows was looked at once: in the same pattern deck at tt with node A swinging 50 mV per side at 100.1 MHz instead of held, DAC1's charge scattered about its class means by 0.44 % rms once a term linear in node A's change over the period (the DAC's output capacitance, which the model's tank already holds) was taken out, against 0.36 % with node A held (24 periods after the first 8, scratch runs). That hints that node A's swing moves DAC1's charge, but 24 periods are too few to name the path, and the driver rail was not tried.

## Agreement bench's code search without an input excitation
A version of the agreement bench that searched its codes as the modulator bench does, by .ac from the plain operating point, took cap code 0 and Q code 31 at every corner in a clean-clone CI run of its working tree, and read the model's tone 16.5 dB under the transistors' at ff_cold. The deck's input sources had no AC magnitude, so every .ac measure of the search failed, and the search, whose measures may fail on a single code, walked to the ends of both ranges. The bench went back to the codes of the model's own trim of the nominal die, which agreed within 0.4 dB at every corner in a local run, and the comparison at the modulator bench's codes was not made.

## Characterisation's operating points on gmin stepping
The characterisation's .ac deck started every operating point from node sets of one reference point (cap code 16, Q code 16, held state 1, normal mode), and 56 of its 149 operating points took 500 to 3500 Newton iterations each, 91839 in all (a scratch run at tt with an iteration count after each analysis). At every measured Q code under 16, where the top bit of the Q trim is off, the node sets of the extracted core's device-internal nodes, the bank switches and the Q-trim pair, which follow the codes, stopped Newton (the codes above 16 took 8 or 9 iterations), and the flipped held state and test mode are too far from the reference for any node set of it. A larger iteration limit (1000) took more iterations, and source stepping in place of gmin stepping failed and fell back to a transient operating point. The deck now runs in three groups, normal mode, the other held state and test mode, each from node sets of its own reference point without those nodes, in 68 CPU-seconds against 228 at tt, idle. With node sets in place, the DC sweeps of node B, which started at -0.3 V, still took about 860 Newton iterations each against 204 for node A's; they now run from 0 to each end from the node sets, and the DC part took 61 CPU-seconds against 88. The parameters moved by 0.7 % of each curve's scale or less. The operating-point deck now prints each group's DAC gate drive and latch outputs (the latch, which only loads the preamplifier here, sits with both outputs high under its weak pulls), and the characterisation stops unless the two held groups drive both DACs fully and the other way round from each other.

## Model's notch fitted about 100 MHz only
The model's half of `make notch` fitted its notch within ±4 MHz of 100 MHz, so at ss_hot, cap code 4, where the model's notch lies near 95 MHz, the run ended in an error and `make notch` exited non-zero. benches/notch_model.py now starts its fit from the density's coarse minimum within 6 MHz of fs/4, as benches/notch_post.py does for the transistors (the function moved to measure/notch.py, with a known-answer test at 95.0 MHz), and code 4 reads 37.6 dB with its notch at 95.13 MHz (a scratch run on the characterisation of commit 8c9fb76).

## Long transients at looser tolerances
To bring CI's CPU time under its budget, each long transient was rerun at the four locked corners at looser settings and compared with the clean-clone CI run of commit b8ba282 on the same machine (reltol 1e-4, the present decks). The bounds were 0.05 dB on a tone, 0.05 % on a test-mode frequency, 0.5 mV on the test amplitude and 5 ns on the start-up time, and a count had to stay the same. Every figure below is from a `signoff sim` run of the bench on the extracted core, with seven other runs on the machine, and the seconds at tt are the CPU time of that whole run, code search included (for the rows at 1e-4, the time span of the run's folder in the CI run, with eight runs at once; for the agreement bench, the span of the one transient).

| Bench, setting | tt | ss_hot | ss_cold | ff_cold | CPU-s at tt | Taken |
|---|---|---|---|---|---|---|
| modulator tone (dB), 1e-4 | -0.179 | -0.927 | 1.138 | 1.308 | 492 | |
| modulator tone, 1e-3 | -0.182 | -0.927 | 1.066 | 1.430 | 262 | no |
| modulator tone, 3e-4 | -0.151 | -0.927 | 1.118 | 1.361 | 364 | no |
| modulator tone, 2e-4 | -0.151 | -0.927 | 1.138 | 1.353 | 370 | yes |
| agreement tone, transistors (dB), 1e-4 | 0.170 | -0.679 | 1.148 | 0.401 | 183 (transient) | yes |
| agreement tone, 1e-3 | 0.170 | -0.679 | 1.258 | 0.568 | 115 (transient) | no |
| agreement tone, 2e-4 | 0.024 | -0.679 | not run | not run | | no |
| agreement test-mode frequency (MHz), 1e-4, 20 ps | 100.6769 | 99.7012 | 99.0910 | 100.4212 | 80 (transient) | |
| the same, 1e-3, 20 ps | 100.6763 | 99.7011 | 99.0910 | 100.4211 | 73 (transient) | |
| the same, 1e-3, 50 ps | 100.6489 | 99.6741 | 99.0642 | 100.3933 | 42 (transient) | yes |
| testmode offset (%), end amplitude (mV), 1e-4, truncation factor 1 | 0.071, 49.65 | -0.646, 7.98 | -0.377, 11.79 | 0.441, 29.18 | 566 | |
| testmode, 1e-3, factor 1 | 0.070, 49.60 | -0.638, 7.83 | -0.384, 11.94 | 0.439, 29.15 | 391 | |
| testmode, 1e-4, factor 7 | 0.071, 49.62 | -0.640, 7.88 | -0.382, 11.89 | 0.438, 29.14 | 433 | |
| testmode, 1e-3, factor 7 | 0.067, 49.44 | -0.607, 7.33 | -0.404, 12.34 | 0.436, 29.02 | 237 | no |
| testmode, 1e-3, factor 5 | 0.069, 49.48 | -0.614, 7.46 | -0.401, 12.26 | 0.435, 29.04 | 240 | no |
| testmode, 1e-3, factor 3 | 0.069, 49.52 | -0.620, 7.56 | -0.396, 12.15 | 0.436, 29.05 | 328 | yes |
| startup settling (ns), 1e-4 | 326.35 | 317.76 | 331.70 | 304.54 | 235 | |
| startup, 1e-3 | 326.14 | 317.76 | 331.93 | 296.46 | 131 | no |
| startup, 3e-4 | 326.35 | 317.76 | 331.71 | 304.62 | 213 | |
| startup, 5e-4 | 326.35 | 317.78 | 331.70 | 303.06 | 178 | |
| startup, 7e-4 | 326.36 | 317.77 | 331.71 | 299.74 | 150 | yes |

The tone of a short bitstream hardly takes a looser tolerance. One bit flipped in 256 moves the tone phasor by up to 2/256 of full scale, about 0.13 dB at -6 dBFS, and one in 96 by up to 0.36 dB, so a tone stays within 0.05 dB only while the bitstream stays nearly bit for bit the same. The modulator's did at 2e-4 (0.045 dB at ff_cold) and not at 3e-4, so the modulator transient runs at 2e-4. The agreement bench's moved by 0.15 dB at tt at 2e-4, so its tone transient keeps 1e-4; its runs at ss_cold and ff_cold were stopped once tt had failed. Where a later change of the circuit moves a tone, a run at 1e-4 tells a numerical flip from a real change.

The test-mode transient was the slowest of all because the counter's XSPICE bridges make ngspice cut the truncation-error factor (trtol) from 7 to 1 for the whole circuit ("Reducing trtol to 1 for xspice 'A' devices" in every log). `set xtrtol` sets it back. With the factor at 5 or 7 at 1e-3 the amplitude at the end of the window moved by 0.53 and 0.65 mV at ss_hot, where it sits in a beat minimum with the interferer, so the factor is 3. Every count stayed the same at every setting. The agreement bench's test-mode transient gained little from 1e-3 alone and most of its time from the 50 ps step, which moved its frequency by -0.027 to -0.028 % at every corner, within the bound. The start-up time at ff_cold moved by 1.5, 4.8 and 8.1 ns at 5e-4, 7e-4 and 1e-3, so start-up runs at 7e-4, within its bound by 0.2 ns.

## Other cuts that did not hold
Other cuts were tried for the CI budget and not taken (scratch runs of the working tree). The comparator offset search at reltol 1e-3 ended at the edge of its search range in 5 of the 10 mismatch samples and gave no figure, and at 3e-4 one sample stopped with "timestep too small". KLU in the characterisation's .ac deck refused the node sets ("KLU mode cannot create a new element"). Building the model with -O2 instead of -Os made a 65536-cycle run 7 % faster, too little to matter. Saving only the vectors that the modulator deck reads left its run time as it was. A 100 ps maximum step for the test-mode transient, at 1e-3 with the truncation factor at 3, moved the count at ss_hot from 127 to 128 and the window's frequency there by 0.10 %. The held-state search's operating-point transient, 1 µs of optran at 1 ns steps from the latch's initial conditions, found the held state at neither tt nor ss_hot when shortened to 300 ns, and a 5 ns step gave the same figures in about the same time. A transient of its own for every code pair 8 or more Q codes from a solved one lost no state, but ran more 1 µs transients and took as long.

## Held-state searches from the node voltages of solved codes
The trim, psr and testmode benches' searches spent about half their time in 1 µs operating-point transients, and where Newton from another code pair's node sets lost the latch state (up to four times a run, at the big steps of the Q bisection), about 10 s more before the transient found it anyway. Each transient after the first now starts from the node voltages of the nearest solved code pair, with the latch already in its state (for the other held state, from that state's voltages with the latch's own initial conditions), and 300 ns find the state. A code pair 8 or more Q codes from every solved one gets such a transient before its .ac run. Where a state is still lost, as next to a tank that grows at ff_cold, the bench falls back to 1 µs from the latch alone. The trim and psr benches read the same figures to the last digit printed at every corner and every mismatch sample (scratch runs against the clean-clone CI run of commit b8ba282). A psr run at tt took 52 CPU-seconds against 64 in that CI run, and the ten mismatch samples 565 against 643; ff_cold, which still loses three states a run, took as long as before.

## Counter flow short of setup with a half-period input budget
The first constraints gave start and rst_n 1.25 ns of input delay, half the 2.5 ns period, and the routed counter missed setup at the slow Liberty corner (1.08 V, 125 C, 5 % derate) by 0.204 ns, on the path from start through the sequence logic to the running total. start comes from a controller's register on the same clock, whose clock-to-output and route need well under 1 ns, so its budget is now 1.0 ns (40 % of the period), and the flow meets setup with 0.079 ns to spare (clean-clone CI run of commit 562e4d3). A controller that launches start later, or from another clock, must register it first.

## Model read a short parameter file
warpnotch_model.sv read every line that a parameter file held and no more, so a file cut short left the rest of the parameters at zero: a three-line file left the tank's capacitances at zero and its nodes at NaN, with no error (found while the counter's bench was built, whose design-count check failed on it). The model now counts the lines and stops unless it has read exactly as many as it needs, and tests/test_model.py feeds it a file with its last line cut and one with a line repeated.

## Noise ring taken for an oscillation by the Q step
The Q step read a die whose comparator offset lay within a few tenths of a millivolt of zero as oscillating at Q code 0 or a few codes above, where the tank, kicked with its noise off, keeps toggling the comparator from code 12 at tt (model). The tank rings on its own thermal noise, about 1 mV rms at node B at low Q codes, narrowed to its own centre. With no offset to clear, that ring toggled the comparator at the tank's frequency, so the window counts lay near an oscillation's and fell with the cap code as an oscillation's do, and neither the 112-count test nor the check at the neighbouring codes could tell them apart. The model and agreement benches had trimmed only the die at the offset's mean of -1.0 mV and the two 3-sigma dies, where the ring no longer reaches the trip point.

The model bench now also trims dies at 0 and ±0.2 mV, with two noise seeds each, and sndr_quiet takes the worst. On the circuit of commit 118e241 it read 38.84 dB at tt: those dies took Q codes 0 to 3 and read 38.8 to 43.5 dB (`signoff sim` of the model bench at tt on a checkout of that commit with the new benches/model.py). A scratch transistor transient at tt on the extracted core agreed: at cap code 16 and Q code 0, with test high, boost low, no input and testctl in the loop, with the held state's noise (11 pA/rtHz differential into node A, a seeded trrandom source) put in, the four windows counted 115, 119, 114 and 120. Node B rang at 1.03 mV rms and 3.4 mV peak.

The fix is a hysteresis in the latch, switched in with test high and boost low. The set-reset latch's state steers a current from vbn into the preamplifier output that the last decision left low, so a signal must span the whole band about the offset to toggle the comparator, wherever the offset lies. A first cut with a 1 µm tail gave 1.9 to 2.7 mV at node B over the corners, and the model bench then read 51.06, 47.58, 49.28 and 48.04 dB (`signoff sim` runs at tt, ss_hot, ss_cold and ff_cold on the working tree). The tail was doubled to 4.4 to 5.8 mV for margin against the ring close to the threshold, where it grows, and the clean-clone CI run of commit 030d60a read 50.70, 47.52, 49.13 and 48.04 dB. The doubled tail carries 3.5 to 4.7 µA over the corners (scratch reruns of the characterisation's hysteresis deck with a probe in the tail), more than the 2.8 µA first estimated from the preamplifier's tail mirror, and its comment now gives the measured current. The same transistor transient then counted 1, 1, 1 and 4, and at Q code 13, above the threshold, 119, 120, 119 and 120, with node B at 98 mV peak differential (scratch transient of 2.7 µs, about 22 CPU-minutes). A fresh review of the change found that the ring left by each kick still decays slowly near the threshold, which is TR4 and still open.
