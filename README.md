# warpnotch

warpnotch is a second-order continuous-time bandpass sigma-delta modulator on IHP SG13G2. It samples at 400 MHz and digitises a 1 MHz channel at 100 MHz (fs/4) with a 1-bit quantiser. The loop filter is one fully differential Gm-C resonator whose Q is raised by a trimmable cross-coupled negative conductance. In test mode the input stage and the DACs are taken off the tank and a boost pair makes the resonator oscillate near its own centre, so that a counter (testctl) can pick each die's cap-bank code.

```
 inp/inn ─100 Ω─▶ gm_in ─▶ A ─▶ gm_res ─▶ B ─▶ preamp ─▶ latch ─▶ retime ─▶ out ─▶ testctl
                            ▲              │             (clk ↑)   (next clk ↑)     (count, done, kick)
            capbank, negres, cmfb, DAC1    │   capbank, negres, cmfb, DAC2
                            └─ gm_res (−) ◀┘        DAC1, DAC2 ◀── out, qb
```

## Design

The comparator decides on a rising clock edge and the retiming flip-flop launches the bit on the next one, so the DAC pulse starts a period plus a clock-to-output delay after the sample. DAC1 (40 µA into node A) and DAC2 (48 µA into node B) steer one NRZ current each, both in the direction of node B's sign at the decision, which gives the loop an NTF of about 1 + z^-2. gm_in sets the in-band gain and is centred so that the 100 MHz tone reads within 1.3 dB of the input at every locked corner (CI run of 013b12e, schematic).

Each gm_res is an NMOS split-tail pair with rppd degeneration and NMOS cascodes, with G near 0.9 mS (schematic .ac at tt, run while designing). A 63 fF MIM across the degeneration resistor cancels most of the cascode pole's phase lag, which would otherwise act as a negative conductance on the tank. The 5-bit cap bank switches binary-weighted cap_cmim units to ground. The Q trim is a weak-inversion cross-coupled pair whose binary tail current sets up to about 50 µS of negative conductance per node (schematic .ac at tt, run while designing). Each node's load is a fixed PMOS share mirrored from vbp and a smaller share set by its own common-mode loop, whose sense pairs compare the node with the replica reference vcm.

