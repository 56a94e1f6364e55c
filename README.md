# Concurrent 2.4/5.2 GHz low-noise amplifier on IHP SG13G2

This IP is the low-noise amplifier of a 2.4/5.2 GHz WLAN receive front end. One signal path amplifies both bands at the same time from a 1.2 V supply. The input device is an inductively degenerated cascode with an added gate-source capacitor, and a series and parallel LC network ahead of the gate gives the two input resonances. The load is two parallel LC tanks in series, one per band, and each tank has a 3-bit switched-capacitor bank, so both output resonances can be trimmed back to band centre at every corner. A source follower drives the 50 ohm output. For strong signals a GAIN pin switches a resistive shunt across each tank, which lowers the gain by 12 to 15 dB in both bands at once.

The circuit is built from the kit's sg13_lv MOS, cap_cmim and rppd devices. The five inductors are lumped models with a Q of 10 at both band centres and sit outside the core. Every bench feeds the IP through a package: one bond wire of 1 nH and 0.2 ohm to VDD, and down-bonds of 0.2 nH and 0.05 ohm under each of its two grounds, apart from both ports' returns and from Ls, which returns to the board on a pin of its own. The IP carries its own damped supply decoupling.

## Block diagram

```
RFIN --Cc1-- A --Lg-- B --(L3 || C3)-- G --+ M1 (Cex from G to S, Ls from S to VSS_LS)
                                             |
                                             M2 cascode, gate at VDD with 12 pF to VSS_STAGE
                                             |
          VDD --(L1 || bank_lo)-- X --(L2 || bank_hi)-- D --+-- M3 follower, M4 sink --Cc3-- RFOUT
                                                            |
                                                    (two tanks in series, both banks floating,
                                                     each with an rppd and PMOS shunt on GAIN)

IREF -- lna_bias --+-- ISTG -- MB1 replica under MB2 -- Rbias -- G
                   +-- IBUF -- MB4 replica -- gate filter -- M4

supply --1 nH, 0.2 ohm (package)-- VDD --+-- lna_decap (3.3 ohm + 98 pF MOS, 9.6 pF MIM) -- VSS
VSS --0.2 nH-- board, VSS_STAGE (stage) --0.2 nH-- board, VSS_LS (Ls) -- board
```

| Block | Contents | Ports | Area |
|---|---|---|---|
| lna_bias | PMOS mirror, MP0 diode on IREF, MP1 and MP2 copying 100 uA each, common-centroid row | IREF, ISTG, IBUF, VDD, VSS | 3,030 um2 |
| lna_stage | M1 (32 times the replica), M2, replica MB1 with cascode replica MB2, Rbias, Cex, Cc1, C3, a 12 pF MOS capacitor at M2's gate bar, substrate-tap ring | RFIN, A, B, G, S, D, ISTG, VDD, VSS | 8,022 um2 |
| lna_bank_lo | fixed MIM and 3-bit binary switched MIM of the 2.4 GHz tank, floating, each switch between two MIM units with its gate behind its own 49 kohm rppd, and the gain-step shunt (9 ohm rppd and 270 um PMOS, gate behind 49 kohm) | P, N, T0, T1, T2, GAIN, VDD, VSS | 31,348 um2 |
| lna_bank_hi | the same for the 5.2 GHz tank, with a 33 ohm and 48 um shunt | P, N, T0, T1, T2, GAIN, VDD, VSS | 16,227 um2 |
| lna_buffer | follower M3, sink M4 (30 units of MB4 with MB4 at the centre), Cc3, substrate-tap ring | IN, OUT, IBUF, VDD, VSS | 8,939 um2 |
| lna_decap | damped MOS bulk for the package resonance and a low-loss MIM | VDD, VSS | 9,970 um2 |
| ind_q10 | inductor model, L and Rs shunted by Rp, Q of 10.0 at 2.4 and 5.2 GHz | A, B, parameter l | not drawn |
| lna_dualband | top level: the blocks, the five inductors and the wire estimates | RFIN, RFOUT, IREF, TRIM_LO0..2, TRIM_HI0..2, GAIN, VDD, VSS, VSS_STAGE, VSS_LS | not drawn |

