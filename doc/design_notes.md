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

Every bit carries the same rppd and inverter parasitics, so bit 0 came out smaller than half of bit 1. The units of the smaller bits are drawn slightly wider (19.7 um against 19.6 um in lna_bank_lo, and 8.0, 7.9 and 7.85 um in lna_bank_hi). On the extraction of the RF-grade blocks the steps are 2.3 to 3.1 % at 2.4 GHz and 1.7 to 2.2 % at 5.2 GHz, and the banks span 21 % and 15 % from code 0 to code 7 (`python3 -m lna.tank --extracted` at tt).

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

## Capacitance of the re-drawn stage

Via arrays on every level of G and S, a 12 pF gate capacitor and a tap ring took the stage's extracted capacitance at G from 35 to 72 fF and at S from 47 to 83 fF, with 25.5 fF between G and S (signoff extract, lna_stage). That coupling adds straight to Cex, and S11 at 2.4 GHz at tt went from -20 to -13 dB. Most of it ran sideways between the S plates over the M1 row and the G straps along the gate bar. G's upper vias now sit beyond the tap ring and only Metal1 and a Metal2 strip stay at the bar, which brought the coupling to 19.8 fF. The rest lies in the row itself, between S's Metal1 strips and Metal2 straps and the fingers, so S would need other wiring in the row to go lower. S11 at 2.4 GHz is -12.3 dB at tt and -8.97 dB at ss_cold on the extraction, and the off-core inductors were left where they were.

## TopMetal2 neck in bank_lo

Re-centring bank_lo's fixed MIM from 44.25 to 44.75 um moved the second TopMetal2 finger over its top plate, so that the finger and the upper strip met at a corner with an overlap of 1.73 um. The diagonal between the two inner corners was 1.99 um, under TopMetal2's minimum width of 2 um (TM2.a at -2.1, 29.74 um). 44.7 um leaves 1.75 um and passes. The layout script now starts a finger that would overlap the strip by less than 1.74 um lower, so that it overlaps by 1.74 um, and stops with a message if a finger then comes out over 28 um or under 2 um high.

## TopMetal2 gaps over bank_lo's fixed MIM

