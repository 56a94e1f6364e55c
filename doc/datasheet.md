# lna_dualband: concurrent 2.4/5.2 GHz low-noise amplifier, IHP SG13G2

lna_dualband amplifies the 2.4 GHz and 5.2 GHz WLAN bands at the same time on one signal path from a 1.2 V supply. The input device is an inductively degenerated cascode with an added gate-source capacitor, and a series and parallel LC network ahead of its gate gives the two input resonances. The load is two parallel LC tanks in series, one per band. Each tank carries a 3-bit switched MIM bank, so both gain peaks can be trimmed back to band centre at every corner, and a resistive shunt that the GAIN pin switches in for a low-gain mode. A source follower drives the 50 ohm output, and a PMOS mirror sets both bias currents from one 100 uA reference. The five inductors (Lg, L3, Ls, L1, L2) sit outside the core, and the IP carries its own damped supply decoupling against the package.

The six drawn blocks take 77,536 um2 (lna_stage 8,022, lna_bank_lo 31,348, lna_bank_hi 16,227, lna_buffer 8,939, lna_bias 3,030 and lna_decap 9,970 um2). The top level is not drawn. Its floorplan is a core of about 450 x 300 um with each bank at its inductor's pins and the other inductors on the input edge.

## Pins

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | RF input, 50 ohm, both bands. DC-blocked on chip by a 4 pF MIM, so the pin has no DC path of its own. |
| RFOUT | output | RF output into 50 ohm, from the source follower through a 6 pF MIM. The output resistance is about 33 ohm. |
| IREF | bias | Reference current, 100 uA drawn out of the pin to VSS. The pin sits on a PMOS diode to VDD. |
| TRIM_LO0, TRIM_LO1, TRIM_LO2 | input | Code of the 2.4 GHz bank, bit 0 first. Static CMOS levels, 0 V or VDD. |
| TRIM_HI0, TRIM_HI1, TRIM_HI2 | input | Code of the 5.2 GHz bank, bit 0 first. Static CMOS levels, 0 V or VDD. |
| GAIN | input | Gain mode. VDD for high gain, 0 V for low gain. Static CMOS level, driving two PMOS gates through 49 kohm rppd each. |
| VDD | supply | 1.2 V supply, through the package. |
| VSS | ground | Ground of the banks, the buffer, the bias and the decap. |
| VSS_STAGE | ground | Ground of the gain stage and of its cascode gate capacitor, on down-bonds of its own. |
| VSS_LS | ground | Return of Ls. Its pad and down-bonds are part of the 0.174 nH of Ls. |

## Off-core inductors

The five inductors sit outside the core and are part of the design. Every figure below is for these values, each with a Q of 10 at 2.4 and 5.2 GHz and the lead resistance of the top level's wire estimates.

| Inductor | Between | Value | Sets |
|---|---|---|---|
| Lg | A and B | 4.1 nH | both input resonances, in series with the L3 tank |
| L3 | B and G, across C3 (0.73 pF, on chip) | 3.0 nH | the split between the two input resonances |
| Ls | S and VSS_LS | 0.174 nH | the input resistance, pad and down-bonds included |
| L1 | VDD and X, across bank_lo | 0.85 nH | the 2.4 GHz tank |
| L2 | X and D, across bank_hi | 1.1 nH | the 5.2 GHz tank |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply at the bench side of the bond wire | 1.08 | 1.20 | 1.32 | V |
| Bond wire to VDD | | 1 nH and 0.2 ohm | | |
| Down-bonds under VSS and under VSS_STAGE, each | | 0.2 nH and 0.05 ohm | 0.5 nH | |
| Temperature | -40 | 27 | 85 | C |
| Reference current drawn from IREF | | 100 | | uA |
| Output resistance of the reference source | | 1 | | Mohm |
| Source and load impedance | | 50 | | ohm |
| Trim code of each bank | 0 | 4 | 7 | |
| GAIN, low gain and high gain | 0 | | VDD | V |