Each leaf block is drawn by a short gdstk script in `layout/` from the kit's PCells, and its own configuration in `signoff/` holds it to zero DRC errors, an LVS match and its own rows on its extraction. The areas above are signoff's figures. The top level is not drawn. Its wire estimates on the nets between blocks, on the inductor leads and on the VDD runs to the stage and the buffer carry the capacitance and the series resistance of their stated metal and size, and stay in every run. The kit's DRC deck, which signoff runs with the recommended rules on, does not flag the recommended rule TM2.bR (5 um between TopMetal2 lines, one of them wider than 5 um, side by side over more than 50 um) on gaps like those across bank_lo's fixed-MIM ring drawn at 2 um, so bank_lo's script keeps that space by its own geometry (design notes, TopMetal2 gaps over bank_lo's fixed MIM). The plots `doc/layout_*.png` show each block.

The stage has a ground of its own (VSS_STAGE). With one ground for every block behind 0.5 nH, the output and decap currents moved the stage's bulk and its gate capacitor, and mu fell to 0.66 near 5.5 GHz. The design notes give the case.

CI extracts capacitance only, so the layouts keep their wiring resistance small by construction: via arrays at every level of every RF connection and straps sized for the design currents at the kit's electromigration limits. The design notes hold the table of cuts, resistance and current density of every connection against its budget, and what the extraction leaves out. `make rc` runs the same amplifier with Magic's resistance extraction beside it.

## Results

Every figure below comes from the extracted netlists of all six drawn blocks, with the top level's wire estimates and the package with both grounds behind their down-bonds, from `signoff run signoff/lna.toml` in `.ci/run` on a fresh clone of commit dca82f3 on 25 December 2026 (SIGNOFF PASS; later commits change documents and the pending list's wording only), except the model rows, which compare the Python model built from block runs on the same netlists with the transistors. Each row is met in high gain with the codes that the trim procedure picked. The worst column gives the worst of the four corners (tt, ss_hot, ss_cold, ff_cold) and the corner where it fell. The input match and the noise figure hold over each whole WLAN band, 2.400 to 2.4835 GHz and 5.150 to 5.350 GHz, read on grids of 4.9 and 5 MHz that include both edges. The [datasheet](doc/datasheet.md) gives every row at every corner, with plots and caveats.

| Row | Limit | tt | Worst of the corners |
|---|---|---|---|
| S21 at 2.4 GHz | at least 9 dB | 17.13 dB | 15.22 dB (ss_hot) |
| S21 at 5.2 GHz | at least 9 dB | 15.72 dB | 14.05 dB (ss_hot) |
| S21 at 2.4 GHz, 30 mismatch samples at tt | at least 9 dB | | 16.53 dB |
| S21 at 5.2 GHz, 30 mismatch samples at tt | at least 9 dB | | 15.06 dB |
| NF at 2.4 GHz | at most 5 dB (stretch 4 dB) | 2.53 dB | 3.24 dB (ss_hot) |
| NF at 5.2 GHz | at most 5 dB (stretch 4 dB) | 3.30 dB | 3.88 dB (ss_hot) |
| Worst NF over the 2.4 GHz band | at most 5 dB | 2.78 dB | 3.60 dB (ss_hot) |
| Worst NF over the 5.2 GHz band | at most 5 dB | 3.39 dB | 4.03 dB (ss_hot) |
| S11 at 2.4 GHz | at most -7 dB | -16.4 dB | -12.7 dB (ff_cold) |
| S11 at 5.2 GHz | at most -7 dB | -14.7 dB | -11.6 dB (ff_cold) |
| Worst S11 over the 2.4 GHz band | at most -7 dB | -16.4 dB | -12.0 dB (ss_cold) |
| Worst S11 over the 5.2 GHz band | at most -7 dB | -13.9 dB | -10.9 dB (ff_cold) |
| Least mu, 0.1 to 15 GHz | above 1 | 1.045 | 1.033 (ff_cold) |
| S21 peak error at 2.4 GHz after trim | within 3 % | 0.08 % | 1.06 % (ss_cold) |
| S21 peak error at 5.2 GHz after trim | within 3 % | 0.47 % | 1.14 % (ss_cold) |
| Output tone against AC gain, 2.4 GHz | within 1.5 dB | 0.058 dB | 0.082 dB (ss_cold) |
| Output tone against AC gain, 5.2 GHz | within 1.5 dB | 0.075 dB | 0.088 dB (ff_cold) |
| Lower tone gain, two -40 dBm tones | at least 9 dB | 15.64 dB | 14.04 dB (ss_hot) |
| Supply power, bias branch included | at most 15 mW at tt | 8.09 mW | |
| Model S21 against transistors, 2.4 GHz | within 1 dB | 0.31 dB | 0.40 dB (ff_cold) |
| Model S21 against transistors, 5.2 GHz | within 1 dB | 0.47 dB | 0.66 dB (ff_cold) |
| IIP3 at 2.4 GHz, model (stretch) | at least -18 dBm | -14.2 dBm | -15.0 dBm (ff_cold) |
| IIP3 at 5.2 GHz, model (stretch) | at least -18 dBm | -13.1 dBm | -15.1 dBm (ss_cold) |

