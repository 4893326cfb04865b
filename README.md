# warpnotch

warpnotch is a second-order continuous-time bandpass sigma-delta modulator on IHP SG13G2. It samples at 400 MHz and digitises a 1 MHz channel at 100 MHz (fs/4) with a 1-bit quantiser. The loop filter is one fully differential Gm-C resonator whose Q is raised by a trimmable cross-coupled negative conductance. In test mode the input stage and the DACs are taken off the tank and a boost pair makes the resonator oscillate near its own centre, so that a counter (testctl) can pick each die's cap-bank code.

```
 inp/inn ─100 Ω─▶ gm_in ─▶ A ─▶ gm_res ─▶ B ─▶ preamp ─▶ latch ─▶ retime ─▶ out ─▶ testctl
                            ▲              │             (clk ↑)   (next clk ↑)     (count, done, kick)
            capbank, negres, cmfb, DAC1    │   capbank, negres, cmfb, DAC2
                            └─ gm_res (−) ◀┘        DAC1, DAC2 ◀── out, qb
```

## Results

RESULTS_TABLE

## Running it

You need the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Icarus Verilog, Python 3 with numpy, and the `signoff` command, which is the project's sign-off tool. Only a run whose last line reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list `signoff/pending`.

The main job builds the netlists and runs the typical modulator transient with its spectrum plot (`doc/spectrum_tt.png`):

```
make sim
```

The tests are what CI runs: the pytest known-answer tests of the spectrum measurement, then `signoff run` on `signoff/warpnotch.toml` over every locked corner and the mismatch samples:

```
make test
```

`.ci/run` installs the packages it uses (make and rsync from Debian, pytest and numpy from PyPI), calls `make test` and prints `signoff/pending`. `make sim` also needs matplotlib for the plot.

CPU_TIMES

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
| boost | input | CMOS | adds the boost pair (with test only) |
| kick | input | CMOS | with test, holds DAC1 in one state to start the tank (from testctl) |
| out | output | CMOS, changes after the rising edge that follows the decision | bitstream |

The kick input is not in the original port list. The test-mode counter is off the analog top cell, so its kick output must reach DAC1 through a pin.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, one cell a file, with the reason for each size beside the device |
| spice/ | hand-written levels above the leaves (resonator, core, warpnotch) and the testctl co-simulation wrapper |
| rtl/ | testctl in SystemVerilog |
| benches/ | ngspice benches, the modulator's post script and the test-mode bench script |
| measure/ | the numpy spectrum measurement |
| tests/ | pytest tests, planted faults under tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table, design failures, plots |
