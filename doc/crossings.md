# Crossings

The four corners of the specification pair slow transistors with slow passives and fast with fast. The crossings below pair them the other way, put the fast transistors hot at the low supply, move the bench reference current by 10 %, and take each process to both ends of the supply and temperature ranges (1.08 and 1.32 V, -40 and 85 C) with its passives paired as the corners pair them. Three of those twelve (ss_108_hot, ss_108_cold and ff_132_cold) are the corners ss_hot, ss_cold and ff_cold again. Each was run outside CI with `make crossings` on 25 December 2026, on the circuits of commit dca82f3, on the netlists that signoff extracted from the six drawn blocks (`build/extracted`), with the package, both grounds behind their down-bonds and the top level's wire estimates. For each crossing we ran every block's shortest bench and the trimmed sparam, noise and trim benches of the whole amplifier.

| Crossing | MOS | VDD | Temperature | Resistors and capacitors | IREF |
|---|---|---|---|---|---|
| ss_cold_typ | ss | 1.08 V | -40 C | typ | 100 uA |
| ff_hot_low | ff | 1.08 V | 85 C | typ | 100 uA |
| ss_hot_bcs | ss | 1.08 V | 85 C | bcs | 100 uA |
| ff_cold_wcs | ff | 1.32 V | -40 C | wcs | 100 uA |
| tt_iref90 | tt | 1.20 V | 27 C | typ | 90 uA |
| tt_iref110 | tt | 1.20 V | 27 C | typ | 110 uA |
| ss_hot_iref90 | ss | 1.08 V | 85 C | wcs | 90 uA |
| ff_cold_iref110 | ff | 1.32 V | -40 C | bcs | 110 uA |
| tt_108_cold | tt | 1.08 V | -40 C | typ | 100 uA |
| tt_108_hot | tt | 1.08 V | 85 C | typ | 100 uA |
| tt_132_cold | tt | 1.32 V | -40 C | typ | 100 uA |
| tt_132_hot | tt | 1.32 V | 85 C | typ | 100 uA |
| ss_108_cold | ss | 1.08 V | -40 C | wcs | 100 uA |
| ss_108_hot | ss | 1.08 V | 85 C | wcs | 100 uA |
| ss_132_cold | ss | 1.32 V | -40 C | wcs | 100 uA |
| ss_132_hot | ss | 1.32 V | 85 C | wcs | 100 uA |
| ff_108_cold | ff | 1.08 V | -40 C | bcs | 100 uA |
| ff_108_hot | ff | 1.08 V | 85 C | bcs | 100 uA |
| ff_132_cold | ff | 1.32 V | -40 C | bcs | 100 uA |
| ff_132_hot | ff | 1.32 V | 85 C | bcs | 100 uA |

## Block benches

The limits are the block budgets that each block's own configuration holds: copy error within 5 % (bias_dc), stage current from 2.5 to 4.5 mA (stage_dc), sink current from 2.4 to 3.6 mA (buffer_ac), bank Q at code 7 of at least 20 (bank_lo_ac, bank_hi_ac) and a VDD impedance peak of at most 6 ohm behind the package (decap_z). The copy error is referred to the crossing's own IREF.