Every bench feeds VDD from the bench supply through the package's bond wire of 1 nH and 0.2 ohm, and puts each of the IP's two grounds behind 0.2 nH and 0.05 ohm of down-bonds. Both ports and Ls return to the board's ground apart from them. The decoupling inside the IP is damped for this package, and the amplifier stays unconditionally stable with twice the bond wire's inductance while the down-bonds are 0.2 nH, and with 0.5 nH in each down-bond while the bond wire is 1 nH (the sparam bench prints both, and the results table gives the second as the row mu with 0.5 nH of ground). With both, 2 nH of bond wire and 0.5 nH down-bonds, it fails at ff_cold (mu below 1 in the 5.2 GHz band). Each ground must have its own down-bonds. With one ground for every block behind 0.5 nH, mu falls to 0.66 near 5.5 GHz at tt.

The benches drive the trim pins straight from 0 V or VDD. Each switch gate sits behind a 49 kohm rppd inside its bank, so the gate's RF termination is the bank's own and the pins' driver does not matter: at code 4 and tt, driving the pins from 1 Mohm instead of from 1 mohm moves neither peak nor S21 by more than the rows trim_driver_peak and trim_driver_s21 of the results table show. The gates settle within 1 % in 0.4 us after a pin toggles.

The results below are given at four corners:

| Corner | MOS | VDD | Temperature | Resistors, capacitors |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_hot | ss | 1.08 V | 85 C | wcs |
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_cold | ff | 1.32 V | -40 C | bcs |

## Trim

A bank code is TRIM_x0 + 2 TRIM_x1 + 4 TRIM_x2. A higher code switches in more capacitance and lowers that band's peak, by about 2 % a step in both bands at tt. Code 4 puts both peaks at band centre at tt. Process, temperature and supply move the peaks by up to about 5 % before trim, which is more than the 3 % that the specification allows after trim, so the codes must be set for every part.

The trim procedure needs one S21 sweep over both bands for each step. S21 is measured at codes 4 and 4, and the peaks are taken below and above 3.5 GHz. The 5.2 GHz code is picked first from the tank law, because that bank loads the 2.4 GHz tank, and S21 is measured again. The 2.4 GHz code is then picked from the new sweep. Last, the four neighbouring pairs of codes are measured, and we keep the pair whose worse peak error is smaller. Five to seven sweeps are usually enough.

`python3 -m lna.trim FILE.s2p --codes LO HI` reads a measured two-port Touchstone file taken at codes LO and HI and prints both peaks and the next codes. For example, the S-parameters of the extracted amplifier at ss_hot at codes 4 and 4, written out as Touchstone (sparam deck, 25 December 2026, circuits of commit dca82f3), give:

```
$ python3 -m lna.trim ss_hot_code44.s2p --codes 4 4
measured at codes 4 4
lo peak 2.3087 GHz, error -3.80 %, next code 3
hi peak 5.1049 GHz, error -1.83 %, next code 3
Measure again at the 5.2 GHz code before taking the 2.4 GHz one, because that bank loads the 2.4 GHz tank.
```

At this corner the trim bench of the run named in the results table then measures codes 4 and 3, picks 3 for the 2.4 GHz bank and, after the neighbour search, settles on codes 2 and 3, which leave errors of 1.05 % and 0.93 %.

## Gain step

Each tank has a shunt across it for strong signals: an rppd from the tank's lower node in series with a PMOS to its upper node (9 ohm and 270 um in bank_lo across X and VDD, 33 ohm and 48 um in bank_hi across D and X). Both tank nodes sit at VDD in DC, so a PMOS with its gate at 0 V conducts, and GAIN drives both gates directly through their own 49 kohm rppd: GAIN at VDD leaves the shunts off (high gain), GAIN at 0 V puts about 17 ohm across the 2.4 GHz tank and 75 ohm across the 5.2 GHz tank (low gain). Each shunt sets its own band's step, because the other band sees it behind the small reactance of its own tank. The PMOS sits at the upper node, so in high gain its off capacitance hangs behind the rppd.

Low gain is used at the codes that the trim procedure picks in high gain, so the trim is done once in high gain. Every row of the results table below holds in high gain. The low-gain table comes from a configuration of its own on the same extracted blocks, benches and corners, and its limits are the project's:

<!-- generated low-gain table of python3 -m lna.plots --table; edit the generator, not this block -->

Generated by `python3 -m lna.plots --table` from the run of `signoff run signoff/lna_gain_step.toml` on 25 December 2026, which ended in SIGNOFF PASS (.ci/run on a fresh clone of commit dca82f3).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.4 GHz, high gain minus low gain | at least 10 dB and at most 16 dB | 13.06 | 11.99 | 12.62 | 13.84 | extracted | met |
| S21 at 5.2 GHz, high gain minus low gain | at least 10 dB and at most 16 dB | 13.53 | 12.01 | 12.85 | 15.06 | extracted | met |
| Low-gain S21 peak below 3.5 GHz less low-gain S21 at 2.4 GHz | at most 1 dB | 0.085 | 0.37 | 0.48 | 0.001 | extracted | met |
| Low-gain S21 peak above 3.5 GHz less low-gain S21 at 5.2 GHz | at most 1 dB | 0.065 | 0.14 | 0.14 | 0.002 | extracted | met |
| S11 at 2.4 GHz in low gain | at most -7 dB | -15.09 | -24.70 | -24.41 | -10.99 | extracted | met |
| S11 at 5.2 GHz in low gain | at most -7 dB | -12.45 | -11.60 | -11.37 | -10.57 | extracted | met |
| Worst S11 from 2.400 to 2.4835 GHz in low gain | at most -7 dB | -15.09 | -14.82 | -13.89 | -10.99 | extracted | met |
| Worst S11 from 5.150 to 5.350 GHz in low gain | at most -7 dB | -12.03 | -10.15 | -9.90 | -9.70 | extracted | met |
| Least mu from 0.1 to 15 GHz in low gain | at least 1 | 1.045 | 1.061 | 1.054 | 1.033 | extracted | met |
| 2.4 GHz tone gain 100 ns after GAIN toggles against the final mode held, magnitude | at most 0.5 dB | 0.003 |  | 0.006 |  | extracted | met |
| 5.2 GHz tone gain 100 ns after GAIN toggles against the final mode held, magnitude | at most 0.5 dB | 0.004 |  | 0.002 |  | extracted | met |
| Model S21 against transistors at 2.4 GHz in low gain, magnitude | at most 1 dB | 0.25 | 0.24 | 0.24 | 0.28 | model | met |
| Model S21 against transistors at 5.2 GHz in low gain, magnitude | at most 1 dB | 0.12 | 0.080 | 0.009 | 0.17 | model | met |

<!-- end of generated low-gain table -->

The shunt damps the 2.4 GHz tank to a Q near 1, so the shape of low-gain S21 near 2.4 GHz follows the input network, whose lower resonance lies inside the band. In low gain S21 at 2.4 GHz is 3.2 to 4.9 dB over the corners and lies at most 0.48 dB below the band's low-gain peak, and the step holds its limits.

![S21 and S11 in both modes at tt](modes.png)

After GAIN toggles, each band's gain comes within 0.5 dB of its final value in 27.5 ns (2.4 GHz) and 15 ns (5.2 GHz) at tt, and in 37.5 and 10 ns at ss_cold, the slower direction in each case (settling bench of the run named in the low-gain table, a -40 dBm tone in each band, gain read over whole 2.5 ns periods after a 1 ns ramp on GAIN). Going to low gain is the slower way at 2.4 GHz, since the 270 um PMOS's gate charges through its 49 kohm rppd. 100 ns after the toggle every tone lies within 0.007 dB of its final value.

In high gain the shunts cost 0.27 dB (tt) and 0.41 dB (ss_hot) of S21 at 5.2 GHz, at the same trimmed codes as before they went in, and at most 0.03 dB of S21 at 2.4 GHz and of NF in either band (runs with the input network before its re-tune for the whole WLAN bands). In low gain the noise figure is 4.2 and 5.9 dB at tt and up to 5.2 and 6.6 dB at ss_hot at the band centres, and up to 5.8 and 6.9 dB over the bands at ss_hot (gain_step bench, design figures).

