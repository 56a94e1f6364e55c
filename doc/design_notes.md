# Design notes

Each note below is a failure met while building the amplifier, with its cause and the fix that went in. Figures name the bench or run that gave them. The notes up to "Bench traps" come from the first build at tt on the schematic with an ideal supply, and the later ones from the package, the stage re-size and the layouts.

## Tank law built on a guessed drain capacitance

The banks were sized before the stage and the buffer existed, with 180 fF assumed at D. `benches/drain_load.sp` later gave 265 fF at 2.4 GHz and 240 fF at 5.2 GHz for the stage and the buffer together at tt, and with that load code 4 put the peaks at 2.375 and 5.065 GHz, 1.1 % and 2.6 % low. The tank law now takes C and G at D from that bench at the corner it is fitted at, so the script and the netlists agree. Both fixed MIMs were solved again (45.65 um in lna_bank_lo, 15.00 um in lna_bank_hi) and the law refitted. The trim bench now reads 0.05 % and 0.93 % at codes 4 and 4 at tt.

## Cascode replica in triode

MB2 copies M2 with its gate at VDD, but its drain is MB1's gate at about 0.58 V, so it only saturates at ss_cold. Elsewhere MB1 sits near its own VGS and not at M1's drain voltage (`benches/stage_op.sp`: MB1 0.52 V against M1 0.61 V at tt, 0.53 V against 0.73 V at ff_cold). The copy still holds the stage current between 4.14 mA (ss_cold) and 4.70 mA (ff_cold) around 4.41 mA at tt in the supply bench, which is inside the spread that the replica was added to remove, so the stage was kept as drawn. A level shift on MB2's gate is the fix if corners need it.

## M1 drain headroom at ss_cold

With a 0.13 um cascode, M1 kept less than 0.4 V of VDS at 1.08 V and -40 C. A 0.2 um M2 has a lower threshold in this kit, and with it M1 keeps 0.43 V at ss_cold (`benches/stage_op.sp`).

## Negative input conductance of the follower

Without a gate resistor, M3 loaded D with -0.5 mS at 15 GHz at tt, which eats into the tank's loss and into mu. A 25 ohm rppd in series with the gate turns the conductance positive above about 4 GHz (`benches/buffer_ac.sp` at tt: -28 uS at 2.4 GHz, +25 uS at 5.2 GHz, +666 uS at 15 GHz) for under 0.1 dB of 5.2 GHz tank loss.

## Sink headroom short of the plan

The plan expected about 0.4 V across M4 at ss_cold. `benches/buffer_ac.sp` gives 0.32 V there, 0.16 V above its saturation voltage, because M3's VGS with body effect grows at -40 C. The buffer current drops to 2.72 mA from 3.03 mA at tt, and S21 at ss_cold stays above 13.5 dB, so the sink was left as it is.

## Output resistance of 33 ohm

The follower's output resistance is 33 ohm rather than 50 ohm (`benches/buffer_ac.sp`, S22 of -12 dB in both bands at tt). No row judges S22, and a larger M3 would add capacitance at D, so it was kept. The low S22 at 0.1 GHz is what sets mu there, which is why Cc3 is 6 pF.

## Switch-bias resistors loading the banks

10 kohm rppd from each switch node to its bias inverter lowered the bank Q at both codes of a bit. They are now 49 kohm (96 um long), far above the reactance of a switch node in either band.

## Least step of the banks short of binary

Every bit carries the same rppd and inverter parasitics, so bit 0 came out smaller than half of bit 1. The units of the smaller bits are drawn slightly wider (13.9 um against 13.8 um in lna_bank_lo, and 8.0, 7.9 and 7.85 um in lna_bank_hi). The steps are now 2.2 to 3.0 % at 2.4 GHz and 2.1 to 3.0 % at 5.2 GHz (`python3 -m lna.tank` at tt).

## 5.2 GHz tank resistance

With L2 at 1.0 nH the 5.2 GHz tank stayed below the 220 ohm that the gain budget needs. L2 is 1.1 nH.

## Wire estimates moved the peaks

Adding the top level's wire estimates on X and D moved the code-4 peaks off band centre. The tank script carries the same estimates as the top level, and the fixed MIMs were solved with them in.

## Bench traps

