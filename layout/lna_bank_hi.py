"""lna_bank_hi: the bank_lo drawing with the smaller units and switches of the 5.2 GHz tank."""

import draw
from lna_bank_lo import draw_bank

# Sizes, equal to cells/lna_bank_hi.spice
FIXED_SIDE = 11.75
UNIT_SIDE = {0: 8.0, 1: 7.9, 2: 7.85}
SWITCH = {0: (36, 6), 1: (72, 12), 2: (144, 24)}
# gain-step shunt: rppd (w, l) from N to sh, PMOS (w, ng) from sh to P, and the RF current that its
# wiring is sized for in low gain
SHUNT = ((8, 0.75), (48, 8), 2e-3)

# Array pitch
DUMMY_SIDE = 7.85
PITCH = 10.4

if __name__ == "__main__":
    bank = draw_bank("lna_bank_hi", "P", "N", FIXED_SIDE, UNIT_SIDE, SWITCH, DUMMY_SIDE, PITCH, False, SHUNT)
    draw.save(bank, "lna_bank_hi")