## Results

Every figure in the table comes from the extracted netlists of the six drawn blocks, with the top level's wire estimates, the off-core inductor models and the package, at the codes that the trim procedure picked at each corner. Rows marked model come from the Python model of gain, noise, IIP3 and tank detuning. The mismatch rows are 30 samples at tt, each trimmed on its own. A stretch row is reported and gates nothing.

<!-- generated by python3 -m lna.plots --table; edit the generator, not this block -->

Generated by `python3 -m lna.plots --table` from the run of `signoff run signoff/lna.toml` on 25 December 2026, which ended in SIGNOFF PASS (.ci/run on a fresh clone of commit dca82f3).

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Netlist | Status |
|---|---|---|---|---|---|---|---|
| S21 at 2.4 GHz | at least 9 dB | 17.13 | 15.22 | 17.01 | 18.69 | extracted | met |
| S21 at 5.2 GHz | at least 9 dB | 15.72 | 14.05 | 16.35 | 16.96 | extracted | met |
| S21 at 2.4 GHz over mismatch | at least 9 dB | 16.53 to 17.50 over 30 samples |  |  |  | extracted | met |
| S21 at 5.2 GHz over mismatch | at least 9 dB | 15.06 to 16.14 over 30 samples |  |  |  | extracted | met |
| Noise figure at 2.4 GHz | at most 5 dB | 2.53 | 3.24 | 2.23 | 1.86 | extracted | met |
| Noise figure at 5.2 GHz | at most 5 dB | 3.30 | 3.88 | 2.56 | 2.75 | extracted | met |
| Noise figure at 2.4 GHz, stretch | at most 4 dB (stretch) | 2.53 | 3.24 | 2.23 | 1.86 | extracted | met (stretch) |
| Noise figure at 5.2 GHz, stretch | at most 4 dB (stretch) | 3.30 | 3.88 | 2.56 | 2.75 | extracted | met (stretch) |
| S11 at 2.4 GHz | at most -7 dB | -16.42 | -19.43 | -19.14 | -12.75 | extracted | met |
| S11 at 5.2 GHz | at most -7 dB | -14.68 | -12.84 | -12.93 | -11.56 | extracted | met |
| Worst S11 from 2.400 to 2.4835 GHz | at most -7 dB | -16.42 | -12.08 | -12.04 | -12.75 | extracted | met |
| Worst S11 from 5.150 to 5.350 GHz | at most -7 dB | -13.95 | -11.35 | -11.25 | -10.86 | extracted | met |
| Worst noise figure from 2.400 to 2.4835 GHz | at most 5 dB | 2.78 | 3.60 | 2.57 | 2.00 | extracted | met |
| Worst noise figure from 5.150 to 5.350 GHz | at most 5 dB | 3.39 | 4.03 | 2.67 | 2.77 | extracted | met |
| Least mu from 0.1 to 15 GHz | at least 1 | 1.045 | 1.061 | 1.054 | 1.033 | extracted | met |
| S21 peak error near 2.4 GHz after trim | at most 3 % | 0.077 | 1.05 | 1.06 | 0.19 | extracted | met |
| S21 peak error near 5.2 GHz after trim | at most 3 % | 0.47 | 0.93 | 1.14 | 0.53 | extracted | met |
| S21 peak error near 2.4 GHz before trim, reported | none, reported | 0.032 | 3.72 | 3.46 | 4.21 | extracted | measured (stretch) |
| S21 peak error near 5.2 GHz before trim, reported | none, reported | 1.31 | 1.83 | 1.43 | 4.76 | extracted | measured (stretch) |
| 2.4 GHz output tone against AC gain, magnitude | at most 1.5 dB | 0.058 | 0.024 | 0.082 | 0.066 | extracted | met |
| 5.2 GHz output tone against AC gain, magnitude | at most 1.5 dB | 0.075 | 0.005 | 0.014 | 0.088 | extracted | met |
| Lower of the two tone gains, typical | at least 9 dB | 15.64 |  |  |  | extracted | met |
| Lower of the two tone gains | at least 9 dB | 15.64 | 14.04 | 16.34 | 16.87 | extracted | met |
| Supply power from a transient, bias branch included | at most 15 mW | 8.09 |  |  |  | extracted | met |
| Model S21 against transistors at 2.4 GHz, magnitude | at most 1 dB | 0.31 | 0.34 | 0.092 | 0.40 | model | met |
| Model S21 against transistors at 5.2 GHz, magnitude | at most 1 dB | 0.47 | 0.080 | 0.22 | 0.66 | model | met |
| IIP3 at 2.4 GHz from the model, stretch | at least -18 dBm (stretch) | -14.2 | -12.9 | -15.0 | -15.0 | model | met (stretch) |
| IIP3 at 5.2 GHz from the model, stretch | at least -18 dBm (stretch) | -13.1 | -12.6 | -15.1 | -13.4 | model | met (stretch) |