A tone source written with a DC value and a SIN of zero offset loses its DC level in the transient, because the SIN's own offset replaces it. The follower bench now puts the level in a separate source. ngspice also keeps a vector's old value when a measure fails, so every bench figure goes through the driver's check for failed measures.

## Package resonance without damping

Once every bench fed VDD through a 1 nH bond wire, the IP's own decoupling set its stability. With the damping resistor of lna_decap cut to a tenth (0.33 ohm), mu fell to 0.58 at tt and to -0.99 with 2 nH in the supply (sparam bench, schematic). The bulk of about 98 pF of MOS capacitance is therefore damped by 3.3 ohm of rppd, near sqrt(1 nH / 100 pF), which gives the package resonance near 0.6 GHz a peak of 4.7 ohm at tt (decap_z bench, extracted) and keeps mu at 1.045 with 1 nH and with 2 nH.

## Channel resistance of the MOS bulk

The first lna_decap drew its bulk as 96 fingers 10 um wide and 8 um long. The quasi-static PSP model gives a MOS capacitor no channel resistance, but an inversion channel of about 3.9 kohm per square adds R_sq L / (12 W) a finger, 2.7 ohm for those 96 fingers, which would have nearly doubled the damping in silicon without any run showing it. The bulk is now 192 fingers 4 um long in the same gate area, which brings that estimate to 0.7 ohm, for 4 % more block area (9,970 um2).

## Supply impedance costing 2.4 GHz gain

With only the damped bulk and 5 pF of MIM, S21 at 2.4 GHz was 0.64 dB below that of an ideal supply at tt (15.22 against 15.86 dB, sparam bench, schematic), because the 3 ohm at VDD sits in the return of the stage's signal current and at the cascode gate. 22 pF of MIM recovered all but 0.2 dB but takes 14,000 um2. We took 9.6 pF (two 64 x 50 um MIMs, since one MIM may not exceed 5,625 um2 in this kit), which recovers about half.

## Floating 2.4 GHz bank

The first bank_lo had its units from X to VSS while L1 and the fixed MIM returned to VDD, so its circulating current crossed the supply. Each unit is now two MIMs in series with the switch between them, floating between X and VDD as bank_hi floats between X and D. With an ideal supply this costs 0.17 dB at 2.4 GHz at tt against the grounded bank (15.86 against 16.03 dB), for a tank that no longer depends on the supply's impedance.

## Stage re-size on the whole amplifier

The stage first ran at 4.41 mA, over the specification's "about 3 mA". The sizing model reads S11 at 5.2 GHz about 3 dB better than the amplifier and places the noise optimum differently from the transistors, so the re-size was judged on the whole amplifier (`python3 -m lna.resize`). For each mirror ratio and Ct = Cgs + Cex, the script picks Lg and Ls from the model's noise and gain search, re-tunes L3 and C3 so that the simulated input impedance is matched in both bands, and then runs the trimmed amplifier with the package at ss_hot and ss_cold with 20 % of Cgs added from G to S. A point holds when S21 is at least 12 dB, NF at most 4.0 dB and S11 at most -8.5 dB in both bands. Some points of the sweep (S21/NF/S11 in dB at 2.4 and 5.2 GHz, ss_hot):

| Ratio | Stage | Cex | ss_hot, 2.4 GHz | ss_hot, 5.2 GHz | Holds |
|---|---|---|---|---|---|
| 28 | 2.95 mA | 100 fF | 11.4 / 4.01 / -12.2 | 12.9 / 3.97 / -10.5 | no |
| 31 | 3.27 mA | 100 fF | 11.8 / 3.96 / -11.9 | 13.1 / 3.82 / -10.0 | no |
| 32 | 3.38 mA | 60 fF | 12.6 / 3.87 / -12.0 | 13.7 / 3.66 / -10.2 | yes |
| 32 | 3.37 mA | 100 fF | 11.9 / 3.91 / -12.2 | 13.2 / 3.78 / -9.9 | no |
| 34 | 3.57 mA | 290 fF | 9.2 / 4.57 / -12.4 | 11.6 / 4.42 / -9.1 | no |
| 40 | 4.18 mA | 290 fF | 11.1 / 3.62 / -13.6 | 12.1 / 4.38 / -9.3 | no |

