# Crossed corners

The locked corners pair the slow transistors with the worst-case passives and the fast ones with the best-case passives. The crossings below pull them apart, so a block that only works where its errors track would show it. Each block's shortest bench was run once at each crossing, outside CI, with `benches/crossed.toml`, which includes `signoff/warpnotch.toml` and adds these corners. The trim, psr at two crossings and stability at two crossings ran on the schematic of commit be88b3a, and the rest on the schematic of commit 058a401, whose circuits are the same. None of them ran on the extracted core, which came later.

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

On the schematic bank of those commits, the cap codes chosen at the crossings (12 to 17) lay well inside the code range. The bank was re-centred for the drawn core afterwards and puts ss_hot at code 3 and ff_cold at code 28 on the extracted core. Each crossing takes its resistors and capacitors, supply and temperature from between those two corners, so its gm/C is expected to lie between theirs and its code inside that range. That has not been run on the extracted core.

## What failed

Supply rejection misses 35 dB at all four crossings, as it does at three locked corners, for the cause recorded in doc/failures.md. At ss_bcs_hot, slow transistors with fast passives, the test mode fails: the limited oscillation is only 13.1 mV per side, and the count reads 3.16 % under the held-state centre, for the causes listed under held-state and interferer. The test amplitude is also short at ss_cold_typ. The residual bound misses at every crossing, as at the locked corners. Start-up, stability, the trim rows and the comparator work at every crossing. Each failing row is already open in signoff/pending, and the crossings that fail are named under the crossed item there.
