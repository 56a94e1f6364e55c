Design review
=============

The plan was reviewed before any circuit was drawn, by working concrete cases through it by hand. The table keeps each finding, the case that failed, its severity, the fix now in the design and the test or run that covers it. Status is as of the first transistor-level landing, where every figure comes from the schematic with wire estimates. The worst corner of a row is one of tt, ss_hot, ss_cold and ff_cold, from ``signoff run signoff/lna.toml``.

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
     - The sizing report prints NF per band at 300 K and 358 K (2.41 and 2.68 dB at 2.4 GHz). Rows nf_2g4 and nf_5g2 at ss_hot give 3.60 and 3.50 dB. Met on the schematic.
   * - DR2
     - NF of 4.0 dB at tt becomes 4.8 dB at ss_hot, over the 4.6 dB budget.
     - medium
     - tt target of 3.8 dB or less, stage current from the sizing (4.4 mA).
     - NF at tt is 2.60 and 2.83 dB, worst 3.60 dB at ss_hot. Met on the schematic.
   * - DR3
     - A 5 kohm gate bias resistor adds about 0.4 to F at 2.4 GHz.
     - medium
     - Rbias of 30 kohm rppd. A .noise run of the rppd alone gave 22.1 nV/sqrt(Hz) at 1 kHz, the thermal noise of its 29.6 kohm, so the kit's resistor is noisy.
     - The sizing report gives Rbias a share of 0.014 of F - 1 at 2.4 GHz and 0.005 at 5.2 GHz. Met.
   * - DR4
     - With Cex equal to Cgs, S11 drifts to -7.0 dB at ff_cold and -6.2 dB at ss_hot once extraction adds 20 % to Cgs.
     - high
     - Large Ct with a small Cex. The sizing reports S11 at 0.9 and 1.1 times MIM with 1.2 times Cgs.
     - Sizing gives -10.6 dB as the worst of those cases. Rows s11_2g4 and s11_5g2 are met at every corner on the schematic, worst -8.43 dB at 5.2 GHz at ss_cold. The extracted runs and the crossings are pending.
   * - DR5
     - Leaving the 150 to 200 fF at D out of the tank law puts the 5.2 GHz peak 8 to 10 % low at code 4.
     - high
     - Each tank capacitance counts everything at its node. The load of the stage and buffer at D comes from a block simulation at the corner (265 fF at 2.4 GHz, 240 fF at 5.2 GHz at tt), and the fixed MIMs are solved with it.
     - The trim bench reads an untrimmed error of 0.05 % and 0.93 % at tt with both codes at 4. Met.
   * - DR6
     - Plus or minus 12 % in seven binary steps gives 4.3 % steps at low codes, so half a step exceeds the 2 % budget.
     - medium
     - Banks span about +12 % and -7 % in steps of 2.1 to 3.0 %, with a neighbour search after the pick.
     - Rows peak_2g4 and peak_5g2 are met at every corner, worst 0.26 % and 0.93 %. Unit tests of the pick over skews within 7 %. Met.
   * - DR7
     - The floating 5.2 GHz bank loads the 2.4 GHz tank, so a one-pass pick lands 2.8 to 4.2 % off.
     - high
     - The 5.2 GHz code is picked first, S21 is measured again, then the 2.4 GHz code, then the neighbours. The 5.2 GHz bank's switch-node parasitics are in both tanks' law.
     - The 2.4 GHz peak moves -0.27 % per 5.2 GHz code in the tank report. A unit test picks on a coupled-tank response with a known answer. Met.
   * - DR8
     - An argmax on a grid of 100 points a decade is 2.3 % coarse and returns the window's edge when the peak lies outside.
     - medium
     - A parabola through the top three points of a 10 MHz grid, and a peak on a window edge is an error.
     - Unit tests with off-grid peaks in both orders, an edge peak, a single peak and garbled input. Met.
   * - DR9
     - A model with a tank Q of 10 and no drain capacitance reads S21 3 to 5 dB low at 5.2 GHz.
     - high
     - The model takes C and G at D and X and each bank code's capacitance and conductance.
     - Rows model_s21_2g4 and model_s21_5g2. The model is not built yet and is pending.
   * - DR10
     - An untrimmed model bench compares on the tank skirts at ss, where a 2 % tank error reads 1.56 dB.
     - medium
     - The model bench trims first and compares at the picked codes.
     - Model rows at ss_hot and ss_cold. Pending with the model.
   * - DR11
     - Inside a command bench, a failed measure keeps its old value and a fallen-back operating point goes unseen.
     - medium
     - One bench driver runs ngspice afresh for every measurement, streams its whole output, and stops on a missing figure, a failed measure or a transient operating point.
     - Unit tests of the driver on planted ngspice logs. Met.
   * - DR12
     - With Ct of 0.42 pF and a 170 ohm tank, S21 at 5.2 GHz is 10.1 dB at ss_hot.
     - medium
     - The 5.2 GHz tank is 252 ohm at code 4 without the stage's own conductance (217 ohm with it), and the follower costs 6.4 dB.
     - Row s21_5g2 gives 15.19 dB at tt and 13.59 dB at ss_hot. Met on the schematic.
   * - DR13
     - With S21 and S12 near zero at 0.1 GHz, mu is 1/abs(S22), only 1.007 with a 2 pF Cc3.
     - medium
     - Cc3 of 6 pF. mu is held above 1 from 0.1 to 15 GHz, and the least mu from 1 to 15 GHz is printed as a design figure.
     - Row mu gives 1.045 at tt and 1.033 at ff_cold. mu_min_inband is 2.58 at tt. Met.
   * - DR14
     - Rbias and the gate capacitance settle in 90 to 210 ns, so a short power-up transient reads power low.
     - medium
     - The supply bench ramps the supply and averages from 1.2 to 1.6 us, after more than seven time constants.
     - Row power gives 9.34 mW at tt, with the settled stage current of 4.41 mA. Met.
   * - DR15
     - A replica at its own VGS copies M1 at another drain voltage, so the stage current moves by -10 to +17 % over the corners.
     - low
     - Cascode replica MB2 over MB1 with its gate at VDD. It saturates only at ss_cold (see the design notes).
     - The supply bench gives 4.14 mA at ss_cold and 4.70 mA at ff_cold against 4.41 mA at tt, -6 and +7 %. Met with margin.
   * - DR16
     - function_typ needs the trimmed two-tone bench at the first landing, while the trim procedure came last, and a fixed 1:30 mirror cannot give 4.5 mA.
     - low
     - Trim procedure and bench driver come with the first circuit. The mirror ratio (42) is a sizing output.
     - Row function_typ gives 15.16 dB at tt. Met.
   * - R2-1
     - No block extraction reaches past its own pins, so once every block is drawn the nets between blocks and to the inductors would carry no wiring at all. 40 fF on G alone costs about 1 dB of gain and detunes the input.
     - high
     - The top level keeps a wire estimate on every net between blocks and to the inductors (A, B, G, S, X, D, ISTG, IBUF) from a stated floorplan, in every run. A drawn block loses only the wiring inside it.
     - The estimates are in every run today. The layouts are not drawn yet, and the rule stands in their pending rows.
