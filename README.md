# Concurrent 2.4/5.2 GHz low-noise amplifier on IHP SG13G2

This IP is the low-noise amplifier of a 2.4/5.2 GHz WLAN receive front end. One signal path amplifies both bands at the same time from a 1.2 V supply. The input device is an inductively degenerated cascode with an added gate-source capacitor, and a series and parallel LC network ahead of the gate gives the two input resonances. The load is two parallel LC tanks in series, one per band, and each tank has a 3-bit switched-capacitor bank, so both output resonances can be trimmed back to band centre at every corner. A source follower drives the 50 ohm output.

The circuit is built from the kit's sg13_lv MOS, cap_cmim and rppd devices. The five inductors are lumped models with a Q of 10 at both band centres and sit outside the core. Every bench feeds the IP through a package: one bond wire of 1 nH and 0.2 ohm to VDD, and down-bonds of 0.2 nH and 0.05 ohm under each of its two grounds, apart from both ports' returns and from Ls, which returns to the board on a pin of its own. The IP carries its own damped supply decoupling.

## Block diagram

```
RFIN --Cc1-- A --Lg-- B --(L3 || C3)-- G --+ M1 (Cex from G to S, Ls from S to VSS_LS)
                                             |
                                             M2 cascode, gate at VDD with 12 pF to VSS_STAGE
                                             |
          VDD --(L1 || bank_lo)-- X --(L2 || bank_hi)-- D --+-- M3 follower, M4 sink --Cc3-- RFOUT
                                                            |
                                                    (two tanks in series, both banks floating)

IREF -- lna_bias --+-- ISTG -- MB1 replica under MB2 -- Rbias -- G
                   +-- IBUF -- MB4 replica -- gate filter -- M4

supply --1 nH, 0.2 ohm (package)-- VDD --+-- lna_decap (3.3 ohm + 98 pF MOS, 9.6 pF MIM) -- VSS
VSS --0.2 nH-- board, VSS_STAGE (stage) --0.2 nH-- board, VSS_LS (Ls) -- board
```

| Block | Contents | Ports | Area |
|---|---|---|---|
| lna_bias | PMOS mirror, MP0 diode on IREF, MP1 and MP2 copying 100 uA each, common-centroid row | IREF, ISTG, IBUF, VDD, VSS | 3,030 um2 |
| lna_stage | M1 (32 times the replica), M2, replica MB1 with cascode replica MB2, Rbias, Cex, Cc1, C3, a 12 pF MOS capacitor at M2's gate bar, substrate-tap ring | RFIN, A, B, G, S, D, ISTG, VDD, VSS | 7,890 um2 |
| lna_bank_lo | fixed MIM and 3-bit binary switched MIM of the 2.4 GHz tank, floating, each switch between two MIM units with its gate behind its own 49 kohm rppd | P, N, T0, T1, T2, VDD, VSS | 31,298 um2 |
| lna_bank_hi | the same for the 5.2 GHz tank | P, N, T0, T1, T2, VDD, VSS | 15,970 um2 |
| lna_buffer | follower M3, sink M4 (30 units of MB4 with MB4 at the centre), Cc3, substrate-tap ring | IN, OUT, IBUF, VDD, VSS | 8,939 um2 |
| lna_decap | damped MOS bulk for the package resonance and a low-loss MIM | VDD, VSS | 9,970 um2 |
| ind_q10 | inductor model, L and Rs shunted by Rp, Q of 10.0 at 2.4 and 5.2 GHz | A, B, parameter l | not drawn |
| lna_dualband | top level: the blocks, the five inductors and the wire estimates | RFIN, RFOUT, IREF, TRIM_LO0..2, TRIM_HI0..2, VDD, VSS, VSS_STAGE, VSS_LS | not drawn |

Each leaf block is drawn by a short gdstk script in `layout/` from the kit's PCells, and its own configuration in `signoff/` holds it to zero DRC errors, an LVS match and its own rows on its extraction. The areas above are signoff's figures. The top level is not drawn. Its wire estimates on the nets between blocks, on the inductor leads and on the VDD runs to the stage and the buffer carry the capacitance and the series resistance of their stated metal and size, and stay in every run. The plots `doc/layout_*.png` show each block.