The same run holds five rows of the project's own. The least mu with 0.5 nH in each down-bond is 1.033 (ff_cold), and with the trim pins driven from 1 Mohm instead of 1 mohm the code-4 peaks move by 0.006 % and 0.006 % and S21 by under 0.005 dB at tt, against limits of 0.3 % and 0.2 dB.

The untrimmed peak error, which the specification asks to be reported, is 0.03 % and 1.31 % at tt (codes 4 and 4) and reaches 4.2 % at 2.4 GHz and 4.8 % at 5.2 GHz (both ff_cold). The stage takes 3.37 mA and the buffer with the two mirror copies 3.27 mA at tt (supply bench).

### Low gain

With GAIN low, `signoff run signoff/lna_gain_step.toml` of the same CI run holds the mode on the same extracted blocks and benches, at the codes that the trim picks in high gain, and ends in SIGNOFF PASS. Its limits are the project's own. The datasheet gives every row at every corner.

| Row | Limit | tt | Worst of the corners |
|---|---|---|---|
| Gain step at 2.4 GHz, high minus low | 10 to 16 dB | 13.06 dB | 11.99 dB (ss_hot) to 13.84 dB (ff_cold) |
| Gain step at 5.2 GHz, high minus low | 10 to 16 dB | 13.53 dB | 12.01 dB (ss_hot) to 15.06 dB (ff_cold) |
| Low-gain S21 at 2.4 GHz below the band's low-gain peak | at most 1 dB | 0.085 dB | 0.48 dB (ss_cold) |
| Low-gain S21 at 5.2 GHz below the band's low-gain peak | at most 1 dB | 0.065 dB | 0.14 dB (ss_cold) |
| S11 at 2.4 GHz in low gain | at most -7 dB | -15.1 dB | -11.0 dB (ff_cold) |
| S11 at 5.2 GHz in low gain | at most -7 dB | -12.5 dB | -10.6 dB (ff_cold) |
| Worst S11 over the 2.4 GHz band in low gain | at most -7 dB | -15.1 dB | -11.0 dB (ff_cold) |
| Worst S11 over the 5.2 GHz band in low gain | at most -7 dB | -12.0 dB | -9.70 dB (ff_cold) |
| Least mu in low gain, 0.1 to 15 GHz | above 1 | 1.045 | 1.033 (ff_cold) |
| Tone gain 100 ns after GAIN toggles, 2.4 GHz, against the final mode | at most 0.5 dB | 0.003 dB | 0.006 dB (ss_cold) |
| Tone gain 100 ns after GAIN toggles, 5.2 GHz, against the final mode | at most 0.5 dB | 0.002 dB | 0.002 dB (ss_cold) |
| Model S21 against transistors in low gain, 2.4 GHz | at most 1 dB | 0.25 dB | 0.28 dB (ff_cold) |
| Model S21 against transistors in low gain, 5.2 GHz | at most 1 dB | 0.12 dB | 0.17 dB (ff_cold) |

