# Crossed corners

The locked corners pair the slow transistors with the worst-case passives and the fast ones with the best-case passives. The crossings below pull them apart, so a block that only works where its errors track would show it. Each block's shortest bench was run once at each crossing, outside CI, with `benches/crossed.toml`, which includes `signoff/warpnotch.toml` and adds these corners. The trim, psr at two crossings and stability at two crossings ran on the schematic of commit be88b3a, and the rest on the schematic of commit 058a401, whose circuits are the same. The same benches were run again on the extracted core afterwards (below).

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | -40 C | typical |
| ff_hot_low | ff | 1.08 V | 85 C | bcs |
| ss_bcs_hot | ss | 1.08 V | 85 C | bcs |
| ff_wcs_cold | ff | 1.32 V | -40 C | wcs |

The slow and cold case with worst-case passives is the locked ss_cold corner, so the slow and cold crossing takes typical passives here. Every row below was run with

```
signoff sim benches/crossed.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossed/CROSSING
```

which `make crossed` starts for all four crossings (trim, psr, stability, startup, offset and testmode benches). The runs on commit 058a401 used one output folder for each bench and crossing, `build/crossed2/CROSSING_BENCH`.

## Results

| Bench | Row | Crossing | Figure | Result | Commit |
|---|---|---|---|---|---|
| trim | centre | ss_cold_typ | 0.76 % (code 17, Q code 11) | pass | be88b3a |
| trim | centre | ff_hot_low | -0.03 % (code 14, Q code 15) | pass | be88b3a |
| trim | centre | ss_bcs_hot | -0.78 % (code 15, Q code 7) | pass | be88b3a |
| trim | centre | ff_wcs_cold | 0.85 % (code 12, Q code 11) | pass | be88b3a |
| trim | q_loaded | ss_cold_typ | 73.6 | pass | be88b3a |
| trim | q_loaded | ff_hot_low | 86.5 | pass | be88b3a |
| trim | q_loaded | ss_bcs_hot | 65.0 | pass | be88b3a |
| trim | q_loaded | ff_wcs_cold | 83.1 | pass | be88b3a |
| psr | psr | ss_cold_typ | 24.0 dB | fail | be88b3a |
| psr | psr | ff_hot_low | 22.6 dB | fail | be88b3a |
| psr | psr | ss_bcs_hot | 22.6 dB | fail | 058a401 |
| psr | psr | ff_wcs_cold | 29.5 dB | fail | 058a401 |
| stability | stability | ss_cold_typ | 77.4 degrees | pass | be88b3a |
| stability | stability | ff_wcs_cold | 70.8 degrees | pass | be88b3a |
| stability | stability | ff_hot_low | 78.0 degrees | pass | 058a401 |
| stability | stability | ss_bcs_hot | 80.0 degrees | pass | 058a401 |
| startup | startup | ss_cold_typ | 284 ns | pass | 058a401 |
| startup | startup | ff_hot_low | 237 ns | pass | 058a401 |
| startup | startup | ss_bcs_hot | 242 ns | pass | 058a401 |
| startup | startup | ff_wcs_cold | 366 ns | pass | 058a401 |
| offset | comparator decides | all four | 0.00 mV offset without mismatch, hysteresis under 0.12 mV | pass | 058a401 |
| testmode | testmode | ss_cold_typ | -0.76 % | pass | 058a401 |
| testmode | testmode | ff_hot_low | -0.75 % | pass | 058a401 |
| testmode | testmode | ss_bcs_hot | -3.16 % | fail | 058a401 |
| testmode | testmode | ff_wcs_cold | -0.08 % | pass | 058a401 |
| testmode | test_amplitude (22 mV) | ss_cold_typ | 17.7 mV | fail | 058a401 |
| testmode | test_amplitude (22 mV) | ff_hot_low | 56.4 mV | pass | 058a401 |
| testmode | test_amplitude (22 mV) | ss_bcs_hot | 13.1 mV | fail | 058a401 |
| testmode | test_amplitude (22 mV) | ff_wcs_cold | 77.0 mV | pass | 058a401 |
| testmode | residual_bound | ss_cold_typ | 1.68 % | fail | 058a401 |
| testmode | residual_bound | ff_hot_low | 1.58 % | fail | 058a401 |
| testmode | residual_bound | ss_bcs_hot | 4.23 % | fail | 058a401 |
| testmode | residual_bound | ff_wcs_cold | 1.21 % | fail | 058a401 |

The offset bench runs without mismatch here, so its figure only shows that the comparator resolves 1 mV at node B at every crossing. The test amplitude row was 15 mV when these runs were made, and it is judged here against its present 22 mV.