<!-- end of generated table -->

At tt the amplifier draws 6.74 mA from the supply: 3.37 mA in the stage, 3.27 mA in the buffer and both mirror copies, and the 100 uA reference (supply bench of the same run). The same run holds the project's own rows: the least mu from 0.1 to 15 GHz with 0.5 nH in each down-bond is 1.033 at ff_cold (row mu_ground), and with the trim pins driven from 1 Mohm instead of 1 mohm the code-4 peaks move by 0.006 % and 0.006 % and S21 by 0.004 and 0.0002 dB at tt (rows trim_driver_peak and trim_driver_s21, at most 0.3 % and 0.2 dB).

The noise parameters at RFIN at tt, extracted, are NFmin 1.75 dB, Rn 31.4 ohm and Gamma_opt 0.52 at 11 degrees at 2.4 GHz, and NFmin 3.21 dB, Rn 26.0 ohm and Gamma_opt 0.16 at 35 degrees at 5.2 GHz (`signoff sim signoff/lna.toml noise_parameters --corner tt` on 25 December 2026, circuits of commit dca82f3). The noise optimum therefore sits near the upper band. With a 50 ohm source, NF lies 0.78 dB above NFmin at 2.4 GHz and 0.09 dB at 5.2 GHz.

## Absolute maximum ratings

The largest RF input at which every device stays within the kit's limits, in each mode at the codes trimmed in high gain, comes from one-tone transients at band centre from -30 to 0 dBm in 5 dB steps on the extracted amplifier with the package (`make ratings`, 25 December 2026, at tt and ff_cold, on the circuits of commit dca82f3). For every MOS device the run reads all six terminal-pair voltages (gate-source, gate-drain, drain-source, gate-bulk, drain-bulk, source-bulk) and each junction's forward bias. The limit is 1.6 V on every pair, from the safe-operating-area parameters of the kit's sg13_lv model cards (VGS_MAX to VSB_MAX), and a junction counts as forward biased above 0.5 V. The same model file states 1.5 V as the largest drain-source voltage, which no device reaches before another pair passes 1.6 V.

| Corner | Mode | Band | Largest input within the limits | First over the limit at the next step | Largest input without forward bias |
|---|---|---|---|---|---|
| tt | high | 2.4 GHz | -20 dBm | M3, gate-bulk, 1.83 V at -15 dBm | -20 dBm |
| tt | high | 5.2 GHz | -20 dBm | M2, drain-bulk, 1.81 V at -15 dBm | -20 dBm |
| tt | low | 2.4 GHz | -15 dBm | M3, gate-bulk, 1.65 V at -10 dBm | -5 dBm |
| tt | low | 5.2 GHz | -10 dBm | M2, drain-bulk, 1.68 V at -5 dBm | 0 dBm |
| ff_cold | high | 2.4 GHz | -25 dBm | M3, gate-bulk, 1.75 V at -20 dBm | -20 dBm |
| ff_cold | high | 5.2 GHz | -25 dBm | M2, drain-bulk, 1.74 V at -20 dBm | -20 dBm |
| ff_cold | low | 2.4 GHz | -15 dBm | M3, gate-bulk, 1.82 V at -10 dBm | -10 dBm |
| ff_cold | low | 5.2 GHz | -10 dBm | M2, drain-bulk, 1.75 V at -5 dBm | 0 dBm |