| Crossing | ISTG copy % | IBUF copy % | Stage mA | Sink mA | Q lo | Q hi | Z peak ohm |
|---|---|---|---|---|---|---|---|
| ss_cold_typ | -0.77 | -0.77 | 3.21 | 2.72 | 43.1 | 54.1 | 4.84 |
| ff_hot_low | -0.10 | -0.10 | 3.46 | 3.05 | 39.1 | 49.7 | 4.69 |
| ss_hot_bcs | -0.56 | -0.56 | 3.26 | 2.83 | 40.4 | 51.1 | 4.99 |
| ff_cold_wcs | 0.96 | 0.96 | 3.55 | 3.23 | 53.1 | 65.4 | 4.59 |
| tt_iref90 | 0.22 | 0.22 | 3.05 | 2.75 | 48.3 | 60.1 | 4.75 |
| tt_iref110 | 0.10 | 0.10 | 3.67 | 3.31 | 48.3 | 60.1 | 4.75 |
| ss_hot_iref90 | -0.51 | -0.51 | 2.94 | 2.57 | 33.3 | 42.9 | 4.91 |
| ff_cold_iref110 | 0.88 | 0.88 | 3.86 | 3.53 | 63.5 | 75.4 | 4.60 |
| tt_108_cold | -0.54 | -0.54 | 3.23 | 2.84 | 45.5 | 56.7 | 4.72 |
| tt_108_hot | -0.35 | -0.35 | 3.32 | 2.94 | 38.5 | 49.0 | 4.81 |
| tt_132_cold | 0.67 | 0.67 | 3.39 | 3.11 | 58.8 | 71.3 | 4.69 |
| tt_132_hot | 0.64 | 0.64 | 3.63 | 3.17 | 48.0 | 59.8 | 4.77 |
| ss_108_cold | -0.77 | -0.77 | 3.21 | 2.72 | 39.3 | 49.9 | 4.83 |
| ss_108_hot | -0.56 | -0.56 | 3.26 | 2.83 | 33.3 | 42.9 | 4.91 |
| ss_132_cold | 0.44 | 0.44 | 3.28 | 3.00 | 53.2 | 65.7 | 4.79 |
| ss_132_hot | 0.42 | 0.42 | 3.44 | 3.07 | 43.1 | 54.4 | 4.86 |
| ff_108_cold | -0.27 | -0.27 | 3.27 | 2.96 | 51.9 | 63.4 | 4.63 |
| ff_108_hot | -0.10 | -0.10 | 3.46 | 3.05 | 43.2 | 54.2 | 4.74 |
| ff_132_cold | 0.96 | 0.96 | 3.55 | 3.23 | 63.5 | 75.4 | 4.60 |
| ff_132_hot | 0.89 | 0.89 | 3.83 | 3.28 | 51.4 | 63.3 | 4.69 |

## Whole amplifier, trimmed

S21, S11 and NF are in dB at 2.4 and 5.2 GHz, the band columns give the worst S11 and NF over 2.400 to 2.4835 GHz and 5.150 to 5.350 GHz, and the peak errors after trim are in percent, with the codes that the trim procedure picked.