On the schematic bank of those commits, the cap codes chosen at the crossings (12 to 17) lay well inside the code range. The bank was re-centred for the drawn core afterwards and puts ss_hot at code 3 and ff_cold at code 28 on the extracted core. Each crossing takes its resistors and capacitors, supply and temperature from between those two corners, so its gm/C is expected to lie between theirs and its code inside that range, which the runs on the extracted core below show (codes 10 to 16).

## What failed

Supply rejection misses 35 dB at all four crossings, as it does at three locked corners, for the cause recorded in doc/failures.md. At ss_bcs_hot, slow transistors with fast passives, the test mode fails: the limited oscillation is only 13.1 mV per side, and the count reads 3.16 % under the held-state centre, for the causes listed under held-state and interferer. The test amplitude is also short at ss_cold_typ. The residual bound misses at every crossing, as at the locked corners. Start-up, stability, the trim rows and the comparator work at every crossing. Each failing row is already open in signoff/pending, and the crossings that fail are named under the crossed item there.

## On the extracted core

`make crossed` was run once more, outside CI, on commit 50a0123, where every bench simulates the extracted core of layout/core.tcl. The command for each crossing was

```
signoff sim benches/crossed.toml trim psr stability startup offset testmode --corner CROSSING --samples 0 -j 1 --out build/crossed/CROSSING
```

| Bench | Row | Crossing | Figure | Result |
|---|---|---|---|---|
| trim | centre | ss_cold_typ | -0.26 % (code 16, Q code 15) | pass |
| trim | centre | ff_hot_low | 0.19 % (code 10, Q code 16) | pass |
| trim | centre | ss_bcs_hot | -0.23 % (code 11, Q code 7) | pass |
| trim | centre | ff_wcs_cold | -0.21 % (code 11, Q code 28) | pass |
| trim | q_loaded | ss_cold_typ | 51.9 | pass |
| trim | q_loaded | ff_hot_low | 78.8 | pass |
| trim | q_loaded | ss_bcs_hot | 57.7 | pass |
| trim | q_loaded | ff_wcs_cold | 85.2 | pass |
| psr | psr | ss_cold_typ | 26.4 dB | fail |
| psr | psr | ff_hot_low | 23.0 dB | fail |
| psr | psr | ss_bcs_hot | 24.0 dB | fail |
| psr | psr | ff_wcs_cold | 28.9 dB | fail |
| stability | stability | ss_cold_typ | 72.3 degrees | pass |
| stability | stability | ff_hot_low | 73.1 degrees | pass |
| stability | stability | ss_bcs_hot | 75.1 degrees | pass |
| stability | stability | ff_wcs_cold | 65.6 degrees | pass |
| startup | startup | ss_cold_typ | 298 ns | pass |
| startup | startup | ff_hot_low | 252 ns | pass |
| startup | startup | ss_bcs_hot | 257 ns | pass |
| startup | startup | ff_wcs_cold | 375 ns | pass |
| offset | comparator decides | all four | under 0.0001 mV offset without mismatch, hysteresis under 0.12 mV | pass |
| testmode | testmode | ss_cold_typ | -0.55 % | pass |
| testmode | testmode | ff_hot_low | 0.66 % | pass |
| testmode | testmode | ss_bcs_hot | -1.39 % | pass |
| testmode | testmode | ff_wcs_cold | 0.22 % | pass |
| testmode | test_amplitude (22 mV) | ss_cold_typ | 15.8 mV | fail |
| testmode | test_amplitude (22 mV) | ff_hot_low | 43.7 mV | pass |
| testmode | test_amplitude (22 mV) | ss_bcs_hot | 11.1 mV | fail |
| testmode | test_amplitude (22 mV) | ff_wcs_cold | 88.6 mV | pass |
| testmode | residual_bound | ss_cold_typ | 1.89 % | fail |
| testmode | residual_bound | ff_hot_low | 1.39 % | fail |
| testmode | residual_bound | ss_bcs_hot | 1.98 % | fail |
| testmode | residual_bound | ff_wcs_cold | 1.104 % | fail |

On the extracted core the test-mode row now passes at ss_bcs_hot (-1.39 % against -3.16 % on the schematic). What fails at the crossings is what fails at the locked corners: supply rejection at all four, the test amplitude at the two slow crossings, where the limited oscillation is small and the 101 MHz interferer beats with it (doc/failures.md), and the residual bound at all four, by 0.004 % at ff_wcs_cold. Every block works at every crossing: the trim finds its codes inside the range, both common-mode loops keep at least 65 degrees, the bias starts, the comparator decides and the count comes within 1.4 % of the .ac centre. These misses are listed in signoff/pending.
