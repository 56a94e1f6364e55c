Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand. The table keeps each finding, the case that failed, its severity, the fix now in the design and the test or run that covers it. The second part of the table holds the findings of the review of the first landing (R3-1 to R3-9), and a second table those of the review of the drawn core (R4-1 to R4-16), with R5-10 of the review of the RF-grade core. The status of the first two parts is as of the landing of the model, the trim law taken from it and the datasheet, with figures from the extraction of all six leaf blocks with the top level's wire estimates and the package, from ``signoff run signoff/lna.toml`` on 23 December 2026. The drawn core has since been made RF-grade, and its figures are in the second table. The worst corner of a row is one of tt, ss_hot, ss_cold and ff_cold.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 26 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - DR1
     - The series loss of Lg, the L3 tank and Ls grows as Ct shrinks. With Cex equal to Cgs, Ct is 0.21 pF and the loss costs 2.8 dB of NF before M1, so ss_hot passes 5 dB.
     - high
     - Ct of 0.34 pF or more (195 fF Cgs plus 150 fF Cex), chosen by a joint sweep with every loss and the resistors at 358 K.
     - Superseded. The re-size on the whole amplifier (R3-8) found NF at ss_hot falling as Ct falls, because the hand estimate of the loss does not hold for this network, and the stage now has a Ct of 0.21 pF (149 fF Cgs plus 60 fF Cex). Rows nf_2g4 and nf_5g2 give 3.76 and 3.98 dB at ss_hot, extracted. Met.
   * - DR2
     - NF of 4.0 dB at tt becomes 4.8 dB at ss_hot, over the 4.6 dB budget.
     - medium
     - tt target of 3.8 dB or less, stage current from the sizing (4.4 mA).
     - NF at tt is 2.88 and 3.33 dB, worst 3.98 dB at ss_hot, extracted, within the 4.6 dB budget. Met.
   * - DR3
     - A 5 kohm gate bias resistor adds about 0.4 to F at 2.4 GHz.
     - medium
     - Rbias of 30 kohm rppd. A .noise run of the rppd alone gave 22.1 nV/sqrt(Hz) at 1 kHz, the thermal noise of its 29.6 kohm, so the kit's resistor is noisy.
     - The sizing report gives Rbias a share of 0.014 of F - 1 at 2.4 GHz and 0.005 at 5.2 GHz. Met.
   * - DR4
     - With Cex equal to Cgs, S11 drifts to -7.0 dB at ff_cold and -6.2 dB at ss_hot once extraction adds 20 % to Cgs.
     - high
     - Large Ct with a small Cex. The sizing reports S11 at 0.9 and 1.1 times MIM with 1.2 times Cgs.
     - The re-size judged S11 on the amplifier with 20 % more Cgs at ss_hot and ss_cold (-8.5 dB target). Rows s11_2g4 and s11_5g2 are met at every corner on the extraction, worst -9.43 dB at 5.2 GHz at ss_cold, and at every crossing (worst -9.32 dB, ff_cold_wcs). Met.
   * - DR5
     - Leaving the 150 to 200 fF at D out of the tank law puts the 5.2 GHz peak 8 to 10 % low at code 4.
     - high
     - Each tank capacitance counts everything at its node. The load of the stage and buffer at D comes from a block simulation at the corner (265 fF at 2.4 GHz, 240 fF at 5.2 GHz at tt), and the fixed MIMs are solved with it.
     - After extraction the fixed MIMs were solved again on the extracted amplifier. The trim bench reads an untrimmed error of 0.22 % and 0.01 % at tt with both codes at 4. Met.
   * - DR6
     - Plus or minus 12 % in seven binary steps gives 4.3 % steps at low codes, so half a step exceeds the 2 % budget.
     - medium
     - Banks span about +12 % and -7 % in steps of 2.1 to 3.0 %, with a neighbour search after the pick.
     - Extraction shrank the 5.2 GHz steps, which are 1.7 to 2.2 % on the RF-grade blocks, with a span of 15 %. Rows peak_2g4 and peak_5g2 are met at every corner on the extraction, worst 1.09 % and 1.23 % at ss_cold, with an untrimmed error of up to 4.8 %. Unit tests of the pick over skews within 7 %. Met.
   * - DR7
     - The floating 5.2 GHz bank loads the 2.4 GHz tank, so a one-pass pick lands 2.8 to 4.2 % off.
     - high
     - The 5.2 GHz code is picked first, S21 is measured again, then the 2.4 GHz code, then the neighbours. The 5.2 GHz bank's switch-node parasitics are in both tanks' law.
     - The 2.4 GHz peak moves -0.18 % per 5.2 GHz code in the tank report from the extraction. A unit test picks on a coupled-tank response with a known answer. Met.
   * - DR8
     - An argmax on a grid of 100 points a decade is 2.3 % coarse and returns the window's edge when the peak lies outside.
     - medium
     - A parabola through the top three points of a 10 MHz grid, and a peak on a window edge is an error.
     - Unit tests with off-grid peaks in both orders, an edge peak, a single peak and garbled input. Met.
   * - DR9
     - A model with a tank Q of 10 and no drain capacitance reads S21 3 to 5 dB low at 5.2 GHz.
     - high
     - The model takes C and G at D and X and each bank code's capacitance and conductance.
     - The model takes C and G of both banks at every code and the loads at D and X from block runs at each corner on the extraction. Rows model_s21_2g4 and model_s21_5g2 give 0.092 and 0.140 dB at ss_cold, the worst corner. Met.
   * - DR10
     - An untrimmed model bench compares on the tank skirts at ss, where a 2 % tank error reads 1.56 dB.
     - medium
     - The model bench trims first and compares at the picked codes.
     - The model bench compares at the codes that the trim picked on the transistors (2 and 2 at ss_hot and ss_cold). Both model rows are met at every corner. Met.
   * - DR11
     - Inside a command bench, a failed measure keeps its old value and a fallen-back operating point goes unseen.
     - medium
     - One bench driver runs ngspice afresh for every measurement, streams its whole output, and stops on a missing figure, a failed measure or a transient operating point.
     - Unit tests of the driver on planted ngspice logs. Met.
   * - DR12
     - With Ct of 0.42 pF and a 170 ohm tank, S21 at 5.2 GHz is 10.1 dB at ss_hot.
     - medium
     - The 5.2 GHz tank is 252 ohm at code 4 without the stage's own conductance (217 ohm with it), and the follower costs 6.4 dB.
     - Row s21_5g2 gives 14.97 dB at tt and 13.15 dB at ss_hot, extracted. Met.
   * - DR13
     - With S21 and S12 near zero at 0.1 GHz, mu is 1/abs(S22), only 1.007 with a 2 pF Cc3.
     - medium
     - Cc3 of 6 pF. mu is held above 1 from 0.1 to 15 GHz, and the least mu from 1 to 15 GHz is printed as a design figure.
     - Row mu gives 1.045 at tt and 1.033 at ff_cold with the package. mu_min_inband is 2.01 at tt and 1.91 at ss_hot. Met.
   * - DR14
     - Rbias and the gate capacitance settle in 90 to 210 ns, so a short power-up transient reads power low.
     - medium
     - The supply bench ramps the supply and averages from 1.2 to 1.6 us, after more than seven time constants.
     - Row power gives 8.10 mW at tt, with the settled stage current of 3.38 mA. Met.
   * - DR15
     - A replica at its own VGS copies M1 at another drain voltage, so the stage current moves by -10 to +17 % over the corners.
     - low
     - Cascode replica MB2 over MB1 with its gate at VDD. It saturates only at ss_cold (see the design notes).
     - The stage_dc bench of lna_stage's own configuration gives 3.21 mA at ss_cold and 3.54 mA at ff_cold against 3.35 mA at tt, extracted, -4 and +6 %. See R3-4. Met.
   * - DR16
     - function_typ needs the trimmed two-tone bench at the first landing, while the trim procedure came last, and a fixed 1:30 mirror cannot give 4.5 mA.
     - low
     - Trim procedure and bench driver come with the first circuit. The mirror ratio (now 32) is an output of the re-size.
     - Row function_typ gives 14.93 dB at tt, extracted. Met.
   * - R2-1
     - No block extraction reaches past its own pins, so once every block is drawn the nets between blocks and to the inductors would carry no wiring at all. 40 fF on G alone costs about 1 dB of gain and detunes the input.
     - high
     - The top level keeps a wire estimate on every net between blocks and to the inductors (A, B, G, S, X, D, ISTG, IBUF) from a stated floorplan, in every run. A drawn block loses only the wiring inside it.
     - All six blocks are drawn and simulated from their extraction, and the estimates on A, B, G, S, X, D, ISTG and IBUF stay at the top level in every run. Met.
   * - R3-1
     - .noise with twelve source impedances at tt put Gamma_opt at 0.49 at 2.4 GHz and 0.04 at 5.2 GHz, so the noise optimum sat on the upper band.
     - medium
     - A noise_parameters bench (NFmin, Rn and Gamma_opt at RFIN from thirteen sources) and the same figures from the model in the sizing report. The re-size was to place the optimum between the bands.
     - Not met. At tt, extracted, Gamma_opt is 0.54 at 8 degrees at 2.4 GHz and 0.13 at 28 degrees at 5.2 GHz. Placing the optimum at the mean band frequency needs a Ct near 0.45 pF, and every such point of the re-size sweep misses the gain target at ss_hot (by 3 dB at 3.6 mA and 1 dB at 4.2 mA). The stage keeps Cex at the value that holds the targets at the lowest current (design notes).
   * - R3-2
     - The stage took 4.41 mA and the IP 9.34 mW at tt, against about 3 mA and 7.5 mW.
     - medium
     - The lowest stage current that holds the worst-corner targets, from a sweep on the whole amplifier.
     - A mirror ratio of 32 gives 3.38 mA in the stage and 8.10 mW at tt (supply bench, extracted). Met.
   * - R3-3
     - S11 at 5.2 GHz had 1.4 dB of margin on the schematic, and layout adds capacitance at G and S.
     - high
     - Lg and L3, which are off the core, re-tuned on the amplifier with every block extracted. G and S kept short in the stage layout (35 and 47 fF of wiring).
     - Row s11_5g2 gives -9.43 dB at ss_cold, extracted. Met.
   * - R3-4
     - MB2 sits in triode, so MB1 does not copy M1's drain voltage and the stage current moves over corners and with IREF.
     - low
     - Accepted, since every row holds at the corners and the crossings.
     - Stage current 3.21 to 3.54 mA over the corners and 2.94 to 3.86 mA over the crossings with IREF at 90 and 110 uA (doc/crossings.md). Accepted.
   * - R3-5
     - ``python3 -m pip install -r requirements.txt`` is refused in a Debian system Python.
     - low
     - ``make`` builds its own virtual environment and runs the amplifier at tt. ``make test`` passes the tests.
     - The README's two commands, which .ci/run also takes, on a clean clone. Met.
   * - R3-6
     - With only 2 pF across the supply, 0.25 nH of supply inductance put mu below zero at 5.5 GHz, and 0.5 nH made the amplifier oscillate at ff_cold.
     - high
     - Every fixture feeds VDD through 1 nH and 0.2 ohm. lna_decap holds 98 pF of MOS capacitance damped by 3.3 ohm and 9.6 pF of MIM.
     - Row mu gives 1.033 at ff_cold with the package, and the sparam bench prints 1.033 with 2 nH. The decap's own row holds the VDD impedance peak behind the package at 4.7 ohm at tt. Met.
   * - R3-7
     - The old lna_bank_lo put the damping resistor inside the 2.4 GHz tank loop, costing 1.5 to 3 dB at 2.4 GHz.
     - high
     - lna_bank_lo floats between X and VDD, each switch between two MIM units. The model and the trim law include the package.
     - The bank floats and every row holds with the package. The model holds the package and the decap at VDD, and the trim law is the model's, fitted on the extracted blocks at tt (``make law``). Met.
   * - R3-8
     - No point of the re-size rule passed, and the sizing script read S11 at 5.2 GHz 3 dB better than the amplifier.
     - medium
     - Targets judged on the whole amplifier with the package and 20 % more Cgs at ss_hot and ss_cold, L3 and C3 re-tuned on the simulated input impedance at each point (``python3 -m lna.resize``).
     - Ratio 32 with Cex of 60 fF holds at 3.38 mA (sweep in the design notes). Met.
   * - R3-9
     - 100 pF of MIM would take 89 % of the core.
     - low
     - MOS capacitance for the bulk.
     - lna_decap is drawn in 9,970 um2. Met.

