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
