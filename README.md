# Concurrent 2.4/5.2 GHz low-noise amplifier on IHP SG13G2

This IP is the low-noise amplifier of a 2.4/5.2 GHz WLAN receive front end. One signal path amplifies both bands at the same time from a 1.2 V supply. The input device is an inductively degenerated cascode whose added gate-source capacitor places its optimum noise resistance between the two bands, and a series and parallel LC network ahead of the gate gives the two input resonances. The load is two parallel LC tanks in series, one per band, and each tank has a 3-bit switched-capacitor bank, so both output resonances can be trimmed back to band centre at every corner. A source follower drives the 50 ohm output.

The circuit is built from the kit's sg13_lv MOS, cap_cmim and rppd devices. The five inductors are lumped models with a Q of 10 at both band centres and sit outside the core.

## Block diagram

```
RFIN --Cc1-- A --Lg-- B --(L3 || C3)-- G --+ M1 (Cex from G to S, Ls from S to VSS)
                                             |
                                             M2 cascode, gate at VDD
                                             |
          VDD --(L1 || bank_lo)-- X --(L2 || bank_hi)-- D --+-- M3 follower, M4 sink --Cc3-- RFOUT
                                                            |
                                                    (two tanks in series)

IREF -- lna_bias --+-- ISTG -- MB1 replica under MB2 -- Rbias -- G
                   +-- IBUF -- MB4 replica -- gate filter -- M4
```

| Block | Contents | Ports |
|---|---|---|
| lna_bias | PMOS mirror, MP0 diode on IREF, MP1 and MP2 copying 100 uA each | IREF, ISTG, IBUF, VDD, VSS |
| lna_stage | M1, M2, replica MB1 with cascode replica MB2, Rbias, Cex, Cc1, C3, cascode gate decoupling | RFIN, A, B, G, S, D, ISTG, VDD, VSS |
| lna_bank_lo | fixed MIM and 3-bit binary switched MIM of the 2.4 GHz tank, switches to VSS | P, N, T0, T1, T2, VDD, VSS |
| lna_bank_hi | the same for the 5.2 GHz tank, floating, each switch between two MIM units | P, N, T0, T1, T2, VDD, VSS |
| lna_buffer | follower M3, sink M4 (30 units of MB4), Cc3 | IN, OUT, IBUF, VDD, VSS |
| ind_q10 | inductor model, L and Rs shunted by Rp, Q of 10.0 at 2.4 and 5.2 GHz | A, B, parameter l |
| lna_dualband | top level: the blocks, the five inductors and the wire estimates | RFIN, RFOUT, IREF, TRIM_LO0..2, TRIM_HI0..2, VDD, VSS |

The top level is not drawn. Its wire estimates on the nets between blocks and to the inductors follow a stated floorplan and stay in every run.

## Results

Every figure below comes from the schematic (transistors with junction areas and the top level's wire estimates), from the `signoff run signoff/lna.toml` that `.ci/run` made on a clean clone on 23 December 2026. Each row is met with the codes that the trim procedure picked. The worst column gives the worst of the four corners (tt, ss_hot, ss_cold, ff_cold) and the corner where it fell.

| Row | Limit | tt | Worst of the corners |
|---|---|---|---|
| S21 at 2.4 GHz | at least 9 dB | 16.03 dB | 13.53 dB (ss_hot) |
| S21 at 5.2 GHz | at least 9 dB | 15.19 dB | 13.59 dB (ss_hot) |
| S21 at 2.4 GHz, 30 mismatch samples at tt | at least 9 dB | | 15.67 dB |
| S21 at 5.2 GHz, 30 mismatch samples at tt | at least 9 dB | | 14.84 dB |
| NF at 2.4 GHz | at most 5 dB | 2.60 dB | 3.60 dB (ss_hot) |
| NF at 5.2 GHz | at most 5 dB | 2.83 dB | 3.50 dB (ss_hot) |
| S11 at 2.4 GHz | at most -7 dB | -21.0 dB | -13.6 dB (ss_cold) |
| S11 at 5.2 GHz | at most -7 dB | -9.69 dB | -8.43 dB (ss_cold) |
| Least mu, 0.1 to 15 GHz | above 1 | 1.045 | 1.033 (ff_cold) |
| S21 peak error at 2.4 GHz after trim | within 3 % | 0.05 % | 0.26 % (ss_hot) |
| S21 peak error at 5.2 GHz after trim | within 3 % | 0.93 % | 0.93 % (tt) |
| Output tone against AC gain, 2.4 GHz | within 1.5 dB | 0.028 dB | 0.034 dB (ff_cold) |
| Output tone against AC gain, 5.2 GHz | within 1.5 dB | 0.025 dB | 0.038 dB (ff_cold) |
| Lower tone gain, two -40 dBm tones | at least 9 dB | 15.16 dB | 13.51 dB (ss_hot) |
| Supply power, bias branch included | at most 15 mW at tt | 9.34 mW | |

The untrimmed peak error, which the specification asks to be reported, is 0.05 % and 0.93 % at tt (both codes at 4) and reaches 4.7 % at ff_cold, where the procedure picks codes 6 and 6. The model rows, the IIP3 stretch rows and every extracted figure are not built yet and are listed in `signoff/pending`, which CI prints.

## Set-up

```
python3 -m pip install -r requirements.txt
make test
```

`make` alone builds the gm/ID tables, the sizing report (`build/sizing/report.txt`) and the tank law report (`build/bank/report.txt`). `make test` runs pytest and then `signoff run` on every configuration in `signoff/`, and it is the test command that `.ci/run` calls after installing its packages into a fresh virtual environment.

The project needs ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the build machine (it is not part of this repository). Only a run whose last line reads SIGNOFF PASS is signed off. Until the open items are built, the run ends in SIGNOFF OPEN.

## Working on a block

A block bench runs at one corner with `python3 -m lna.kit benches/buffer_ac.sp --corner ss_cold`, and an amplifier bench with its trim with `python3 -m lna.bench sparam --corner tt`. `python3 -m lna.trim FILE.s2p` reads a measured Touchstone file and prints both peaks and the next codes. The design review of the plan is kept in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.md`.