Review of the drawn core
------------------------

Figures are from ``signoff run signoff/lna.toml`` on 23 December 2026 (commit 0cdbba8), ``make rc``, ``make ratings`` and the noise_parameters bench of the same commit, and the hand estimates of the design notes. The statuses of R4-9, R4-13 and R4-14 come from the runs of the gain step, each named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 24 7 26 37

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R4-1
     - Single vias from G to M1's gate bars, about 43 and 71 ohm, put NF at tt at 4.60 and 4.93 dB once added to the extraction.
     - high
     - Via arrays on every level from the G port to the bars, by the budget of 1 ohm from G to every finger.
     - 284 contacts and 236 to 500 cuts a level, about 0.33 ohm by the design notes' table. ``make rc`` at tt: NF 3.09 and 3.52 dB. Met.
   * - R4-2
     - M2's gate bar tied to VDD through one via stack (about 36 ohm) with no capacitor put S11 at 5.2 GHz at -6.1 dB at ss_cold.
     - high
     - A 12 pF MOS capacitor at the gate bar to the stage's ground, 0.86 ohm of its own, and a tie of 0.35 ohm to VDD.
     - Rows s11_2g4 and s11_5g2, worst -8.97 dB (ss_cold) and -10.9 dB (ff_cold) extracted; with wiring resistance -9.66 and -13.9 dB at ss_hot. The capacitor alone is 2.3 ohm at 6 GHz, over its 2 ohm read as an impedance, with the tie in parallel. Met, with that note.
   * - R4-3
     - About 4 ohm in M1's source, 3 to 4 ohm at A and in C3's branch and 7.5 ohm at OUT took NF at ss_hot to 5.95 and 6.25 dB with R4-1.
     - high
     - Budgets per net, drawn with via arrays: S 0.3 ohm, A, B and C3 0.5 ohm each, OUT 1 ohm.
     - S 0.248 ohm, A 0.10, B 0.16, C3 branch 0.11 and OUT 0.60 ohm by the design notes' tables. ``make rc`` at ss_hot: NF 4.06 and 4.10 dB, S21 12.9 and 13.2 dB. The S21 loss against the capacitance-only run (0.9 to 1.2 dB) is over the 0.5 dB target and is listed in ``signoff/pending``. Open.
   * - R4-4
     - The buffer's source and sink straps carried 150 % of the Metal2 limit, and the stage's via cuts 73 % of theirs.
     - high
     - Straps sized for 4.5 mA (stage) and 3.6 mA (buffer) at the LEF's limits.
     - Every strap and via of both blocks within its limit by the design notes' tables; the busiest are the buffer's VSS rail on Metal1 (93 %) and the stage's D strap on Metal5 (75 %). Met.
   * - R4-5
     - The kit's deck fails the maximum-density rules M5.k, TM1.d and AFil.g1 in four blocks; fill cannot lower a maximum.
     - medium
     - Large plates slotted or split when the top level is drawn.
     - Not run: signoff runs density rules only on a finished tile, and the top level is not drawn. Open, with the top level.
   * - R4-6
     - The trim pins were the switch gates, so their driver set the banks' tuning: the code-4 peak at tt moved from 2.35 to 2.45 GHz as the driver went from 1 ohm to 100 kohm.
     - high
     - Each switch gate behind its own 49 kohm rppd inside the bank; the fixture drives the pins straight.
     - Rows trim_driver_peak_2g4 and _5g2 (0.006 and 0.005 % against 0.3 %) and trim_driver_s21_2g4 and _5g2 (under 0.005 dB against 0.2 dB), pins from 1 Mohm against 1 mohm at tt. The banks' own configurations hold C and Q at code 4 against the pin drive. Met.
   * - R4-7
     - No maximum input was stated; at -10 dBm and 2.4 GHz D swings to 2.23 V and an on switch's node to -0.75 V.
     - medium
     - A ratings run on every device's six terminal pairs, tt and ff_cold, and a maximum input in the datasheet.
     - ``make ratings``: -20 dBm at tt and -25 dBm at ff_cold in both bands, first M3's gate-bulk (2.4 GHz) and M2's drain-bulk (5.2 GHz), against 1.6 V from the kit's model cards. Met.
   * - R4-8
     - The pending noise optimum was judged on the re-size's own 12 dB margin, and its attempts were prose only.
     - medium
     - NF minus NFmin with 50 ohm at most 0.5 dB in both bands at tt, extracted; the sweep's records committed and judged on the specification's limits at every corner.
     - noise_parameters bench at tt: 1.00 and 0.11 dB. The records (``python3 -m lna.resize --records``) show Cex of 301 fF at the same 3.35 mA giving 0.47 and 0.03 dB on the schematic and meeting every limit, for about 3 dB less gain at ss_hot. Pending, with that point in its reason.
   * - R4-9
     - The model is mostly simulated tables refitted at every frequency.
     - medium
     - A band-centre form with scalar parameters beside it.
     - ``lna/centre.py`` writes S21, S11 and NF out from scalars at each band centre, apart from the block runs (``lna/parameters.py``), and the model bench prints both forms against the transistors in both modes. In ``signoff run signoff/lna.toml`` of 23 December 2026 the band-centre form agrees within 0.36 dB in high gain and 0.42 dB in low gain at every corner, the table form within 0.68 and 0.38 dB. Met.
   * - R4-10
     - No wire estimate on VDD; 0.3 nH between the supply pad and the stage moved S21 at 5.2 GHz by 0.97 dB at ff_cold.
     - low
     - VDD runs at the top level.
     - The top level holds 150 um (0.11 ohm, 0.09 nH) to the stage and 300 um (0.22 ohm, 0.23 nH) to the buffer and bias, in every run. Every row is met with them. Met.
   * - R4-11
     - The first budget of 1 ohm in the tank loops acts as 164 ohm across the 2.4 GHz tank, and L1's estimated leads were 0.44 ohm each, modelled as capacitance only.
     - high
     - 0.05 ohm for the 2.4 GHz loop and 0.15 ohm for the 5.2 GHz loop, leads included; banks at their inductors' pins; estimates with resistance.
     - With the leads (0.0097 ohm), bank_lo's loop is 0.039 to 0.055 ohm over its codes, 10 % over at code 7, and bank_hi's 0.085 to 0.094 ohm. ``make rc`` puts 0.36 dB at 2.4 GHz in bank_lo. Met except bank_lo at code 7.
   * - R4-12
     - A 2 by 2 via stack is 9 to 20 ohm, far over every budget.
     - high
     - Budgets in ohms at the process specification's typical values, cuts per level in the design notes.
     - No single-cut or 2 by 2 stack on any RF or bias-current path of the stage, banks or buffer; cut counts per connection in the design notes. Met.
   * - R4-13
     - A 10 dB step after M1 gives a low-gain P1dB of about -13.6 dBm, short of -10 dBm.
     - medium
     - Low-gain P1dB at least 6 dB above high gain's, the stage's own compression reported.
     - ``make linearity`` of 23 December 2026 on the extraction gives a low-gain input P1dB of -10.0 and -8.3 dBm at tt and -10.8 and -9.1 dBm at ss_hot, 10.4 to 13.6 dB above high gain's, with the stage's own compression near -2.4 dBm (2.4 GHz) and above -2 dBm (5.2 GHz) beside it. A -15 dBm blocker at 2.4 GHz moves the 5.2 GHz gain by -0.55 dB in low gain at tt. Met.
   * - R4-14
     - Steering in the cascode costs 0.7 dB at 5.2 GHz, and one shunt at D gives unequal steps.
     - medium
     - One PMOS shunt per tank, as a unit of each bank.
     - Drawn in both banks (17 ohm across the 2.4 GHz tank, 75 ohm across the 5.2 GHz tank). ``signoff run signoff/lna_gain_step.toml`` of 25 December 2026 (commit dca82f3) gives steps of 12.0 to 13.8 dB and 12.0 to 15.1 dB over the corners and ends in SIGNOFF PASS. In high gain the shunts cost 0.27 dB (tt) and 0.41 dB (ss_hot) at 5.2 GHz against the 0.3 dB budget, which stands in ``signoff/pending``. Met except that.
   * - R4-15
     - The ratings run missed stressed pairs: with a gate resistor an on switch's gate-bulk reaches about 1.95 V at -10 dBm.
     - medium
     - All six terminal pairs at tt and ff_cold.
     - ``make ratings`` reads all six pairs and each junction of every device at both corners; the bank switches' gate-drain passes 1.6 V from -10 dBm at 2.4 GHz at tt, above the largest input stated. Met.
   * - R4-16
     - With the IP's ground behind a bond wire shared with Ls, mu fell to 0.965 with 0.3 nH at ff_cold.
     - high
     - Ls on its own return; the fixture puts VSS behind 0.2 nH and 0.05 ohm; mu printed with 0.5 nH.
     - A shared ground for every block still gave mu 0.66 with 0.5 nH at tt, so the stage has a ground of its own (VSS_STAGE) on its own down-bonds. Every locked row is met with both grounds behind 0.2 nH, and row mu_ground gives 1.033 with 0.5 nH (ff_cold). Met.
   * - R5-10
     - S11 was read at 2.400 GHz alone; over the 2.4 GHz band it reached -5.5 dB at ss_cold.
     - high
     - C3 0.73 pF, Lg 4.1 nH, L3 3.0 nH.
     - Band rows, commit dca82f3: -12.0 dB (ss_cold), -10.9 dB (ff_cold). Met.
