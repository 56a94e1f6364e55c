"""The amplifier model built from fresh block runs at one corner, and the trim's tank law from it."""

import argparse
import sys
from pathlib import Path

from lna import bench, kit, rf, trim
from lna.amplifier import BANDS, MODES, Model
from lna.equations import MID_CODE, ParameterError
from lna.law import LAW_FILE, write_law
from lna.parameters import simulate

ROOT = kit.ROOT


def session_at(corner, folder, extracted=True):
    """A bench session by hand at one corner, on the extracted blocks or on the schematic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [(ROOT / "build" / "extracted" if extracted else ROOT / "cells") / f"{block}.spice" for block in bench.LEAF_CELLS]
    return bench.Session.by_hand(folder, corner, sources, stream=open(folder / "runs.log", "w"))


def at_corner(corner="tt", extracted=True, folder=None):
    """The model at one corner, from fresh block runs by hand in build/model."""
    folder = folder or ROOT / "build" / "model" / f"{corner}{'' if extracted else '_schematic'}"
    session = session_at(corner, folder, extracted)
    built = Model(simulate(session))
    built.save(Path(folder) / "parameters.json")
    return built


def describe(built, code_lo=MID_CODE, code_hi=MID_CODE):
    lines = [f"codes {code_lo} {code_hi}"]
    for mode in MODES:
        for band, centre in BANDS.items():
            found = built.response([centre], code_lo, code_hi, mode)
            scalar = built.centre_response(centre, code_lo, code_hi, mode)
            linearity = built.iip3(centre, code_lo, code_hi, mode)
            lines.append(f"{mode:4s} {centre / 1e9:.1f} GHz  S21 {rf.db20(found['s21'][0]):6.2f} dB  "
                         f"S11 {rf.db20(found['s11'][0]):6.1f} dB  NF {found['nf_db'][0]:5.2f} dB  "
                         f"IIP3 {linearity['dbm']:6.1f} dBm (stage {linearity['stage_dbm']:.1f}, "
                         f"follower {linearity['follower_dbm']:.1f}); band centre S21 {rf.db20(scalar['s21']):6.2f} dB  "
                         f"S11 {rf.db20(scalar['s11']):6.1f} dB  NF {scalar['nf_db']:5.2f} dB")
    low, high = built.peaks(code_lo, code_hi)
    lines.append(f"S21 peaks {low / 1e9:.4f} and {high / 1e9:.4f} GHz")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.model", description="The model at one corner, or its tank law.")
    parser.add_argument("action", nargs="?", choices=("report", "law"), default="report")
    parser.add_argument("--corner", default="tt", choices=sorted(kit.corners()))
    parser.add_argument("--schematic", action="store_true", help="the blocks as drawn in cells/ rather than extracted")
    parser.add_argument("--law-file", type=Path, default=LAW_FILE, help="where law writes the tank law")
    args = parser.parse_args(argv)
    try:
        if args.action == "law":
            built = at_corner("tt", extracted=True)
            law = built.law()
            write_law(law, args.law_file)
            print(f"wrote {args.law_file}")
            for band, entry in law.items():
                print(f"{band}: L {entry['l'] * 1e9:.3f} nH, C0 {entry['c0'] * 1e15:.1f} fF, Cu {entry['cu'] * 1e15:.2f} fF, "
                      f"C_other {entry['c_other'] * 1e15:.2f} fF")
            return 0
        built = at_corner(args.corner, extracted=not args.schematic)
    except (kit.BenchError, ParameterError, trim.TrimError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print("\n".join(describe(built)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