The stage has a ground of its own (VSS_STAGE). With one ground for every block behind 0.5 nH, the output and decap currents moved the stage's bulk and its gate capacitor, and mu fell to 0.66 near 5.5 GHz. The design notes give the case.

CI extracts capacitance only, so the layouts keep their wiring resistance small by construction: via arrays at every level of every RF connection and straps sized for the design currents at the kit's electromigration limits. The design notes hold the table of cuts, resistance and current density of every connection against its budget, and what the extraction leaves out. `make rc` runs the same amplifier with Magic's resistance extraction beside it.

## Results

Every figure below comes from the extracted netlists of all six drawn blocks, with the top level's wire estimates and the package, from `signoff run signoff/lna.toml` on 23 December 2026, except the model rows, which compare the Python model built from block runs on the same netlists with the transistors. Each row is met with the codes that the trim procedure picked. The worst column gives the worst of the four corners (tt, ss_hot, ss_cold, ff_cold) and the corner where it fell. The [datasheet](doc/datasheet.md) gives every row at every corner, with plots and caveats.

| Row | Limit | tt | Worst of the corners |
|---|---|---|---|
| S21 at 2.4 GHz | at least 9 dB | 15.16 dB | 12.77 dB (ss_hot) |
| S21 at 5.2 GHz | at least 9 dB | 14.97 dB | 13.15 dB (ss_hot) |
| S21 at 2.4 GHz, 30 mismatch samples at tt | at least 9 dB | | 14.67 dB |
| S21 at 5.2 GHz, 30 mismatch samples at tt | at least 9 dB | | 14.47 dB |
| NF at 2.4 GHz | at most 5 dB (stretch 4 dB) | 2.88 dB | 3.76 dB (ss_hot) |
| NF at 5.2 GHz | at most 5 dB (stretch 4 dB) | 3.33 dB | 3.98 dB (ss_hot) |
| S11 at 2.4 GHz | at most -7 dB | -20.1 dB | -12.2 dB (ss_cold) |
| S11 at 5.2 GHz | at most -7 dB | -11.8 dB | -9.43 dB (ss_cold) |
| Least mu, 0.1 to 15 GHz | above 1 | 1.045 | 1.033 (ff_cold) |
| S21 peak error at 2.4 GHz after trim | within 3 % | 0.22 % | 1.09 % (ss_cold) |
| S21 peak error at 5.2 GHz after trim | within 3 % | 0.01 % | 1.23 % (ss_cold) |
| Output tone against AC gain, 2.4 GHz | within 1.5 dB | 0.028 dB | 0.032 dB (ff_cold) |
| Output tone against AC gain, 5.2 GHz | within 1.5 dB | 0.036 dB | 0.036 dB (tt) |
| Lower tone gain, two -40 dBm tones | at least 9 dB | 14.93 dB | 12.76 dB (ss_hot) |
| Supply power, bias branch included | at most 15 mW at tt | 8.10 mW | |
| Model S21 against transistors, 2.4 GHz | within 1 dB | 0.062 dB | 0.092 dB (ss_cold) |
| Model S21 against transistors, 5.2 GHz | within 1 dB | 0.102 dB | 0.140 dB (ss_cold) |
| IIP3 at 2.4 GHz, model (stretch) | at least -18 dBm | -12.6 dBm | -13.6 dBm (ff_cold) |
| IIP3 at 5.2 GHz, model (stretch) | at least -18 dBm | -12.8 dBm | -13.7 dBm (ss_cold) |

The untrimmed peak error, which the specification asks to be reported, is 0.22 % and 0.01 % at tt (both codes at 4) and reaches 4.8 % at 2.4 GHz and 3.8 % at 5.2 GHz at ff_cold, where the procedure picks codes 6 and 6. The stage takes 3.38 mA and the buffer with the two mirror copies 3.27 mA at tt (supply bench).