| Crossing | S21 2.4 | S21 5.2 | S11 2.4 | S11 5.2 | S11 2.4 band | S11 5.2 band | mu | NF 2.4 | NF 5.2 | NF 2.4 band | NF 5.2 band | Peak error 2.4 | Peak error 5.2 | Codes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_typ | 17.5 | 16.3 | -16.0 | -14.2 | -16.0 | -13.4 | 1.04 | 2.03 | 2.64 | 2.25 | 2.71 | 0.01 | 0.39 | 4 5 |
| ff_hot_low | 16.1 | 14.5 | -17.1 | -14.8 | -17.1 | -14.0 | 1.05 | 2.96 | 3.88 | 3.24 | 4.00 | 0.26 | 0.71 | 4 5 |
| ss_hot_bcs | 15.5 | 13.7 | -11.6 | -11.5 | -11.6 | -10.6 | 1.04 | 2.85 | 4.23 | 3.07 | 4.27 | 0.55 | 0.46 | 6 6 |
| ff_cold_wcs | 18.1 | 17.4 | -17.9 | -13.6 | -11.5 | -11.2 | 1.05 | 2.19 | 2.48 | 2.51 | 2.62 | 1.01 | 1.01 | 3 4 |
| tt_iref90 | 16.4 | 14.9 | -16.2 | -14.3 | -16.2 | -13.7 | 1.05 | 2.59 | 3.44 | 2.85 | 3.55 | 0.08 | 0.55 | 4 5 |
| tt_iref110 | 17.8 | 16.4 | -16.6 | -15.0 | -16.6 | -14.2 | 1.04 | 2.48 | 3.17 | 2.73 | 3.26 | 0.08 | 0.39 | 4 5 |
| ss_hot_iref90 | 14.5 | 13.2 | -19.8 | -12.7 | -12.4 | -11.2 | 1.06 | 3.32 | 4.06 | 3.68 | 4.22 | 1.06 | 0.85 | 2 3 |
| ff_cold_iref110 | 19.3 | 17.6 | -13.0 | -11.7 | -13.0 | -11.0 | 1.03 | 1.82 | 2.65 | 1.96 | 2.68 | 0.19 | 0.45 | 6 7 |
| tt_108_cold | 17.4 | 16.2 | -16.3 | -14.3 | -16.3 | -13.4 | 1.04 | 2.04 | 2.66 | 2.25 | 2.75 | 0.02 | 0.39 | 4 5 |
| tt_108_hot | 15.7 | 14.1 | -16.5 | -14.4 | -16.5 | -13.8 | 1.05 | 3.00 | 3.97 | 3.29 | 4.08 | 0.27 | 0.75 | 4 5 |
| tt_132_cold | 18.3 | 17.1 | -16.3 | -14.8 | -16.3 | -13.9 | 1.04 | 2.01 | 2.60 | 2.22 | 2.67 | 0.11 | 0.23 | 4 5 |
| tt_132_hot | 16.7 | 15.1 | -16.6 | -14.9 | -16.6 | -14.3 | 1.05 | 2.94 | 3.82 | 3.21 | 3.92 | 0.21 | 0.60 | 4 5 |
| ss_108_cold | 17.0 | 16.4 | -19.1 | -12.9 | -12.0 | -11.2 | 1.05 | 2.23 | 2.56 | 2.57 | 2.67 | 1.06 | 1.13 | 3 3 |
| ss_108_hot | 15.2 | 14.0 | -19.4 | -12.8 | -12.1 | -11.4 | 1.06 | 3.24 | 3.88 | 3.60 | 4.03 | 1.05 | 0.93 | 2 3 |
| ss_132_cold | 17.8 | 17.1 | -19.5 | -13.5 | -12.2 | -11.2 | 1.05 | 2.21 | 2.52 | 2.54 | 2.66 | 1.00 | 1.06 | 3 4 |
| ss_132_hot | 16.0 | 14.9 | -19.5 | -13.2 | -12.1 | -11.7 | 1.06 | 3.20 | 3.77 | 3.55 | 3.91 | 1.14 | 1.12 | 2 3 |
| ff_108_cold | 17.7 | 15.9 | -12.7 | -11.4 | -12.7 | -10.7 | 1.03 | 1.89 | 2.85 | 2.05 | 2.87 | 0.25 | 0.65 | 6 7 |
| ff_108_hot | 16.1 | 14.2 | -12.5 | -12.0 | -12.5 | -11.1 | 1.04 | 2.80 | 4.14 | 3.01 | 4.18 | 0.51 | 0.52 | 6 6 |
| ff_132_cold | 18.7 | 17.0 | -12.7 | -11.6 | -12.7 | -10.9 | 1.03 | 1.86 | 2.75 | 2.00 | 2.77 | 0.19 | 0.53 | 6 7 |
| ff_132_hot | 17.1 | 15.3 | -12.7 | -12.3 | -12.7 | -11.3 | 1.04 | 2.73 | 3.97 | 2.93 | 4.02 | 0.48 | 0.65 | 6 6 |

## Result

No block stopped working and no figure missed a limit of the specification at any crossing, so no crossing was added as a corner of a configuration of its own. The worst S11 over a band is -11.5 dB at 2.4 GHz (ff_cold_wcs) and -10.6 dB at 5.2 GHz (ss_hot_bcs). Three crossings miss the stretch NF of 4 dB at 5.2 GHz, ss_hot_bcs (4.23 dB), ff_108_hot (4.14 dB) and ss_hot_iref90 (4.06 dB), against 3.88 dB at ss_hot. The stretch row gates nothing, and this is stated here rather than as a row. The two-tone transient was not run at the crossings, since its tone errors stay below 0.09 dB at every corner.