In low gain the input P1dB is -11.2 and -8.4 dBm at tt and -12.4 and -9.2 dBm at ss_hot, 10.1 to 13.6 dB above high gain's, and a -15 dBm blocker at 2.4 GHz moves the 5.2 GHz gain by -0.69 dB at tt against -10.1 dB in high gain (`make linearity` of 25 December 2026 on the circuits of commit dca82f3, in the datasheet). In high gain the shunts cost 0.27 dB (tt) and 0.41 dB (ss_hot) of S21 at 5.2 GHz and at most 0.03 dB of S21 at 2.4 GHz and of NF, at the same trimmed codes as before they went in (runs with the input network before its re-tune for the whole WLAN bands).

### Design figures

These design figures have no row. The least mu with 2 nH in the supply in place of 1 nH is 1.033 (ff_cold) to 1.061 (ss_hot), so the IP tolerates at least 2 nH of supply inductance with 0.2 nH down-bonds, but not with 0.5 nH down-bonds. From 1 to 15 GHz mu stays at 2.31 or more. The noise parameters at RFIN at tt (`signoff sim signoff/lna.toml noise_parameters --corner tt` on 25 December 2026, circuits of commit dca82f3) are NFmin 1.75 dB, Rn 31.4 ohm and Gamma_opt 0.52 at 11 degrees at 2.4 GHz, and NFmin 3.21 dB, Rn 26.0 ohm and Gamma_opt 0.16 at 35 degrees at 5.2 GHz, so NF with 50 ohm lies 0.78 dB and 0.09 dB above NFmin. The noise optimum therefore sits near the upper band and not between the bands. The crossings of process, passives, supply, temperature and reference current, each process at both ends of the supply and temperature ranges among them, are in the crossings document (`doc/crossings.md`, `make crossings` of 25 December 2026 on the same circuits, high gain), and every one meets the specification's limits, with the worst S11 over a band at -11.5 dB (2.4 GHz) and -10.6 dB (5.2 GHz).

With the wiring's resistance extracted as well (`make rc`, 25 December 2026, same circuits), S21 falls by 1.3 to 1.5 dB and NF rises by 0.16 to 0.23 dB at tt and ss_hot. Every figure stays within the specification's limits, and the worst NF is 4.11 dB at 5.2 GHz at ss_hot. The S21 loss is more than the 0.5 dB that the layout was drawn for, and it stays open in `signoff/pending`. The largest input at which every device stays within the kit's 1.6 V limits is -20 dBm at tt and -25 dBm at ff_cold in high gain and -15 and -10 dBm at 2.4 and 5.2 GHz in low gain (`make ratings` of 25 December 2026, same circuits), set by M3's gate and M2's drain following D against a grounded bulk.

`signoff/pending`, which CI prints, holds three items. The noise optimum between the bands is unmet: the re-size records show a point at the same stage current that meets it and every limit at every corner, at a cost of about 3 dB of gain, and it is not drawn yet. The S21 loss with wiring resistance is over its 0.5 dB target. The shunts cost 0.41 dB of S21 at 5.2 GHz in high gain at ss_hot, over their 0.3 dB budget.

## Model

