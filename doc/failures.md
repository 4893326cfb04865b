# Design failures

Each entry is a failure met while building warpnotch, with its cause and the fix that went in.

## Loop oscillated at fs/4 in the first loop model
The first behavioural model of the loop fed the DAC pulses back with the sign of ordinary negative feedback, and the bitstream locked into a 1100 pattern with the resonator nodes growing past a volt. For an NTF of 1 + z^-2 the sampled DAC response must be +[0, 0, 1, 0, -1, ...], because z^-2 is -1 at fs/4. The DACs now push node A and node B in the direction of node B's sign at the decision, and the model and the transistors agree on it.

## Tone 5 dB high with the planned DAC currents
With 25 µA and 30 µA DACs the first transistor transient read the tone 5 dB above the input. The loop model had taken each DAC as plus and minus I on both sides, while a steering DAC sinks I from one side only, which is I/2 per side differentially. The DACs were raised to 40 µA and 48 µA, and the 100 MHz tone then read within 0.6 dB of the input at tt.

## Tank oscillated with no negative conductance
The first resonator measured a Q of 7 at 130 MHz with the Q-trim off, and the phase rose through the peak. The cascode node of each gm_res adds about 90 ps of delay, which is 3.3 degrees at 100 MHz and acts as about -50 µS on each node. A 108 fF MIM across the degeneration resistor gives the same phase lead, and the trimmed tank now starts from a loaded Q near 20 at code 0.

## Common-mode loops near oscillation
With 160 µm by 2 µm PMOS loads and plain sense pairs the common-mode loops had 1.7 degrees of phase margin at 36 MHz, because the loads' gate capacitance put a pole at the mirror node below the loop's unity-gain frequency. The loads went to 1.5 µm length at 3.67 times the reference diode, and the sense pairs got split tails with rppd degeneration. The margin is 50 degrees at tt.

## Node common modes 110 mV apart
Only node A carries the input stage's current, so one load ratio cannot serve both nodes, and with a degenerated sense pair the common modes sat 110 mV below and 144 mV above vcm. The input stage now steers its tails into its own cascodes in test mode, so node A draws the same current in both modes, and a cascoded balance sink in the DAC cell draws the matching current from node B. Both common modes sit within 20 mV of vcm at tt.

## Q code chosen at the wrong cap code
The first trim search chose the Q code at a fixed cap code and then moved the cap code, and the loaded Q at the final codes read 203. Q near the top of the trim range is steep in the cap code as well. The benches now search the cap code first and the Q code at the chosen cap code.

## Search state lost between analyses
In ngspice every analysis opens a new plot, and vectors made in one plot were not found after a reset, so the code searches ran with empty codes. The search state is now kept in the const plot and each result is copied there before the next step.