TopMetal2 across bank_lo's fixed-MIM ring runs in lines wider than 5 um side by side over 54 to 59 um: net lower's two bands on the ring's bottom side, net lower's upper band below the first top-plate finger of net upper, and the two top-plate fingers. The kit's recommended rule TM2.bR asks 5 um between such lines, not the 2 um of TM2.b. The kit's DRC deck, as signoff runs it with the recommended rules on, and the kit's run_drc.py both pass these gaps drawn at 2 um, so the rule is kept by the layout script: across a ring more than 50 um wide (bank_lo; bank_hi's is 28 um and keeps 2 um) the bands and fingers are 5 um apart, and net lower's TopMetal2 ends 5 um below the MIM's edge. Against 2 um gaps that takes the TopVia2 cuts on the top plate from 380 to 360 and on net lower's bands from 551 to 493; a nodal solve of Magic's rc extraction of bank_lo (1 A from the fixed MIM's terminal to the port) puts the top plate's net at 17.9 mohm against 15.1 and the bottom plate's at 35.6 mohm against 34.2, and the capacitance extraction moves N to P by -0.8 fF, N to VSS by +0.5 fF and P to VSS by -2.4 fF.

Solved that way, the fixed MIM's path from port N through the plates to port P is 53.5 mohm (49.3 mohm with 2 um gaps), and with the 9.7 mohm of L1's leads it is over the 0.05 ohm that the 2.4 GHz loop was budgeted in the table below, whose grid estimate gave 0.029 ohm at code 0; Magic takes each port at its label on the left edge and lumps each plate into one terminal, so the two methods do not price the same path. The loss stands in the wiring-resistance item of `signoff/pending`. Neither net carries DC current.

## Two via-array helpers

The stage and the buffer were re-drawn side by side, and each added a via-array helper of the same name to the shared drawing module. The stage's insets the array by the metal enclosure and snaps the cuts to the 5 nm grid, the buffer's did neither. With one helper kept, the buffer's arrays came out inset and it failed LVS. The buffer now calls the kept helper with no inset and passes DRC and LVS again.

## Wiring resistance and current density

CI extracts capacitance only, so the resistance of the wiring is in no signed-off run, and the layouts are drawn to stay inside a resistance budget on every RF connection. The tables below give the cuts per level and the estimate for each connection, priced at the typical via resistances of the SG13G2 process specification (9 ohm a cut for Via1 to Via4, 2.2 ohm for TopVia1, 1.1 ohm for TopVia2), 22 ohm a contact, and the sheet resistances of the kit's technology LEF (Metal1 0.135, Metal2 to Metal5 0.103, TopMetal1 0.021, TopMetal2 0.0145 ohm/sq). Every DC strap is held to the LEF's current limits at the design currents of 4.5 mA (stage) and 3.6 mA (buffer): 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5, 0.4 mA a cut on Via1 to Via4. Each layout script prints its cut counts per connection when it runs.

The first drawing fed M1's gate through single vias (about 43 and 71 ohm from G to the two halves of M1), tied M2's gate bar to VDD through one via stack with no capacitor, and had about 4 ohm in M1's source, 3 to 4 ohm at A and in C3's branch and 7.5 ohm at OUT. Priced as resistors on the extraction, these took NF past 5 dB at the slow corners. The buffer's source and sink straps also carried 150 % of the Metal2 limit.

### Stage

| Connection | Cont | Via1 | Via2 | Via3 | Via4 | TopVia1 | TopVia2 | Estimate | Budget |
|---|---|---|---|---|---|---|---|---|---|
| G port to every M1 finger, fingers in parallel | 284 | 236 | 500 | 500 | 500 | 138 | 14 | 0.33 ohm | 1 ohm |
| C3's top plate to the M1 fingers | 284 | 236 | 500 | 500 | 500 | 138 | | under 0.55 ohm | 1 ohm |
| S, M1's sources to the S port (Ls) | 300 | 250 | 250 | 408 | 408 | 207 | 58 | 0.248 ohm | 0.3 ohm |
| A, Cc1's top plate to the A port | | | | | | | 12 | 0.10 ohm | 0.5 ohm |
| B, C3's bottom plate to the B port | | | | | | 88 | 18 | 0.15 ohm | 0.5 ohm |
| C3 branch, C3's top plate to the G port | | | | | | | 14 | 0.11 ohm | 0.5 ohm |
| RFIN, Cc1's bottom plate to the RFIN port | | | | | | 52 | 12 | 0.22 ohm | |
| M2's gate bar to the VDD port | 342 | 284 | 142 | 230 | | | | 0.35 ohm | 2 ohm |
| M2's gate bar through the 12 pF MOS capacitor to VSS_STAGE | 80 | 80 | 80 | | | | | 0.86 ohm, so 5.5, 2.7 and 2.3 ohm at 2.4, 5.2 and 6 GHz | 2 ohm |

C3 was redrawn at 22 um for the match over the whole WLAN bands, and the nets on its plates were solved again from Magic's resistance extraction of the stage (`make rc` of 24 December 2026), by a nodal solve of each net with 1 A into the port, split equally over the terminals. B solves to 0.15 ohm and the C3 branch to 0.11 ohm against their 0.5 ohm, G to every M1 finger to 0.72 ohm and C3's top plate to the fingers to 0.65 ohm against 1 ohm. Magic lumps each MIM plate into one terminal, so the plates' own spreading resistance is not in these figures.

The cascode gate's capacitor is 40 fingers of 24 x 1 um under M2, and its channel adds R_sq L / (12 W) a finger, 0.34 ohm for the 40. At 6 GHz its reactance of 2.2 ohm alone already exceeds the 2 ohm budget read as an impedance. The tie to VDD (0.35 ohm) and the IP's decap behind VDD sit in parallel with it, so M2's gate sees less than either. Meeting 2 ohm on the capacitor alone at 6 GHz would take about 14.5 pF, some 330 um2 more.

| Stage strap at 4.5 mA | Width or cuts | Load | Limit |
|---|---|---|---|
| S and D strips, Metal1 (50 and 48) | 0.21 um | 0.43 to 0.45 mA/um | 1 mA/um |
| S Via1 and Via2 | 5 a strip | 0.018 mA a cut | 0.4 mA |
| S Metal3 and Metal4 plates, each half | 1.75 um | 1.3 mA/um | 2 mA/um |
| S TopVia1 and TopVia2 | 207 and 58 | 0.022 and 0.08 mA a cut | 1.4 and 10 mA |
| D Metal3 and Metal4 plates | 2 um each | 0.56 mA/um | 2 mA/um |
| D Via4 | 20 a side | 0.11 mA a cut | 0.4 mA |
| D Metal5 strap to the port | 3 um | 1.5 mA/um | 2 mA/um |
| D TopVia1 and TopVia2 | 12 and 2 | 0.375 and 2.25 mA a cut | 1.4 and 10 mA |

### Banks

The tank loops carry the circulating current of each tank, so their budget is the tightest in the core: 0.05 ohm for the 2.4 GHz loop (L1's leads, bank_lo's plates and strips) and 0.15 ohm for the 5.2 GHz loop. The estimates come from a resistor grid of 0.5 um cells over each plate and strip, with each via array spread over its area and each branch weighted by its share of the tank current. Vmim is priced as TopVia1, because the LEF gives no figure for it. The leads at the top level add 0.0097 ohm to each loop. The estimates in the two tables below were made on the drawing of 23 December 2026, with a 44.75 um fixed MIM in bank_lo and before the gain-step shunts; where a row gives a solved figure for the present drawing, it says so.

| Bank, code | Fixed MIM's share of the current | Bank's own loop resistance | With L1's or L2's leads | Budget |
|---|---|---|---|---|
| bank_lo, 0 | 0.94 | 0.029 ohm | 0.039 ohm | 0.05 ohm |
| bank_lo, 4 | 0.70 | 0.036 ohm | 0.046 ohm | 0.05 ohm |
| bank_lo, 7 | 0.59 | 0.045 ohm | 0.055 ohm | 0.05 ohm |
| bank_hi, 0 | 0.80 | 0.075 ohm | 0.085 ohm | 0.15 ohm |
| bank_hi, 4 | 0.59 | 0.077 ohm | 0.087 ohm | 0.15 ohm |
| bank_hi, 7 | 0.49 | 0.084 ohm | 0.094 ohm | 0.15 ohm |

At code 7, bank_lo's loop is 10 % over its budget, which the estimate puts at about 0.1 dB of 2.4 GHz gain. Both nets must reach the 44 um fixed MIM from one edge, and only TopMetal2 can carry either across the plate, so what is left is shared between the Metal5 plate's spreading, the TopVia2 cuts at its ring and the TopMetal2 run from the pads. The fixed MIM's bottom plate leaves on all four sides through a Metal5 and TopMetal1 ring, where the first drawing had 17 single TopVia1 and TopVia2 stacks, about 0.2 ohm on that path alone.

| Connection (bank_lo, then bank_hi) | Cuts | Estimate |
|---|---|---|
| Upper pad to the fixed MIM's top plate | TopVia2 440, Vmim 1225 (present drawing: 360 and 1089); TopVia2 36, Vmim 121 | 0.010 ohm (present drawing, solved: 0.018 ohm); 0.057 ohm |
| Lower pad to the fixed MIM's bottom plate | TopVia2 570, TopVia1 4259, Via2 to Via4 about 14,600 each (present drawing: 493, 4141 and 16,560 each); TopVia2 135, TopVia1 1172 | 0.020 ohm (present drawing, solved: 0.036 ohm); 0.037 ohm |
| Strips and plates of bit 2, 1 and 0, both sides | TopVia2 81 and Vmim 225 a unit; TopVia2 9 and Vmim 36 a unit | 0.17, 0.27 and 0.35 ohm; 0.23, 0.41 and 0.64 ohm |
| Switch-node wiring of bit 2, 1 and 0, both sides | Via2 to Via4 430, 220 and 110 a side; 260, 130 and 70 | 0.47, 0.92 and 1.79 ohm against switches of 2.75, 5.5 and 11 ohm; 0.77, 1.51 and 2.83 against 4.5, 9 and 18 ohm |

The switch-node wiring adds about 17 % to each switch's own on resistance, which sets the branch Q and is part of the design rather than of the loop.

### Buffer

| Connection | Cont | Via1 | Via2 | Via3 | Via4 | Estimate | Budget |
|---|---|---|---|---|---|---|---|
| OUT, M3's sources through Cc3 to the OUT pin | 112 | 80 | 170 | 170 | 170 | 0.60 ohm | 1 ohm |
| IN pin to the stopper's contact row | | 48 | 48 | | | 0.40 ohm | beside the 25 ohm stopper |
| VDD pin to M3's drains | 119 | 400 | | | | 0.32 ohm | |

| Buffer strap at 3.6 mA | Width or cuts | Load | Limit |
|---|---|---|---|
| VDD and VSS rails | 4 um of Metal1 and 4 um of Metal2 | 0.90 to 0.93 mA/um on either alone | 1 and 2 mA/um |
| M3 source Via1 | 80 | 0.045 mA a cut | 0.4 mA |
| Source plate, Metal2 | 2.7 um | 1.33 mA/um | 2 mA/um |
| Source riser, Metal3, and its Via2 | 3 um, 36 cuts | 1.2 mA/um, 0.1 mA a cut | 2 mA/um, 0.4 mA |
| Sink drain strap, Metal2 | 3.2 um | 1.13 mA/um | 2 mA/um |

### What the extraction leaves out

The signed-off runs hold the wiring's capacitance and none of its resistance or inductance. They also leave out the gate resistance and non-quasi-static charge of the RF MOS model (the runs use rfmode=0), the substrate resistance between the stage's ground and VSS, and any coupling between the off-core inductors and the core. `make rc` prices the first two (run of 23 December 2026 on commit 0cdbba8). With Magic's resistance extraction of the stage, the banks and the buffer, S21 falls by 0.98 and 1.20 dB at tt and 0.90 and 1.17 dB at ss_hot, at 2.4 and 5.2 GHz, and NF rises by 0.14 to 0.20 dB. The NF change is within the 0.3 dB that the layouts were drawn for, and the S21 loss is twice its 0.5 dB target. One block at a time, the loss splits about evenly between the stage, the two banks and the buffer, and every block loses more than its hand table gives, so either the hand tables leave a path out or Magic's extraction, which also writes 99 elements of a megohm or more (up to 1e15 ohm) across the four blocks, overstates some. The RF model on M1, M2 and M3 adds 0.29 and 0.47 dB of S21 and takes 0.04 dB off NF at tt, and moves S11 at 2.4 GHz from -12.3 to -15.8 dB.

### Wiring resistance: the miss and what comes next

The S21 loss with resistance stays in `signoff/pending` after this first attempt. Its next step is to find where each block's loss comes from, by running Magic's extraction with the resistors of one net at a time shorted, and to compare that with the hand table row by row.

## Gain-step shunt too weak at 2.4 GHz

Each bank carries a shunt for the low-gain mode: an rppd from the tank's lower node in series with a PMOS to its upper node, the PMOS gate behind its own 49 kohm rppd on the GAIN pin, so GAIN low turns it on. The first bank_lo shunt was sized for 13 dB on the 140 ohm that the tank report gives at D at 2.4 GHz, about 38 ohm, and gave a step of only 9.3 dB at tt (sparam bench, schematic banks with every other block extracted, codes 4 and 5). The shunt sees less than 140 ohm, because the stage, the follower and the package load the tank, and at 2.4 GHz the 5.2 GHz tank adds about +j21 ohm in series with it, which the shunt cannot touch, so the step flattens out as the shunt falls. The 2.4 GHz shunt is now 17 ohm (a 9 ohm rppd and a 270 um PMOS of about 8 ohm), which gives 11.9 to 13.7 dB over the four corners on the extraction (gain_step bench of `signoff run signoff/lna_gain_step.toml`, 23 December 2026). The 5.2 GHz shunt is 75 ohm (33 ohm and a 48 um PMOS) for 12.0 to 15.1 dB.

## Off-state cost of the 5.2 GHz shunt

A shunt's PMOS sits at the tank's upper node, so when it is off its capacitance hangs behind the rppd and costs about w^2 C^2 R of tank conductance. The first 5.2 GHz shunt had a 66 um PMOS behind 45 ohm, and the schematic runs put its cost near 0.2 to 0.3 dB at 5.2 GHz. A 48 um PMOS behind 33 ohm keeps the same total resistance with about half the C^2 R. On the extraction the cost is still 0.27 dB at tt and 0.41 dB at ss_hot at 5.2 GHz against the 0.3 dB budget (S21 before and after the shunts in `signoff run signoff/lna.toml`, same trimmed codes). With the PMOS taken out of the extracted netlist, S21 at 5.2 GHz comes back by 0.17 dB at tt, so the device is about half of the cost. The rest comes with the drawn shunt, whose wiring doubles the coupling from the tank nodes to bit 2's switch nodes and adds a gate line of 13.8 fF to VSS. This stays open in `signoff/pending`.

## Shunts moved the tank centres

The drawn shunts added about 263 fF to the 2.4 GHz tank (the PMOS junctions and the Metal2 to Metal5 plates that join the shunt to both strips) and 50 fF to the 5.2 GHz tank, so code 4 put the peaks 2.6 % and 2.1 % low and tt trimmed to codes 3 and 3. The fixed MIMs were solved again on the extracted amplifier (42.7 um in bank_lo, 11.75 um in bank_hi, `python3 -m lna.tank --extracted`) and the tank law refitted (`make law`), and tt trims to codes 4 and 5 again.

## Low-gain flatness at 2.4 GHz

In low gain the 2.4 GHz tank is damped to a Q near 1, so the shape of S21 follows the stage's own transconductance. That peaks with the input network's resonance, which lies below the band on the extraction: at ss_hot the current in Ls is 2.1 dB larger at 2.2 GHz than at 2.4 GHz in low gain. The low-gain S21 peak sits at 2.14 to 2.18 GHz at the slow corners, and S21 at 2.4 GHz lies 1.71 dB (ss_hot) and 1.75 dB (ss_cold) below it, against 1 dB. A larger shunt resistance keeps more of the tank's selectivity but not enough: doubling the rppd gave 1.64 dB at ss_cold for 1.3 dB less step. With the schematic stage and every other block extracted the drop is 0.51 dB, so the extracted stage's input network sets it. The re-tune of the input network for a match over the whole band (next entry) moved that resonance into the band, and the drop is now 0.48 dB at ss_cold, so the row is met.

## Input match narrower than the WLAN band

The sparam bench read S11 only at 2.400 and 5.200 GHz. 2.400 GHz is the lower edge of the 2.4 GHz WLAN band, and the input was inductive across the whole band at every corner, so the lower input resonance of Lg, L3 and C3 sat below the band, where the lower edge looks its best. Read over the whole band on a 4.9 MHz grid, the worst S11 was -7.89 dB at tt and -5.73 and -5.49 dB at ss_hot and ss_cold, all at 2.4835 GHz (extracted, trimmed codes). The wcs capacitors of the slow corners pull the resonance further down, and no trim code helps, since the banks sit behind the cascode. The sparam and noise benches now read the worst S11 and NF over 2.400 to 2.4835 GHz and 5.150 to 5.350 GHz as well.

We then mapped the worst band S11 of the extracted amplifier at its trimmed codes against Lg, L3 and C3, at the four corners and at ss with 1.32 V at both temperatures. L3 alone (3.4 nH) gave -8.4 dB at ss_cold but took the 5.2 GHz band to -8.9 dB at ff_cold. Lg and L3 together with C3 held at 0.63 pF balanced the two bands at about -10.6 dB (Lg 4.6 nH, L3 3.15 nH), but the larger Lg's series loss took NF at 5.2 GHz to 4.19 dB at ss_hot, past the 4 dB stretch. A larger C3 lowers the L3 tank's impedance, and with it the tank's loss, at both bands, so Lg can stay near where it was. With C3 at 0.73 pF (22 um), Lg 4.1 nH and L3 3.0 nH the worst band S11 is -12.0 dB (2.4 GHz, ss_cold) and -10.9 dB (5.2 GHz, ff_cold), NF falls at both band centres at every corner, and S21 rises at ss_hot. The stage was redrawn with the larger C3 (DRC and LVS clean), and the tank law, fitted again, did not change.

## Shunt PMOS junctions at large signal

The shunts' PMOS devices have their NWell on VDD, and their drains and sources sit on tank nodes that swing about VDD. In high gain the 5.2 GHz shunt's junctions on X and, behind the rppd, on D pass 0.5 V of forward bias at -15 dBm in both bands at tt (0.59 V, `make ratings` of 23 December 2026), where before the shunts the 5.2 GHz band kept every junction below 0.5 V up to -5 dBm. The limits on the oxide (M3's gate and M2's drain following D) are still reached first, at -15 dBm, near the input P1dB, so the stated maximum input did not move, but the shunt is now the first device to conduct. Tying the NWell to the PMOS's own source would short one junction and leave the other to see the tank's swing, so the remedy belongs with the ratings work on the switch-node bias and the floating banks' common-mode swing.

## Settling compared with AC

The settling bench first compared the tone gain 100 ns after GAIN toggles with the AC gain of the final mode. With a 10 ps step the transient read up to 0.38 dB below AC at 5.2 GHz at ss_cold on the extraction, most of the 0.5 dB limit, while a 4 ps step would have taken each run past 5 minutes. Each toggle run is now compared with a short run held in the final mode at the same step, which cancels the step's own error. The bench still prints the held runs against AC.

## Band-centre model

The model gained a form with scalar parameters taken at each band centre beside its frequency tables. Its first S11 read -5.5 dB where the transistors give -19 dB, because Cgd was taken to a held drain. Node M under the cascode swings by about minus the gate-source voltage, so Cgd sees nearly twice the gate's swing, and a Miller factor at M cured it. The form's impedance at D was also 3 to 6 % off until the banks' and wires' shunts at X and D were returned to VSS, which the decap ties to VDD, by turning the bond wire, decap and down-bond triangle into a star. At 5.2 GHz the VDD swing at M2's gate moves S21 by more than 1 dB, and the follower's signal current drawn through the bond wire, about twice the stage's, sets most of that swing, so the form takes the follower's current through VDD as well.

The shunted 2.4 GHz tank has no impedance peak at D inside its window, so the tank law and the tank peaks are fitted in high gain, and the S21 peaks alone are read in both modes.

## Shunt wiring and Magic's lumping

Solved from Magic's resistance extraction of the banks, the shunt's wiring reads 0.53 ohm from N to the rppd in bank_lo and 1.69 ohm between the rppd and the PMOS in bank_hi, over the 0.5 and 1.5 ohm the layout was drawn for. Most of it is how Magic lumps the devices' terminals: each rppd head's contact bar becomes one resistor at its centre (0.21 and 0.65 ohm a head, about what the kit's rppd model already holds for its heads), and each PMOS finger's terminal sits at one end contact of its Metal1 strip, about 3 ohm a strip, although the strip is contacted along its length. Without those terminal resistors the wiring is 0.45 and 0.80 ohm. The bank benches on the rc extraction read the shunts 1 to 3 ohm above the capacitance-only figures, within the shunt rows' limits.

| Shunt connection, bank_lo then bank_hi | Solved from the rc netlist | Without the terminal resistors | Budget |
|---|---|---|---|
| N strip to the rppd | 0.53 ohm; 1.13 ohm | 0.31 ohm; 0.47 ohm | 0.5 ohm; 1.5 ohm |
| rppd to the PMOS (node sh) | 0.45 ohm; 1.69 ohm | 0.18 ohm; 0.35 ohm | |
| PMOS to the P strip | 0.38 ohm; 1.00 ohm | 0.25 ohm; 0.39 ohm | |

The figures are port-to-terminal resistances solved with a nodal solve of Magic's rc extraction of each bank, 1 A split equally over the PMOS fingers. The shunt's straps were sized for 5 mA (bank_lo) and 2 mA (bank_hi) of RF current in low gain, which puts 0.036 and 0.067 mA on a Via1 cut (0.4 mA limit) and at most 0.19 and 0.25 mA on a Metal1 strip (0.36 mA for Metal1 under 0.36 um). The PMOS's NWell tie to VDD was not solved.

Two layout faults were met on the way. In bank_hi, N's Via1 on the rppd head first reached into the column of the VDD riser (M2.c1), so the rppd moved clear of it. Running the PMOS's sh strips on Metal1 to their bar would have put both fingers' current into one narrow inner strip, over the 0.36 mA that the process specification allows a Metal1 line under 0.36 um, so that extension is drawn only where each strip carries less (bank_lo), and bank_hi takes the strips up through their vias instead.