The model of the amplifier is written in two forms from the same block runs. `lna/equations.py` holds the frequency-table form: the input network with every inductor loss and lead, the stage as a nodal solve of G, S and the cascode node together with D, X, VDD and VSS, both banks as pi sections at every code, the package's bond wire, the decap from VDD to VSS and the down-bonds under VSS, and the follower's gain into 50 ohm. `lna/centre.py` holds the band-centre form, which takes scalar parameters at each band centre (gm, Ct, Cgd and gds of M1, each tank's C(k), G(k) and its shunt in low gain, the follower's gain and output resistance, the package) and writes S21, S11 and NF out as the input network's divider, the degenerated stage's transconductance, two parallel tanks in series on the package, and the follower into its load. `lna/parameters.py` runs the three block decks (`benches/model_*.sp`) at the bench's corner on the netlists that signoff hands it, both modes of the banks included, so no value is carried over from an earlier run, and `lna/amplifier.py` puts the two together. Its IIP3 cascades the stage's and the follower's coefficients from DC sweeps, with the second-order products fed back at the tone spacing and at twice the tone frequency. The trim procedure takes its tank law from the model (`lna/tank_law.json`, written by `make law` through `lna/law.py`). The sizing uses the same stage equations.

The model bench prints both forms against the extracted transistors in both modes at every corner. In the run above the table form agrees within 0.66 dB in high gain and 0.28 dB in low gain, and the band-centre form within 0.51 dB in high gain and 0.32 dB in low gain. The VDD runs to the stage and the buffer are not in the model, which is most of what is left at 5.2 GHz in high gain.

## Set-up

```
make
make test
```

`make` creates its own virtual environment in `build/venv` from `requirements.txt`, builds the gm/ID tables, the sizing report (`build/sizing/report.txt`), the six layouts (`build/gds`), their extraction and the tank law report from it (`build/bank/report.txt`), and then runs the amplifier at tt on the extraction, as signed off, and prints S21, S11, mu and NF in both bands with the codes it trimmed to. The kit's PCells are generated with a temporary folder inside `build`, so two builds on one machine do not collide. `make test` also writes a two-port Touchstone file for each corner at its trimmed codes from the extraction (`make touchstone`, into `build/touchstone`), runs pytest, which reads them back through the trim procedure, and then runs `signoff run` on every configuration in `signoff/`. It is the test command that `.ci/run` calls.

To run `signoff` by hand after `make`, put the virtual environment first on PATH, because signoff rebuilds layouts with the project's scripts, which import gdstk:

```
export PATH=$PWD/build/venv/bin:$PATH
signoff run signoff/lna_stage.toml
signoff sim signoff/lna.toml sparam --corner tt --samples 0
```

These targets stay outside CI. `make crossings` runs the crossings of process, passives, supply, temperature and reference current, and `make resize` the stage sweep on the whole amplifier (`python3 -m lna.resize --records` writes the re-size records, judged on the specification's limits at every corner, to `doc/resize_sweep.csv`). `make linearity` runs the transistor two-tone, compression and blocker transients at every corner in high gain and the compression and blocker transients in low gain at tt and ss_hot (29 minutes on 4 workers), `make ratings` the device voltages under a rising tone at tt and ff_cold in both modes (25 minutes on 3 workers), `make rc` the amplifier with wiring resistance and with the RF MOS model beside the capacitance-only extraction (about 3 minutes), and `make rfcmim` the amplifier with the kit's RF MIM model on the RF-path capacitors. `make law` fits the trim's tank law with the model on the extracted blocks at tt and rewrites `lna/tank_law.json`. `make plots` draws the datasheet's plots and its two results tables from the last `signoff run signoff/lna.toml` and `signoff run signoff/lna_gain_step.toml`.

The project needs ngspice, KLayout with its Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the build machine (it is not part of this repository). Only a run whose last line reads SIGNOFF PASS is signed off. The runs of `signoff/lna.toml` and `signoff/lna_gain_step.toml` and each block's own configuration end in SIGNOFF PASS.

## Working on a block

A block bench runs at one corner with `python3 -m lna.kit benches/buffer_ac.sp --corner ss_cold`, an amplifier bench with its trim on the schematic with `python3 -m lna.bench sparam --corner tt`, and any bench on the extraction with `signoff sim signoff/lna.toml sparam --corner tt`. `python3 -m lna.trim FILE.s2p --codes LO HI` reads a Touchstone file measured at those codes and prints both peaks and the next codes. The design review of the plan is kept in `doc/design_review.rst`, and the failures met on the way in `doc/design_notes.md`.