We took the lowest current that holds, a ratio of 32 (3.37 mA) with 60 fF of Cex, Lg 4.21 nH, L3 3.84 nH, C3 0.63 pF and Ls 0.174 nH. Supply power fell from 9.34 to 8.10 mW at tt.

This choice does not place the noise optimum between the bands. At every current the sweep gives less gain and more noise as Cex grows, and a Ct near 0.45 pF, which the device's optimum noise resistance (about 1/(w Ct)) would need to meet 50 ohm at the mean band frequency, misses the gain target at ss_hot by about 3 dB at 3.6 mA and by 1 dB at 4.2 mA. The noise_parameters bench shows where the optimum sits (Gamma_opt at RFIN, tt, extracted, in the table of the README). Three attempts to move the optimum were recorded, each with the whole sweep on the amplifier. Raising Cex at ratios from 28 to 40 (Ct from 0.25 to 0.45 pF) lowered Gamma_opt at 2.4 GHz only from 0.58 to 0.44 before the gain at ss_hot fell below 12 dB. Holding Ct at 0.345 pF, the first landing's value, needed a ratio of 40 (4.2 mA) to hold the targets. A wider M1 at the same current (four and five replica fingers, ratios 28 and 32) moved Gamma_opt at 2.4 GHz to 0.45 at best and raised NF at 5.2 GHz at ss_hot to 4.0 dB or more. The placement therefore stays open in `signoff/pending` with its best figure.

The first review's requirement of a Ct of at least 0.34 pF came from a hand estimate of the input network's loss that the amplifier runs do not bear out, since NF at ss_hot fell as Ct fell.

## Input match after extraction

With the stage drawn, G gained 35 fF and S 47 fF of wiring, and S11 at 2.4 GHz went from -16 to -9.9 dB at ss_hot (sparam bench, extracted stage, before the banks were drawn). The script re-tuned Lg and L3, which are off the core, on the extracted amplifier (`python3 -m lna.resize --extracted`). Its best match (Lg 4.44 nH, L3 3.14 nH) pushed NF at 5.2 GHz to 4.16 dB at ss_hot, so we took a fifth of the way from the old values towards it, Lg 4.26 nH and L3 3.70 nH, which holds S11 at -12.5 and -9.7 dB and NF at 3.76 and 3.98 dB at ss_hot.

## Tank centres after extraction

The extracted banks, stage and buffer added capacitance at X and D, so code 4 put the peaks at 2.347 and 4.987 GHz, 2.2 % and 4.1 % low (trim bench, every block extracted, tt). Both fixed MIMs were solved again on the extracted amplifier (44.25 um in lna_bank_lo, 14.45 um in lna_bank_hi), and the trim bench now reads 0.22 % and 0.01 % untrimmed at tt. Extraction also shrank the capacitance per code (289 to 268 fF in bank_lo, 33 to 29 fF in bank_hi), so the 5.2 GHz steps are now 1.8 to 2.3 % and the bank spans 14.5 % (`python3 -m lna.tank --extracted`). The corners still trim to within 1.3 %.

## Two-tone transient on the extraction

With every block extracted, the two-tone transient took about 5 minutes at tt in a full signoff run, over the 3 minutes planned. A 4 ps step with 5 ns of settling and three whole 2.5 ns periods gives the same tone gains within 0.003 dB in 73 s.

## Probes on extracted devices

The bias and buffer benches read saturation margins from device probes such as `@n.xdut.xm4_01...`, which do not exist in an extracted netlist, where devices are renumbered. The probes were dropped. The sink headroom is still printed as `m4_vds_v`.

## Layout traps

LVS of lna_bank_lo first failed because the netlist had the top plate of some MIM units on the switch node, while the drawing put every top plate under the P and N strips. The netlists now give every unit its top plate on P or N. The kit's cmim PCell insets its TopMetal1 plate by an amount that depends on the MIM size (0.145 um at 7.85 um, 0.35 um at 19.6 um, 0.565 um at 9.95 um), so spacing to the plate is read from the generated cell rather than assumed.

## Model against the transistors

The first model held D at AC ground behind the stage's M1 equations and read S21 1.8 dB high at 2.4 GHz (model bench, tt, extracted). Three parts were missing. The bank runs drove the trim pins from ideal sources, while the fixture drives each pin through 1 kohm, which leaves the switch gates floating at RF. With the fixture's drive the Q of bank_lo at code 4, seen from N, falls from 71 to 48, and code 4's S21 peak comes out at 2.406 GHz, as the transistors give it. M1's bulk is on VSS, and without gmb the extracted gds came out negative. Last, the swing at D and VDD reaches G through M2's drain and gate, which moved Zin by 4 ohm. With these parts, and both banks as pi sections, the model's S21 agrees with the transistors within 0.14 dB at every corner.