These design figures have no row. The least mu with 2 nH in the supply in place of 1 nH is 1.033 (ff_cold) to 1.061 (ss_hot), so the IP tolerates at least 2 nH of supply inductance. From 1 to 15 GHz mu stays at 1.91 or more. The noise parameters at RFIN at tt (`signoff sim signoff/lna.toml noise_parameters --corner tt`) are NFmin 1.94 dB, Rn 37.6 ohm and Gamma_opt 0.54 at 8 degrees at 2.4 GHz, and NFmin 3.28 dB, Rn 25.2 ohm and Gamma_opt 0.13 at 28 degrees at 5.2 GHz. The noise optimum therefore sits near the upper band and not between the bands, which the design notes explain. The crossings of process, passives, supply, temperature and reference current are in `doc/crossings.md`, and every one meets the specification's limits.

The one item left in `signoff/pending`, which CI prints, is the placement of the noise optimum between the bands, which three recorded attempts could not reach without missing the gain target at ss_hot.

## Model

`lna/model.py` is a small-signal model of the whole amplifier: the input network with every inductor loss, the stage as a nodal solve of G, S and the cascode node together with D, X and VDD, both banks as pi sections at every code, the package and the decap at VDD, and the follower's gain into 50 ohm. The sizing uses the same stage equations. Its parameters come from three block decks (`benches/model_*.sp`) that the model bench runs at each corner on the netlists that signoff hands it, so no value is carried over from an earlier run. Its IIP3 cascades the stage's and the follower's coefficients from DC sweeps, with the second-order products fed back at the tone spacing and at twice the tone frequency. The trim procedure takes its tank law from the model (`lna/tank_law.json`, written by `make law`). The model agrees with the extracted transistors on S21 within 0.14 dB at every corner (model bench of the `signoff run signoff/lna.toml` of 23 December 2026), and its IIP3 lies 0.6 to 1.4 dB below a transistor two-tone on the extraction at tt and ss_hot (`make linearity` of 23 December 2026, in the datasheet).

## Set-up

```
make
make test
```

`make` creates its own virtual environment in `build/venv` from `requirements.txt`, builds the gm/ID tables, the sizing report (`build/sizing/report.txt`), the six layouts (`build/gds`) and the tank law report from their extraction (`build/bank/report.txt`), and then runs the amplifier at tt on the schematic and prints S21, S11 and NF in both bands with the codes it trimmed to. `make test` also writes a two-port Touchstone file for each corner at its trimmed codes from the extraction (`make touchstone`, into `build/touchstone`), runs pytest, which reads them back through the trim procedure, and then runs `signoff run` on every configuration in `signoff/`. It is the test command that `.ci/run` calls.

These targets stay outside CI. `make crossings` runs the crossings of process, passives, supply, temperature and reference current, and `make resize` the stage sweep on the whole amplifier. `make linearity` runs the transistor two-tone, compression and blocker transients at tt and ss_hot (about 40 minutes), and `make rfcmim` the amplifier with the kit's RF MIM model on the RF-path capacitors. `make law` fits the trim's tank law with the model on the extracted blocks at tt and rewrites `lna/tank_law.json`. `make plots` draws the datasheet's plots and its results table from the last `signoff run signoff/lna.toml`.

The project needs ngspice, KLayout with its Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the build machine (it is not part of this repository). Only a run whose last line reads SIGNOFF PASS is signed off. The run of `signoff/lna.toml` and each block's own configuration end in SIGNOFF PASS.

## Working on a block

A block bench runs at one corner with `python3 -m lna.kit benches/buffer_ac.sp --corner ss_cold`, an amplifier bench with its trim on the schematic with `python3 -m lna.bench sparam --corner tt`, and any bench on the extraction with `signoff sim signoff/lna.toml sparam --corner tt`. `python3 -m lna.trim FILE.s2p --codes LO HI` reads a Touchstone file measured at those codes and prints both peaks and the next codes. The design review of the plan is kept in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.md`.
