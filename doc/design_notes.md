# Design notes

Each note below is a failure met while building the amplifier at tt, with its cause and the fix that went in. Figures name the bench that gave them.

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
