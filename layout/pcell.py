"""Writes one device of the kit's SG13_dev PCell library to GDS. Runs under the klayout Python module ($PYTHON_EXE).

usage: pcell.py OUT.gds CELLNAME PCELL key=value ...
"""

import os
import sys

root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(root, "python"), os.path.join(root, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402

technology = pya.Technology.create_technology("sg13g2")
technology.load(os.path.join(root, "tech", "sg13g2.lyt"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

out, name, pcell = sys.argv[1:4]
params = dict(item.split("=", 1) for item in sys.argv[4:])

library = pya.Library.library_by_name("SG13_dev")
known = {p.name for p in library.layout().pcell_declaration(pcell).get_parameters()}
unknown = set(params) - known
if unknown:
    sys.exit(f"pcell.py: {pcell} has no parameter {', '.join(sorted(unknown))}")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell(name)
variant = layout.create_cell(pcell, "SG13_dev", params)
top.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
top.flatten(True)
layout.cleanup()
layout.write(out)