## Follower IIP3 from its third-order term alone

The model's first IIP3 used each device's third-order coefficient alone and read -5.7 and -4.2 dBm at tt. At ss_hot the follower's b3 is nearly zero, yet `benches/buffer_im3.sp` still gives an intercept of 1.15 V at the follower's input. The follower's intercept is set by its second-order term fed back through its own loop, at the tone spacing (where Cc3 no longer ties the source to 50 ohm) and at twice the tone frequency. The model now adds (2/3) c2^2 (2 H(spacing) + H(2f)) to each device's third-order coefficient, with H from the follower's gain to its source and from the stage's own network at 2f. A pytest case checks the formula on a square-law follower against a time-domain solution. The model's IIP3 at tt is now -12.6 and -12.8 dBm, set by the follower.

## Two-tone settling and window in the linearity runs

With 5 ns of settling, the 2.4 GHz third-order product at -40 dBm a tone read -85.0 against -82.5 dBm, for a slope of 3.4 dB/dB (`make linearity`, tt, extracted). The tanks' start-up ring still reached the product's bins. With 10 ns the slope is 3.06 dB/dB, and 5.2 GHz was never affected. An 8 ps step does not divide the 2.5 ns correlation period, so the first compression sweeps stopped with no whole period in the window. The compression and blocker runs now take 6.25 ps, and the script checks every step against its windows before it runs anything.

## Bias drift at large signal

At -15 dBm and 2.4 GHz (tt) the gain fell 0.16 dB between 5 and 37.5 ns, with a time constant of about 40 ns, as the buffer's sink-gate node moved from 0.4765 to 0.4727 V. That node sits behind the sink's 20 ns gate filter (10 kohm, 2 pF), so it settles slowly once the large signal has moved the follower's operating point. P1dB is therefore read after 10 ns, and the drift left at that level is reported beside it.

## Ground shared by the stage and the output

Once the fixture put the IP's ground behind down-bonds of its own, apart from both ports and from Ls, one VSS for every block was no longer stable. With 0.5 nH in that ground, mu fell to 0.66 at 5.55 GHz at tt (sparam bench, schematic, with the VDD runs of the top level). The follower's output current and the decap's current return through the down-bonds, and the stage's bulk and its wiring to VSS put that ground's swing back into S. A run that moved each block in turn onto a ground of its own showed which one mattered: the stage alone on its own ground brought mu back to 1.045 (bias 0.66, buffer 0.82, decap 0.99). The stage therefore has a ground pin of its own (VSS_STAGE), with its own down-bonds in the fixture, and its cascode gate capacitor returns there too. The sparam bench prints the least mu with 0.5 nH in each down-bond, and every corner now holds it above 1.

The schematic joins the two grounds only through the board. In silicon both tap one substrate, so some of that coupling comes back through the substrate resistance, which no run here holds.

## Model with the decap behind the down-bonds

The model first put the decap in series with the down-bonds as one branch from VDD to the board. It read S21 at 5.2 GHz 1.15 dB below the transistors at tt (model bench, schematic), against 0.30 dB with the down-bonds shorted. The banks' switch nodes and the wires at X and D return to VSS, and VSS is held to VDD by the decap much more firmly than to the board, so their shunts sat on the wrong node. The model now solves VSS as a node of its own beside D, X and VDD, with the decap from VDD to VSS, the shunts to VSS and the down-bonds to the board, and agrees within 0.27 dB at tt on the schematic.

## Re-tune of the input network running off

With the records of the stage re-size run again on the new fixture, the search for L3 and C3 on the simulated input impedance ran off to an L3 of several henries and a negative C3 within three rounds, where the ladder model no longer holds. The cause was in the model, whose L3 tank had lost its inductance argument when the leads' resistance was added, so the search saw a tank that L3 did not change. The tank takes L3 again, with the leads as an extra series term, and the search is held within a factor of two of where it starts, so a fault of this kind stops at a bound rather than at a point no layout could draw.
