# Crossings

The four corners of the specification pair slow transistors with slow passives and fast with fast. The crossings below pair them the other way, put the fast transistors hot at the low supply, and move the bench reference current by 10 %. Each was run outside CI with `make crossings` on 23 December 2026, last on the RF-grade blocks of commit 0cdbba8, on the netlists that signoff extracted from the six drawn blocks (`build/extracted`), with the package, both grounds behind their down-bonds and the top level's wire estimates. For each crossing we ran every block's shortest bench and the trimmed sparam, noise and trim benches of the whole amplifier.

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

## Block benches

The limits are the block budgets that each block's own configuration holds: copy error within 5 % (bias_dc), stage current from 2.5 to 4.5 mA (stage_dc), sink current from 2.4 to 3.6 mA (buffer_ac), bank Q at code 7 of at least 20 (bank_lo_ac, bank_hi_ac) and a VDD impedance peak of at most 6 ohm behind the package (decap_z). The copy error is referred to the crossing's own IREF.

| Crossing | ISTG copy % | IBUF copy % | Stage mA | Sink mA | Q lo | Q hi | Z peak ohm |
|---|---|---|---|---|---|---|---|
| ss_cold_typ | -0.77 | -0.77 | 3.21 | 2.72 | 44.9 | 61.7 | 4.84 |
| ff_hot_low | -0.10 | -0.10 | 3.46 | 3.05 | 40.8 | 56.2 | 4.69 |
| ss_hot_bcs | -0.56 | -0.56 | 3.26 | 2.83 | 41.9 | 57.7 | 4.99 |
| ff_cold_wcs | 0.96 | 0.96 | 3.55 | 3.23 | 55.6 | 76.5 | 4.59 |
| tt_iref90 | 0.22 | 0.22 | 3.05 | 2.75 | 50.5 | 69.4 | 4.75 |
| tt_iref110 | 0.10 | 0.10 | 3.67 | 3.31 | 50.5 | 69.4 | 4.75 |
| ss_hot_iref90 | -0.51 | -0.51 | 2.94 | 2.57 | 34.6 | 48.0 | 4.91 |
| ff_cold_iref110 | 0.88 | 0.88 | 3.86 | 3.53 | 66.9 | 89.6 | 4.60 |

## Whole amplifier, trimmed

S21, S11 and NF are in dB at 2.4 and 5.2 GHz, and the peak errors after trim in percent, with the codes that the trim procedure picked.

| Crossing | S21 2.4 | S21 5.2 | S11 2.4 | S11 5.2 | mu | NF 2.4 | NF 5.2 | Peak error 2.4 | Peak error 5.2 | Codes |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold_typ | 16.6 | 16.5 | -12.4 | -14.2 | 1.04 | 2.40 | 2.67 | 0.64 | 0.37 | 4 5 |
| ff_hot_low | 15.2 | 14.6 | -11.9 | -14.8 | 1.05 | 3.43 | 3.93 | 1.02 | 0.71 | 4 5 |
| ss_hot_bcs | 15.2 | 13.9 | -19.2 | -10.9 | 1.04 | 3.16 | 4.28 | 0.81 | 0.81 | 6 6 |
| ff_cold_wcs | 16.4 | 17.5 | -8.4 | -13.8 | 1.05 | 2.70 | 2.51 | 0.29 | 1.10 | 2 3 |
| tt_iref90 | 15.5 | 15.1 | -12.6 | -14.3 | 1.05 | 3.01 | 3.48 | 0.76 | 0.55 | 4 5 |
| tt_iref110 | 16.9 | 16.6 | -12.1 | -15.0 | 1.04 | 2.91 | 3.21 | 0.77 | 0.38 | 4 5 |
| ss_hot_iref90 | 13.1 | 13.6 | -9.4 | -13.4 | 1.06 | 3.97 | 4.08 | 0.01 | 0.43 | 2 3 |
| ff_cold_iref110 | 18.9 | 17.8 | -15.9 | -11.1 | 1.03 | 2.09 | 2.69 | 0.59 | 0.19 | 6 7 |

## Result

No block stopped working and no figure missed a limit of the specification at any crossing, so no crossing was added as a corner of a configuration of its own. Two crossings miss the stretch NF of 4 dB at 5.2 GHz, ss_hot_bcs (4.28 dB) and ss_hot_iref90 (4.08 dB), against 3.90 dB at ss_hot. The stretch row gates nothing, and this is stated here rather than as a row. The two-tone transient was not run at the crossings, since its tone errors stay below 0.08 dB at every corner.