D sits at VDD in DC, and both M3's gate and M2's drain follow it against a bulk at ground, so at 1.32 V only 0.28 V of swing at D is left before 1.6 V. Low gain lowers that swing by the step, which lifts the largest input by 5 to 15 dB. In high gain the first junction to conduct is the 5.2 GHz shunt's PMOS, whose drain and source sit on X and, behind the rppd, on D, with its NWell on VDD: both nodes rise above VDD with the tank's swing, and the junction passes 0.5 V at -15 dBm in both bands at tt (0.63 V at 2.4 GHz, 0.59 V at 5.2 GHz). Before the shunts went in, the 5.2 GHz band kept its junctions below 0.5 V up to -5 dBm. In low gain no junction passes 0.5 V up to -5 dBm at 2.4 GHz and 0 dBm at 5.2 GHz at tt. The largest inputs in high gain lie at or just above the input P1dB, so the limits are reached about where the gain compresses.

## Wiring resistance

The results table comes from a capacitance-only extraction, as CI signs off. `make rc` runs the same amplifier with the stage, both banks and the buffer extracted with resistance as well (signoff's extraction with parasitics = "rc" on a copy of the configuration), and once at tt with the kit's RF MOS model (rfmode=1, which adds gate resistance and non-quasi-static charge) on M1, M2 and M3. The run of 25 December 2026 (circuits of commit dca82f3, high gain) gives, at the codes the trim picked in each run:

| Change from the capacitance-only extraction | S21, 2.4 GHz | S21, 5.2 GHz | NF, 2.4 GHz | NF, 5.2 GHz | S11, 2.4 GHz | S11, 5.2 GHz |
|---|---|---|---|---|---|---|
| wiring resistance, tt | -1.40 dB | -1.48 dB | +0.16 dB | +0.20 dB | -0.52 dB | -0.15 dB |
| wiring resistance, ss_hot | -1.33 dB | -1.54 dB | +0.19 dB | +0.23 dB | -3.35 dB | -0.17 dB |
| RF MOS model, tt | +0.06 dB | +0.47 dB | -0.01 dB | -0.04 dB | +2.24 dB | +0.68 dB |

With wiring resistance the worst figures at ss_hot are S21 of 13.9 and 12.5 dB and NF of 3.43 and 4.11 dB, within the specification's limits and 0.11 dB over the 4 dB stretch target at 5.2 GHz. Before the gain-step shunts were drawn the same run gave -0.98 and -1.20 dB of S21 at tt, so the drawn shunts add about 0.3 dB to the resistive loss in each band. Magic's resistance extraction also writes elements of 1 Mohm or more, up to 1e15 ohm (51 in the stage, 27 and 21 in the banks, 8 in the buffer). The run is not a sign-off.

## Plots

Every plot names the run that made it in its footer.

![S21 at every corner](s21.png)

S21 of the trimmed amplifier at every corner, with the codes that each corner was trimmed to.

![S11 at every corner](s11.png)

S11 at every corner. At tt both input resonances fall inside their WLAN bands (2.45 and 5.24 GHz), the slow corners move them just below the bands and ff_cold just above. The 5.2 GHz match is the weaker one, and its worst point over the band is -10.9 dB at 5.150 GHz at ff_cold.

![S22 at every corner](s22.png)

S22 at every corner. No row judges it. With the follower's output resistance of about 33 ohm it stays between -9.6 and -11.9 dB at 2.4 GHz and between -12.1 and -14.7 dB at 5.2 GHz.

![Noise figure at every corner](nf.png)

Noise figure with a 50 ohm source at every corner, in 100 MHz steps from 2.4 to 5.2 GHz. The figure between the bands follows the gain notch and is clipped.

![NFmin and Gamma_opt at tt](nfmin.png)

NFmin and Gamma_opt at RFIN at tt. They come from a fit of the transistors' noise factor at 13 source reflections at each frequency, run by `python3 -m lna.plots` on the extracted netlists with the noise_source bench, and not from the model. The notch between the bands is left out.

![Peak frequency against code](peak_code.png)

S21 peak against bank code, the other bank at code 4. The lines are the model's prediction at every corner, built from that corner's block runs. The filled dots are the transistors' peaks from the S21 sweeps of the trim procedure, and the open squares the transistors at every code at tt, which the model bench runs. At tt the model lies within 3 MHz of the transistors at every code.

![Two-tone output spectrum](twotone.png)

Output spectrum at tt with a -40 dBm tone in each band, from the two-tone transient with a Hann window, in dBm into 50 ohm. The third-order products are marked.

![S21 over mismatch](mismatch.png)

S21 of 30 mismatch samples at tt, each trimmed on its own, against the amplifier without mismatch.

The layout plots show each drawn block with its size and area:

![lna_stage](layout_lna_stage.png)
![lna_bank_lo](layout_lna_bank_lo.png)
![lna_bank_hi](layout_lna_bank_hi.png)
![lna_buffer](layout_lna_buffer.png)
![lna_bias](layout_lna_bias.png)
![lna_decap](layout_lna_decap.png)

## Linearity

The IIP3 rows of the results table come from the model, which takes each device's second- and third-order coefficients from DC sweeps of the stage and the buffer and feeds them through the amplifier's own network at the tones, at their 50 MHz spacing and at twice the tone frequency. The follower sets the intercept in both bands. A transistor two-tone on the extracted amplifier checks it. It was run on 25 December 2026 by `make linearity` at all four corners (circuits of commit dca82f3, 139 ngspice runs in 50 min on 4 workers, beside another run), at the codes that the trim picked (4 and 5 at tt, 2 and 3 at ss_hot, 3 and 3 at ss_cold, 6 and 7 at ff_cold), with tones 50 MHz apart at -40, -35 and -30 dBm each and 10 ns of settling before a 20 ns window. The third-order products rise by 3.00 to 3.27 dB per dB of input at every corner, band and step of level, and halving the time step with a tighter reltol moved them by 0.10 dB or less at tt. The table quotes the lower of the two products at -35 dBm a tone. Every figure of this section is in high gain unless it says low gain.

| Figure | Band | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| IIP3, transistors | 2.4 GHz | -13.6 dBm | -12.9 dBm | -14.0 dBm | -14.5 dBm |
| IIP3, model | 2.4 GHz | -14.2 dBm | -12.9 dBm | -15.0 dBm | -15.0 dBm |
| IIP3, transistors | 5.2 GHz | -12.5 dBm | -11.7 dBm | -14.3 dBm | -13.0 dBm |
| IIP3, model | 5.2 GHz | -13.1 dBm | -12.6 dBm | -15.1 dBm | -13.4 dBm |
| Input P1dB, transistors | 2.4 GHz | -23.8 dBm | -22.6 dBm | -24.4 dBm | -24.8 dBm |
| Input P1dB, transistors | 5.2 GHz | -22.0 dBm | -21.0 dBm | -23.5 dBm | -22.7 dBm |
| Output P1dB, transistors | 2.4 GHz | -7.7 dBm | -8.3 dBm | -8.4 dBm | -7.1 dBm |
| Output P1dB, transistors | 5.2 GHz | -7.3 dBm | -7.9 dBm | -8.1 dBm | -6.9 dBm |

The model reads up to 0.97 dB below the transistors, and 0.03 dB above them at 2.4 GHz at ss_hot, so the IIP3 rows err on the safe side. Compression was found with one tone at band centre stepped up from -40 dBm. The buffer's sink-gate filter and the gate bias settle over tens of nanoseconds at large signal, so the gain still drifted by up to 0.0028 dB/ns at the compression point after 10 ns. The stage's own gain to M2's drain has compressed by only 0.02 to 0.24 dB at the input P1dB, so the follower sets the compression.

A strong 2.4 GHz signal compresses the 5.2 GHz band, since both share one path. With a -40 dBm tone at 5.2 GHz, the table gives the 5.2 GHz gain without a blocker and its change with one (same run):

| 2.4 GHz blocker | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| none | 15.64 dB | 14.10 dB | 16.43 dB | 16.87 dB |
| -30 dBm | -0.39 dB | -0.28 dB | -0.42 dB | -0.51 dB |
| -25 dBm | -1.36 dB | -0.93 dB | -1.50 dB | -1.85 dB |
| -20 dBm | -4.68 dB | -3.21 dB | -4.00 dB | -6.33 dB |
| -15 dBm | -10.06 dB | -8.26 dB | -9.75 dB | -11.60 dB |

### Low gain

The low-gain mode is meant for strong signals. The step lowers the swing at D, which lifts the follower's limit by about the step, while the stage's own compression stays. The same run gives, with GAIN low at the codes trimmed in high gain:

| Figure | Band | tt | ss_hot |
|---|---|---|---|
| Small-signal gain | 2.4 GHz | 4.06 dB | 3.21 dB |
| Small-signal gain | 5.2 GHz | 2.16 dB | 2.00 dB |
| Input P1dB, transistors | 2.4 GHz | -11.2 dBm | -12.4 dBm |
| Input P1dB, transistors | 5.2 GHz | -8.4 dBm | -9.2 dBm |
| Rise over high gain's input P1dB | 2.4 GHz | 12.5 dB | 10.1 dB |
| Rise over high gain's input P1dB | 5.2 GHz | 13.6 dB | 11.9 dB |
| Stage's own input P1dB, gain to M2's drain | 2.4 GHz | -3.5 dBm | -6.7 dBm |
| Stage's own input P1dB, gain to M2's drain | 5.2 GHz | above -2 dBm | above -2 dBm |
| IIP3, model | 2.4 GHz | -3.8 dBm | -2.8 dBm |
| IIP3, model | 5.2 GHz | -0.7 dBm | -0.6 dBm |

The low-gain input P1dB lies 10.1 to 13.6 dB above high gain's, against at least 6 dB, and the follower still sets it: the stage's gain to M2's drain first rises by up to 0.65 dB with level at 2.4 GHz at tt before it compresses near -3.5 dBm. With a -15 dBm blocker at 2.4 GHz, the 5.2 GHz gain in low gain changes by -0.69 dB at tt, against -10.06 dB in high gain and a 2 dB budget. The model's IIP3 in low gain comes from the model bench of the results run; no transistor two-tone was run in low gain.

## Caveats

- The five inductors are lumped models with a Q of 10 at both band centres and no temperature coefficient. Their own capacitance, coupling to each other and to the core, and their pads are not modelled.
- The cap_cmim model has no plate inductance and no substrate network, and the banks, Cc1, Cc3 and C3 are all MIM. With the kit's RF MIM model (cap_rfcmim) in place of cap_cmim for Cc1, C3, Cex and Cc3, the extracted amplifier loses 0.30 to 0.41 dB of S21 and gains 0.09 to 0.27 dB of NF at tt and ss_hot, and the trimmed codes do not change and the peak errors by 0.06 points of a percent at most (`make rfcmim`, 25 December 2026, circuits of commit dca82f3). NF at 5.2 GHz at ss_hot then reads 4.15 dB, within the 5 dB limit and over the 4 dB stretch target. That run counts the bottom plate's substrate capacitance twice, since the extraction holds it already, and Cex lies below the model's stated size range, so the figures are a pessimistic bound.
- The two grounds meet only at the board in every bench. In silicon both tap one substrate, and the substrate resistance between the stage and the rest of the IP is not modelled.
- The top level is not drawn. Wire estimates on the nets between blocks, on the inductor leads and on the VDD runs stand in for its wiring. The VDD runs carry a partial self-inductance of a straight strip, which leaves out the return's mutual term.
- Every signed-off figure comes from a capacitance-only extraction. The wiring's resistance and the MOS model's RF terms are covered only by the run in the section on wiring resistance below.
- No bench covers the antenna and density rules, ESD (no pin has protection), the two-tone transient at the crossings of process, passives, supply, temperature and reference current, mismatch on any figure other than the two S21 rows, a transistor two-tone in low gain, or the settling after GAIN toggles at ss_hot and ff_cold. The crossings were run in high gain only.
