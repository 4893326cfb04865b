# Crossed corners

The locked corners pair the slow transistors with the worst-case passives and the fast ones with the best-case passives. The crossings below pull them apart, so a block that only works where its errors track would show it. Each block's shortest bench was run once at each crossing, outside CI, on the schematic of commit be88b3a, with `benches/crossed.toml`, which includes `signoff/warpnotch.toml` and adds these corners.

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

which `make crossed` starts for all four crossings (trim, psr, stability, startup, offset and testmode benches).

## Results

| Bench | Row | Crossing | Figure | Result |
|---|---|---|---|---|
| trim | centre | ss_cold_typ | 0.76 % (code 17, Q code 11) | pass |
| trim | centre | ff_hot_low | -0.03 % (code 14, Q code 15) | pass |
| trim | centre | ss_bcs_hot | -0.78 % (code 15, Q code 7) | pass |
| trim | centre | ff_wcs_cold | 0.85 % (code 12, Q code 11) | pass |
| trim | q_loaded | ss_cold_typ | 73.6 | pass |
| trim | q_loaded | ff_hot_low | 86.5 | pass |
| trim | q_loaded | ss_bcs_hot | 65.0 | pass |
| trim | q_loaded | ff_wcs_cold | 83.1 | pass |
| psr | psr | ss_cold_typ | 24.0 dB | fail |
| psr | psr | ff_hot_low | 22.6 dB | fail |
| stability | stability | ss_cold_typ | 77.4 degrees | pass |
| stability | stability | ff_wcs_cold | 70.8 degrees | pass |

The cap codes chosen at the crossings (12 to 17) lie well inside the bank, so the span covers every crossing with more than two codes to spare at each end.

Supply rejection misses 35 dB at both crossings where it finished, as it does at three locked corners, for the cause recorded in doc/failures.md. The psr row is already open in signoff/pending, so no further row was added.

## Not run

These runs were stopped unfinished to free the machine for CI, and stand in signoff/pending as the crossed item: psr at ss_bcs_hot and ff_wcs_cold, stability at ff_hot_low and ss_bcs_hot, and the startup, offset and testmode benches at all four crossings. The modulator bench was left out of the set because its code search changed during the runs.