In test mode the input pair's tails are steered into its own cascodes, so node A keeps its current and capacitance while gm_in is off, and both DACs are parked on a dummy. testctl's kick unparks DAC1 for one clock and holds it in one state, which starts the tank from rest. With boost high a limiter in the preamplifier cell adds negative conductance on node B. Its pair takes its gates from the preamplifier's outputs, which carry node B with a gain near 4, so it switches fully at a few millivolts, and its small tail current against the trimmed tank's loss sets the oscillation near 30 mV per side. The amplitude must stay small, because gm_res compresses and pulls the oscillation low, by 0.4 % at 30 mV per side and 1.5 % at 66 mV per side (schematic transients at tt, doc/failures.md). With boost low the latch adds hysteresis for the Q step instead. The set-reset latch's state steers 3.5 to 4.7 µA from vbn into the preamplifier output that the last decision left low, so the next decision flips only where node B has crossed the comparator's offset by 4.4 to 5.8 mV the other way. These are schematic figures of the preamplifier and latch at the four corners, the shift from the model bench's characterisation in the clean-clone CI run of commit ab40caa and the current from scratch reruns of the same deck. The tank's own noise ring, 1.0 mV rms at node B at Q code 0 at tt (a scratch transient of the extracted core with the held state's noise put in, doc/failures.md), can't span that band at any offset, while the free oscillation, which grows until gm_res compresses it, does. With boost high or test low the hysteresis is off. The DAC switch drivers run from a rail filtered by two rppd and cap_cmim sections. The bias cell is a set of mirrors and a replica stack with no feedback loop, so the stability bench measures the two common-mode loops, each opened at its sense gates.

### Core layout

The resonator core (gm_in, both gm_res, both capbank, both negres and both cmfb, the subcircuit `core` in spice/core.spice) is drawn by layout/core.tcl from the kit's Magic device generators. Every device size is read from the schematic netlist (build/core.spice), so the drawn sizes cannot drift from it. Node A's blocks sit below the bank and node B's above it, each transconductor's input pair on its input node's side and its cascodes on its output node's side. The tank nets run on TopMetal2 spines near the centre line, over the bank's column gaps, with the supply and bias spines at the outer edges. Every differential pair is interdigitated, the cmfb sense pairs are common-centroid, and the two nodes' bank units share one common-centroid array with a ring of dummies. Routing of the tank nets is mirror-symmetric, and a substrate guard ring surrounds the core. The drawn core measures 200 by 705 µm (141,066 µm², CI run of commit 5f6dd71).

`make layout` writes build/layout/core.gds, and `make extract` extracts it with `signoff extract` and merges the fingers that are alike in every net and parameter into one instance with m (layout/merge.py). In an .ac run at tt the merged netlist read the same centre and Q as the finger-by-finger one (97.03 MHz, Q 135.2). A trim run at tt took 24 minutes on the finger-by-finger netlist of the first floorplan and 5.5 minutes on a merged one, both while other runs shared the machine. Every bench of signoff/warpnotch.toml simulates that netlist. Each tank net carries 122 to 130 fF of extracted wiring (the extraction of commit 5f6dd71's layout), against the 20 fF estimated on the schematic, so the bank was re-centred for the drawn core: its unit is now 34 fF and its fixed part 15.9 µm square. signoff/core.toml checks the core alone in DRC and LVS and holds its own row, the centre at cap code 15 and Q code 0.

![Drawn core](doc/core_layout.png)

### Trim procedure

The tester picks both codes of each die in test mode, and the receiver's controller runs the same steps again at power-up and after a temperature change. One count of a 256-clock window is fs/512, about 0.78 MHz.

1. Set the cap code to the last one chosen, or 16 on a new die. Set test high and boost low, which switches in the latch's hysteresis, and step qtrim up from 0. At each Q code, raise start once and read the contiguous windows that follow without a new kick. Where the count keeps toggling over four successive windows, check that the tank makes it: set the cap code 3 below and then 3 above (near an end of the range, the two codes 6 apart nearest it), raise start once at each, and require the count to keep toggling over four windows at both, with a mean at the lower code at least 6 above the mean at the higher. The first Q code that passes is the oscillation threshold, and the Q code is that threshold less the back-off of 1 code.
2. Set test and boost high with qtrim at the Q code of step 1. Bisect the cap code (the frequency falls as the code rises), and at each code raise start once and sum 16 contiguous windows. Keep the code whose sum lies nearest 2050, which is 2048 (16 times 128) corrected by the designed test-mode offset of +0.1 %, comparing the ends of the last interval and their outer neighbours.
3. Repeat step 1 at the chosen cap code, and step 2 once more if the Q code moved.

The cap code is counted at the trimmed Q code, and not at qtrim 0, because the Q code moves the centre by up to 2 % at the slow corners (ss_hot: 99.9 MHz at Q code 0 and 102.1 MHz at Q code 23, code 3, schematic). The limiter bounds the amplitude there.

A window toggles when it counts 112 or more. Where no Q code toggles, set the top code, 31. The latch's hysteresis keeps the tank's own noise ring from passing for an oscillation at any comparator offset. On the model, dies at offsets of 0, ±0.2, -1.0, ±10, ±20.9 and ±30 mV, with three noise seeds each, take thresholds of 11 to 13 at tt, where the kicked tank with its noise off keeps toggling from Q code 12, and 4 or 5 at ff_cold, where it does from code 5. At ss_hot and ss_cold none of them finds a threshold (scratch runs of the Q procedure on the model bench's parameters of the working tree at each corner). The check at the neighbouring codes tells the tank's oscillation from a tone that reaches node B from outside: the oscillation's count falls by 1.3 counts or more a code, and it toggles at codes 3 either side, while a 101 MHz interferer that the tank passes near one code toggles the comparator only near that code, or at every code at one count. On the model at tt, a die with the comparator offset at 3 sigma on either side took threshold 7 with the interferer at -6 dBFS and threshold 12 without it; with the check it takes threshold 12 in both (scratch runs on the model bench's parameters of the working tree). The back-off is 1 code. On the model at tt, back-offs of 0, 1 and 2 read 50.7, 51.5 and 51.7 dB in the mean of three seeds, and 3 and 4 read 48.7 and 47.1 dB (scratch runs on parameters from a scratch characterisation at tt). At ff_cold, where one Q code moves the loaded Q from 57 to 122 (trim bench, extracted core), a back-off of 2 left the nominal die trimmed with no input at 45.1 dB and a back-off of 1 at 48.5 dB, while at tt it moved that die from 51.6 to 51.0 dB and at ss_hot and ss_cold, which take the top code, nothing (scratch runs of the model on the model bench's parameters of the working tree at each corner). The designed offset is +0.1 %, so the target sum is 2050. It is the mean of the model's test-mode count less its running loop's notch, fitted to the noise, at tt, ss_cold and ff_cold (+0.15, -0.64 and +0.81 %, model bench run of the working tree before the CI run; the notch at ss_hot was not fitted). The spread between corners is larger than the offset itself.

The cap procedure still fails at the slow corners when a 101 MHz interferer at -6 dBFS stands on the input, as it can at a rerun in the field. The interferer reaches node B through gm_in's parked pair with about 7 mV per side. At ss_hot and ss_cold no Q code toggles with boost low for a die with the comparator offset at 3 sigma, so the top code is taken, and with boost high the limited oscillation there, about 17 mV per side, beats with the interferer; windows lose counts, the sums read low and the bisection walks to cap code 2. On the model with the interferer the two 3-sigma dies read 48.3 and 50.7 dB at tt and 48.1 and 50.0 dB at ff_cold, but 40.7 and 43.1 dB at ss_hot and 11.7 and 13.1 dB at ss_cold (scratch runs of the model on the model bench's parameters of the working tree, doc/failures.md). The cure is in the circuit: taking the input off the tank in test mode. A tester trims with no input on the pins, and the project's row sndr_quiet judges the model there.

### Model

The SNDR row is judged on a real-number model of the whole modulator in SystemVerilog (model/warpnotch_model.sv), run by Verilator around the real testctl (model/model_tb.sv). It integrates the differentials of node A and node B with a fourth-order Runge-Kutta step of 1/32 of a clock:

C(v) dv/dt = f(v) + (G + dG(v)) (v - v_slow) + i_input + i_dac + i_noise

f(v) holds each block's large-signal current into each node against each node's differential, from DC sweeps. C(v) is the 2 by 2 capacitance of the tank at 100 MHz, by cap code, by Q code and against each node's DC differential, from .ac runs. G and dG(v) carry what the admittance at 100 MHz holds beyond the slope of f, and act on the node voltages less their slow part (a 5 MHz high-pass), so they leave the DC point to the curves. The DACs deliver the charge that they deliver in a clocked run of the DAC, latch and clock buffer, by the last two decisions, so their delay, their rise and fall and their memory of the previous bit are those of the circuit. The comparator samples node B with its offset at the delay of the clock buffer less the preamplifier's, and with test high and boost low its trip point moves toward the last decision by the hysteresis that a clocked run of the preamplifier and latch measures. In test mode the curves, capacitances and input coupling of test mode are used, the limiter is its measured curve behind its measured lag, and the kick is the DAC's held current. The noise is the held state's input-referred noise at 100 MHz from .noise, injected at node A as a seeded white current. ngspice devices are silent in a transient, so the model's noise is an estimate from .noise.

model/characterise.py makes the parameters at each corner from the extracted core and the schematic of the other blocks. Each node's differential is held by a floating source, so its common mode is left to its own loop as in operation. The bottom plates of off bank units then sit at their DC level of 0 V, as in the .ac benches, which start each operating point from node sets (doc/failures.md). Its operating points and .ac runs go in three groups (normal, the other held state, test mode), each from node sets of its own reference operating point, and its DC sweeps run from 0 to each end. The model bench (benches/model.py) runs the characterisation, both trim procedures for a die with the comparator offset at its mean less and plus 3 sigma (the offset row's figures, -1.0 and 20.9 mV) with the interferer, the same for the nominal die with no input and for dies at offsets of 0 and ±0.2 mV with no input and two noise seeds each, and 65536 cycles at -6 dBFS at 100.098 MHz at each set of codes. The comparator has no offset without mismatch, so dies near zero are the likeliest, and the row sndr_quiet takes the worst of the dies trimmed with no input. It prints the in-band SNDR in 1 MHz and the notch fitted to the noise (measure/notch.py), and runs no transistor simulation beyond the characterisation. The agreement bench (benches/agreement.py) runs the same characterisation and trims the nominal die with no input, as the model bench's quiet trim does, then runs one transistor transient with the modulator bench's stimulus at those codes for 64 + 96 cycles, and the same on the model. It prints the model's tone less the transistors'. At tt, 96 kept bits read the tone of the modulator bench's 320-cycle transistor record within 0.07 dB of its 256 kept bits (CI run of commit 8c9fb76), and the model's within 0.14 dB (a scratch run of the model on that run's parameters); 64 bits read the transistors 0.30 dB off. It then holds the model to the extracted core at those codes. The held-state centre is compared with an .ac of the transistors from a Newton operating point with the DAC's inputs held. The model reads it from a ring of a few mV: the held state settles at Q code 0, then takes the die's Q code with a kick of one step into node A, and the rising and falling crossings from 100 to 600 ns give the frequency, so that a tank that grows at that code is read at small signal as the .ac reads it. The test-mode frequency is compared with a transistor transient of 305 ns, test and boost high, the clock held low and one kick pulse, counted from 155 to 305 ns. Holding the clock changed that frequency by 0.02 % at tt (scratch runs).

Halving the model's step to 64 steps a clock moved the 320-cycle tone at tt by 0.001 dB (-0.106 against -0.107 dB). The 65536-cycle SNDR of one seed moves by up to 1 dB from seed to seed, so it was compared in the mean of 16 seeds at each step, 51.19 dB at 32 steps and 51.09 dB at 64, 0.10 dB apart (scratch runs at tt, cap code 11, Q code 8, `make build/model/model64`).

### Test-mode counter

testctl (rtl/testctl.sv) counts the comparator's transitions in test mode. On the first rising clock edge at which it samples start high it raises kick for one clock, waits out the rest of a 64-clock start, and then counts over contiguous 256-clock windows for as long as start stays high. A transition is a change of the bit between two successive samples, so a window holds 256 of them at most. At the end of each window done is high for one clock with count valid, and count then holds until the next window ends. Start low clears the sequence at the next edge, and the next rise starts it again with a new kick. Reset is asynchronous and low, and start and the bit must be synchronous to clk (the bit comes from the retiming flip-flop on the same clock).

| Port | Direction | Function |
|---|---|---|
| clk | input | the 400 MHz sampling clock |
| rst_n | input | asynchronous reset, low |
| start | input | runs the kick, the start and the windows while high |
| bitstream | input | the comparator's bit (out) |
| count[8:0] | output | transitions in the last window |
| done | output | high for one clock at the end of each window |
| kick | output | high for the first clock of a start, to the kick pin |

benches/testctl_tb.sv runs testctl in Verilator against the real-number model in test mode, on an ideal tank whose count falls from 145 to 110 over the cap codes (model/ideal_tank.py), and against bits that the bench drives itself: no transition, one on every clock, one on only the first or the last clock of a window, and seeded random bits at three densities. A reference in the bench counts every transition as sampled. The bench checks kick, done and count on every clock, each window's count and the 16-window sum exactly, the first window's end 319 clocks after start is sampled, and restarts with start dropped in the start period, inside a window and on a window's edges. It prints its mismatches as failures. benches/testctl_reset_tb.sv drives every input unknown until reset and counts unknown or floating values on count, done and kick at every clock after reset, in Icarus, on the RTL and on a netlist that Yosys maps onto sg13g2_stdcell at run time. benches/logic.tcl builds and runs both. The planted fault tests/faults/count_drops_last_transition.patch leaves each window's last transition out.

flow/run.tcl takes testctl through the kit's stock OpenROAD flow (sg13g2_stdcell) at 400 MHz, with the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, and times the routed block with its extracted parasitics at each corner alone with a 5 % derate on cell and net delays. Port budgets count from the mean clock arrival at the registers: start and rst_n arrive 1.0 ns after the edge (40 % of the period, for a controller's register on the same clock and its route), the bit 0.6 ns after, and count and done must be at their outputs 1.0 ns before the next edge. The platform has one set of extraction rules, so both corners use nominal parasitics.

### Cells

| Cell | Ports | Function |
|---|---|---|
| gm_in | inp inn outp outn test vbn vcas vdd vss | input transconductor, degeneration sets the tone gain |
| gm_res | inp inn outp outn vbn vcas vdd vss | resonator transconductor, one copy wired inverting |
| capbank | p n c0 to c4 vdd vss | 5-bit bank, 34 fF unit |
| negres | p n q0 to q4 vbn vdd vss | trimmed negative conductance |
| cmfb | p n sp sn vcm vctl vbn vbp vdd vss | node loads and their common-mode loop |
| dac | ap an bp bn d db park kick vbn vcas vdd vss | both DACs, their filtered drivers, and a balance sink on node B |
| preamp | inp inn outp outn boost vbn vdd vss | isolates node B from the latch and its kickback, and holds the test-mode limiter |
| latch | inp inn clk clkb q qb test boost vbn vdd vss | StrongARM, set-reset latch, retiming flip-flop, and the Q step's hysteresis with test high and boost low |
| bias | ibias vbn vbp vcm vcas vdd vss | mirrors of the bias current, replica vcm and the cascode bias |
| clkbuf | clk clki clkb vdd vss | squares the clock for the latch |
| core | inp inn ap an bp bn sap san sbp sbn c0 to c4 q0 to q4 test vcm vbn vbp vcas vdd vss | the drawn block: gm_in, both gm_res, both capbank, both negres and both cmfb, with the cmfb sense inputs on their own ports |

Six port lists differ from the first plan. Both DACs share one cell and one filtered driver rail. The boost input moved from negres to the preamplifier, which holds the limiter. cmfb takes its sense inputs on their own ports, so that the stability bench can open each loop at the sense gates, and it takes vbp for the fixed share of its load. The bias cell also gives vcas, the gate bias of every NMOS cascode. The core brings the cmfb sense inputs out as sap, san, sbp and sbn, which the top level joins to the tank nets. The latch takes test, boost and vbn for its hysteresis.

## Results

The core (gm_in, gm_res, capbank, negres, cmfb) is simulated as extracted from its layout, and the rest of the circuit (bias, DAC, preamplifier, latch, clock buffer) as schematic with estimated wire loads. Every figure below comes from the clean-clone `.ci/run` of commit ab40caa, whose benches and netlists this landing keeps; the rows of the model and the agreement come from its model of the extracted core. signoff's own table marks these rows "on the schematic"; the core's netlist in them is the extracted one that layout/merge.py writes, which each run's cells.spice names as "core, extracted by the project". The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C), with the kit's matching resistor and capacitor corners. The trim, psr, stability and testmode benches measure in both valid held DAC states and report the worse, and the core-alone row holds one state through the DAC's inputs. The trim, psr and testmode benches find each held state by a transient, the first from initial conditions on every latch node and the later ones from the node voltages of a solved code pair, and start every .ac run's operating point from the node voltages of the nearest code pair solved so far (benches/heldac.py), so that the off bank units' bottom plates sit at their DC level of 0 V.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| 100 MHz tone less input, -6 dBFS (dB) | -2.5 to 2.5 | -0.15 | -0.93 | 1.15 | 0.39 | met |
| Resonator centre at the cap code of the trim bench's .ac search (%) | -2 to 2 | -0.48 | 0.39 | -0.68 | 0.16 | met on the extracted core |
| Loaded Q at the Q code of the trim bench's .ac search (the trim procedure takes other codes, Q code 31 at ss_hot and ss_cold) | 30 to 150 | 75.3 | 72.4 | 68.7 | 56.9 | met on the extracted core |
| Input-referred supply rejection at 100 MHz (dB) | 35 or more | 26.4 | 21.3 | 27.7 | 29.6 | missed, pending |
| Supply rejection, 10 mismatch samples at tt (dB) | 35 or more | 25.7 to 26.9 | | | | missed, pending |
| Test-mode count less .ac centre (%) | -2 to 2 | -0.35 | -1.17 | -0.91 | 0.62 | met on the extracted core |
| Power (mW) | 13 or less | 2.72 | 2.30 | 2.25 | 3.13 | met at tt, the only corner the row names |
| Worst common-mode loop phase margin (degrees) | 45 or more | 67.9 | 79.2 | 75.0 | 58.2 | met |
| Start-up after the 200 ns supply ramp, bias current at 50 µA throughout the ramp, node common modes within 20 mV (ns) | 500 or less | 327 | 318 | 332 | 300 | met |
| SNDR on the model in 1 MHz, trims with the interferer, worse of the dies at -21.9 and 19.9 mV (dB) | 45 or more | 48.7 | 40.1 | 13.1 | 48.2 | missed at ss_hot and ss_cold, pending |
| Model tone less transistor tone (dB) | -1 to 1 | 0.11 | -0.04 | -0.36 | -0.12 | met |
| Counter bench, mismatched checks (RTL around the model) | 0 | 0 | | | | met, one run with no corner |
| Counter outputs unknown after reset (RTL and mapped netlist, Icarus) | 0 | 0 | | | | met, one run |
| Counter flow, routing violations | 0 | 0 | | | | met, one run |
| Counter flow, worst setup slack at the slow and fast Liberty corners, 5 % derate (ns) | 0 or more | 0.079 | | | | met, one run |
| Counter flow, worst hold slack at the slow and fast Liberty corners, 5 % derate (ns) | 0 or more | 0.065 | | | | met, one run |

The centre and loaded Q rows are read at the codes of the trim bench's own search (benches/heldac.py), not at those of the trim procedure above: on held-state .ac runs it takes the cap code whose centre lies nearest 100 MHz at Q code 0, then the highest Q code at that cap code whose tank decays with a loaded Q of 90 or less, then the cap code nearest 100 MHz at that Q code. The specification's rows ask that some code meets them, which this search shows. The procedure takes other codes. At the codes of the model's trim of the nominal die with no input (11/10, 3/31, 10/31 and 28/3), the agreement bench's .ac of the extracted core puts the held-state centre +0.84, +1.22, -0.68 and +0.17 % from 100 MHz in the worse held state (tt, ss_hot, ss_cold, ff_cold); no row judges the loaded Q at those codes. The start-up bench (benches/startup.sp) holds the bias current at 50 µA from the start of the supply ramp, with cap code 15 and Q code 12, and times the later of nodes A and B to bring its common mode within 20 mV of its mean over 650 to 700 ns. A bias current that rises with the supply, as one drawn from a reference on the same supply does, leaves the common modes settling for longer after the ramp; that case was not run.

The project's own rows guard the trim, hold the model to the extracted core, and judge the model with a tester's trim; signoff/core.toml holds one row on the core alone.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| Residual bound: test-mode offset at the picked code, half the larger step, 0.05 (%) | 1.1 or less | 0.85 | 2.69 | 1.67 | 1.00 | missed at ss_hot and ss_cold, pending |
| Test-mode amplitude per side at the end of the window (mV) | 22 or more | 49.5 | 7.0 | 12.4 | 29.0 | missed at ss_hot and ss_cold, pending |
| Centre at the cap code of the .ac search, 10 mismatch samples at tt (%) | -2 to 2 | -0.24 to 0.45 | | | | met |
| Loaded Q at the Q code of the .ac search, 10 mismatch samples at tt | 30 to 150 | 47.3 to 81.8 | | | | met |
| Comparator offset (schematic), 10 mismatch samples at tt, mean and 3 sigma (mV) | -30 to 30 | -1.0 ± 20.9 | | | | met |
| Core alone, centre at cap code 15 and Q code 0 (MHz) | 70 to 135 | 96.1 | 76.3 | 90.6 | 121.2 | met, with DRC and LVS clean |
| SNDR on the model in 1 MHz, trimmed with no input, worst of the die at -1.0 mV and six dies at 0 and ±0.2 mV (dB) | 45 or more | 50.7 | 47.7 | 49.1 | 48.0 | met |
| Model less extracted core, held-state centre at the model's codes (%) | -0.3 to 0.3 | -0.13 | 0.04 | -0.06 | -0.26 | met |
| SNDR on the model at tt, the row that the limiter fault is aimed at (dB) | 45 or more | 50.7 | | | | met |
| Model less extracted core, test-mode frequency at the model's codes (%) | -0.3 to 0.3 | -0.12 | -0.20 | -0.13 | -0.26 | met |

The centre and loaded Q of the mismatch samples come from the psr bench's runs, which find the codes and measure the tank as the trim bench does (benches/heldac.py). At ss_hot and ss_cold the limited test-mode oscillation settles at about 17 mV per side, and the 101 MHz interferer, which reaches node B through gm_in's parked pair with about 7 mV, beats with it, so the end-of-window peak that the test amplitude row reads falls to 7.0 and 12.4 mV there (runs without the input tone, doc/failures.md). At ss_hot the step from code 3 to code 4, where the three low bits turn off and bit 2 turns on, is 4.1 %, far above the 1.6 % of the step below it, and it sets most of the residual bound there. The held-state centres now sit at the bottom plates' DC level, which moved the test-mode count's error from the centre at tt from -0.62 % (CI run of commit 5850960) to -0.35 %, and the test-mode offset that the residual bound charges there to +0.07 %.

On the model the SNDR row is met at tt and ff_cold and fails at ss_hot and ss_cold. The Q procedure's check at the neighbouring codes keeps the 101 MHz interferer from passing for an oscillation, and a die with either 3-sigma comparator offset takes a Q threshold within one code of the one it takes without it, at tt (12 against 13) and at ff_cold (6 against 5). At the slow corners no Q code toggles with boost low at a 3-sigma offset, the top code is taken, and the cap count, whose limited oscillation beats with the interferer, walks to cap code 2 (doc/failures.md). Dies trimmed with no input on their pins, as a tester trims them, read 47.7 to 52.7 dB. The worst is the die at -1.0 mV at tt (50.7 dB), -0.2 mV at ss_hot (47.7 dB), -0.2 mV at ss_cold (49.1 dB) and 0 mV at ff_cold (48.0 dB). At ss_hot and ss_cold the Q procedure finds no threshold for any of them and leaves them at Q code 31. At ss_hot the model's held tank grows there, and the model reads its held-state centre from a ring of a few mV as the transistors' .ac reads the small-signal centre; the two agree within 0.04 % (they were 0.65 % apart in the CI run of commit 608eca4, when the model read a ring that had grown into compression). The model's notch, fitted to the noise of its 65536 bits after the quiet trim, lies +0.34, +0.25, -1.06 and -0.06 % from 100 MHz for the die at -1.0 mV (tt, ss_hot, ss_cold, ff_cold), and its test-mode count lies -0.05, -0.79, -0.01 and +0.16 % from its notch. The model's residual bound, with the designed offset of +0.1 % taken off, reads 0.81, 2.95, 1.37 and 0.60 % against the transistor row's 1.1 %.

The benches also print figures that no row judges:

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Cap code and Q code chosen by the modulator bench | 12, 7 | 3, 24 | 10, 31 | 28, 3 |
| Cap code and Q code of the trim bench's .ac search | 12, 8 | 3, 24 | 10, 31 | 28, 3 |
| Peak node swing per side in the modulator transient (mV) | 84 | 75 | 78 | 80 |
| Test-mode count (window of 256 clocks) | 127 | 127 | 126 | 129 |
| Bank step to the neighbouring codes at the count's code (%) | 1.17, 1.47 | 1.62, 4.10 | 2.42, 1.33 | 1.05, 0.87 |

The spectrum of the typical run's 256 kept bits is in `doc/spectrum_tt.png`, from the modulator bench's run at tt in the clean-clone CI run of commit ab40caa, on the extracted core. With 256 bits the 1 MHz channel is narrower than one bin, so the bench's in-band SNDR figure is only an estimate, and the SNDR rows are judged on the model's 65536 bits.

![Bitstream spectrum at tt](doc/spectrum_tt.png)

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, Icarus Verilog, Verilator 5 for the model and the counter's bench, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) for the counter's flow, Tcl, Python 3 with numpy and the klayout module, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list `signoff/pending`.

The main job builds the netlists and the model and runs the typical modulator transient with its spectrum plot (`build/spectrum_tt.png`). It installs matplotlib from PyPI for the plot where Python lacks it:

```
make sim
```

The tests are what CI runs: the pytest known-answer tests of the spectrum and notch measurements and of the model, then `signoff run` on `signoff/core.toml` (DRC, LVS and the core's own row) and on `signoff/warpnotch.toml` over every locked corner and the mismatch samples, with the counter's bench, reset test and flow. Both build the core's layout and its extracted netlist first (`make layout extract`):

```
make test
```

The supply rejection of the running loop (2048 kept bits, 100 mV of ripple at 99.41 MHz, a -12 dBFS tone at 100.98 MHz, codes from the plain operating point) runs outside CI with `make psr-tran`. On the schematic of commit 0fd8723 it read 39.7 dB at ss_hot, where the held-state psr bench reads 20.8 dB. At tt and ff_cold the ripple tone did not clear the neighbouring noise by 10 dB, so those runs bound it at 47.9 dB or more and 44.9 dB or more. ss_cold was not run. Each corner takes 40 to 50 CPU minutes.

The running loop's notch on the extracted core, 4096 kept bits at -6 dBFS and 100.098 MHz, at a cap code and both its neighbours at ss_hot and tt (make variables NOTCH_CAP_ss_hot, NOTCH_Q_ss_hot and so on), with the model at the same codes and stimulus, runs outside CI with `make notch`. It prints the in-band SNDR and the notch fitted to the noise of each run, from benches/notch_post.py and benches/notch_model.py. Each transistor run took about 140 to 160 CPU minutes on the machine of this landing:

```
make notch
```

One run of `make notch` on commit 46acc35 (the netlists and the model of commit 608eca4; transistors on the extracted core, the model on its own characterisation of the same corner, both at the comparator offset's mean and Q code 24 at ss_hot, 8 at tt). The model's half of it was run again on the characterisation of commit 8c9fb76, with the fit of benches/notch_model.py started, as benches/notch_post.py starts it, from the density's coarse minimum (scratch `signoff sim` runs of the working tree that followed commit 8038c99, the netlists unchanged):

| Corner, cap code | Transistors: SNDR in 1 MHz (dB), notch (MHz) | Model on 608eca4: SNDR (dB), notch (MHz) | Model on 8c9fb76: SNDR (dB), notch (MHz) | Model on 8c9fb76 less transistors (dB) |
|---|---|---|---|---|
| ss_hot, 2 | 45.8, 99.58 | 50.1, 101.37 | 50.1, 101.46 | +4.3 |
| ss_hot, 3 (the count's code) | 45.4, 98.80 | 46.9, 98.94 | 46.9, 98.93 | +1.5 |
| ss_hot, 4 | 33.8, 95.30 | 37.6, no fit (its notch lay outside the ±4 MHz about 100 MHz in which the bench then fitted, and the run ended in an error) | 37.6, 95.13 | +3.8 |
| tt, 11 | 51.1, 100.29 | 51.2, 100.15 | 51.2, 100.14 | +0.1 |
| tt, 12 (the count's code) | 45.3, 97.99 | 44.0, 98.78 | 43.9, 98.94 | -1.4 |
| tt, 13 | 46.6, 97.43 | 45.2, 97.60 | 45.7, 97.71 | -0.9 |

At tt the model ranks the three codes as the transistors do (11, then 13, then 12) and reads each within 2 dB. At ss_hot it ranks them alike too, and reads the count's code within 2 dB, but it is 4.3 and 3.8 dB optimistic at the neighbours, and at code 2 it places the notch 1.8 % above the transistors'. The cause is not established. The model's own tank, kicked in held state 1 with the noise off, falls in centre by 0.88 % at 49 mV per side at ss_hot (codes 3 and 24) and by 0.61 % at 51 mV per side at tt (codes 12 and 8), against the 1.0 and 0.67 % of the kicked transistor tank (doc/failures.md), so it carries most of that fall, and an earlier reading of about 0.4 %, an estimate from gm_res's DC curves alone, is withdrawn. The second floor that the DACs' switching adds on the transistors, which the model's DAC, with its memory of one previous bit, may not carry, was not isolated. The model's records are the bench's own seeded 4096 bits; the transistors' scatter between runs of one code was 2 dB at ss_hot (two tone phases, doc/failures.md).

The crossed corners of doc/crossed_corners.md run outside CI, a few at a time, with their figures in `build/crossed_*.log`:

```
make crossed
```

`.ci/run` installs the packages it uses (make and rsync from Debian, pytest and numpy from PyPI), calls `make test` and prints `signoff/pending`. `make sim` also needs matplotlib for the plot.

## Run time

CI must finish within 120 minutes on 2 cores of the slower kind of machine, so the clean-clone `.ci/run` may take at most 0.8 of the CPU time (user and system, /usr/bin/time) that the clean-clone `.ci/run` of commit b8ba282 takes on the same machine. Both were run on the machine of this landing, each with an empty HOME and nothing else running. Commit ab40caa, whose benches this landing keeps, took 138.9 CPU-minutes (8175 s user, 159 s system, 1336 s in `make test` on 8 cores, 22 minutes wall), and b8ba282 took 187.5 (11079 s user, 168 s system, 1763 s in `make test`), a ratio of 0.74. The machine's speed drifts between runs: the benches that neither commit changed (offset and stability) took 10.1 CPU-minutes in the run of ab40caa and 9.2 in that of b8ba282, which ran just before it. An earlier clean-clone run of b8ba282 on a machine of this kind took 157.8 CPU-minutes. Two later pairs on this machine, with the same benches, read 120.2 against 172.2 CPU-minutes (commit e6136e1, a ratio of 0.70) and 137.4 against 173.3 (commit abaf3b1, 0.79). The modulator bench, which neither commit changed, took 14 % longer in the second of those runs, so the margin under 0.8 can shrink to about 1 CPU-minute on a slow spell of the machine.

The table gives each bench's CPU-minutes in the two runs, from the time spans of its run folders (each run is one ngspice, model or flow process at a time, and signoff runs eight at once on eight cores). The spans add up to within 2 % of each run's measured total.

| Bench | Runs | b8ba282 | ab40caa |
|---|---|---|---|
| modulator: code search by .ac, then the 805 ns transient (at 2e-4 now) | 4 corners | 32.1 | 26.6 |
| agreement: characterisation, trims, 64 + 96 transistor cycles at 1e-4, held .ac, the 305 ns test-mode transient (at 1e-3 and 50 ps now) | 4 corners | 30.9 | 30.5 |
| testmode: code search by .ac, then the 810 ns transient with the counter (at 1e-3, truncation factor 3, now) | 4 corners | 45.8 | 18.0 |
| model: characterisation, trims of nine dies (seven of them with no input), 65536-cycle runs | 4 corners | 13.8 | 19.8 |
| psr: code search, centre and Q, supply rejection | 4 corners, 10 samples | 16.5 | 12.3 |
| startup: 700 ns from the supply ramp (at 7e-4 now) | 4 corners | 18.4 | 10.1 |
| offset | 10 samples | 6.9 | 8.0 |
| trim | 4 corners | 5.5 | 3.3 |
| stability | 4 corners | 2.3 | 2.1 |
| flow: testctl through the sg13g2_stdcell flow and its timing | one run | | 1.6 |
| logic: the counter's bench and reset test | one run | | 0.4 |
| limiter fault: the model bench again | 4 corners then, tt now | 13.9 | 4.0 |
| counter fault: the logic bench again | one run | | 0.4 |
| fault set-up, builds, pytest and signoff/core.toml | | 4.3 | 4.5 |

Where the time went: the test-mode transient had run with ngspice's truncation-error factor cut from 7 to 1 for the whole circuit, because the counter's co-simulation bridges are XSPICE devices, and it now sets the factor to 3 and runs at 1e-3. The held-state searches of the psr, trim and testmode benches start their operating-point transients from the node voltages of solved code pairs, so they lose the latch state less often. The modulator, start-up and the agreement bench's test-mode transients run at the loosest setting that held their figures within a stated bound at every corner, and the agreement bench's tone transient, which moved more at every looser setting tried, keeps 1e-4 (doc/failures.md, "Long transients at looser tolerances"). The limiter fault is aimed at the row sndr_quiet_typical, which holds sndr_quiet's figure at tt alone, so it reruns one corner. The model bench grew from 13.8 to 19.8 CPU-minutes, mostly from its six dies near zero offset, whose trim and 65536-cycle run took 11 to 14 CPU-seconds each at tt in scratch runs. The run leaves about 11 CPU-minutes under 0.8 of b8ba282's (150.0), and the run of commit 030d60a, on the same circuit with the machine about 18 % slower, left 4, so any later bench must come with a saving.

## Ports

| Port | Direction | Levels | Function |
|---|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V | one supply for analog and logic |
| inp, inn | input | common mode 0.70 to 0.75 V, 200 mV peak differential full scale | IF signal from a 100 Ω differential source |
| clk | input | CMOS, 400 MHz, 50% duty | sampling clock |
| ibias | input | 50 µA into the pin | bias current |
| cap0 to cap4 | input | CMOS | cap-bank code, both nodes |
| qtrim0 to qtrim4 | input | CMOS | Q-trim code, both nodes |
| test | input | CMOS | parks both DACs and takes gm_in off node A |
| boost | input | CMOS | adds the limiter on node B (with test only) |
| kick | input | CMOS | with test, holds DAC1 in one state to start the tank (from testctl) |
| out | output | CMOS, changes after the rising edge that follows the decision | bitstream |

The kick input was added to the planned port list, because the test-mode counter sits outside the analog top cell and its kick must reach DAC1 through a pin.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, one cell a file, with the reason for each size beside the device |
| spice/ | hand-written levels above the leaves (core, warpnotch) and the testctl co-simulation wrapper |
| layout/ | the core's Magic script, its GDS finishing, the finger merge and the layout plot |
| rtl/ | testctl in SystemVerilog |
| flow/ | testctl's OpenROAD flow script, its configuration, constraints and timing report |
| model/ | the real-number model, its testbench, the block characterisation that makes its parameters, and the trim procedures |
| benches/ | ngspice benches, their post scripts, the test-mode, model and agreement bench scripts, and the counter's bench and reset test |
| measure/ | the numpy spectrum, in-band SNDR and notch measurements |
| tests/ | pytest tests, planted faults under tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, plots |
