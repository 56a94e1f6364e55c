import re

from lna import kit

STAGE_BENCHES = ("stage_op.sp", "stage_ac.sp", "stage_dc.sp", "drain_load.sp")


def inductors(text, pattern):
    line = re.search(pattern, text, re.M).group(0)
    return {name: value for name, value in re.findall(r"\b(lg|l3|ls)=(\S+)", line)}


def test_input_inductors_agree_between_top_level_and_stage_benches():
    top = inductors((kit.ROOT / "cells" / "lna_dualband.spice").read_text(), r"^\+ lg=.*$")
    assert set(top) == {"lg", "l3", "ls"}
    for name in STAGE_BENCHES:
        assert inductors((kit.ROOT / "benches" / name).read_text(), r"^\.param lg=.*$") == top, name


def test_no_multiplier_on_own_subcircuits():
    own = {path.stem for path in (kit.ROOT / "cells").glob("*.spice")}
    for path in list((kit.ROOT / "cells").glob("*.spice")) + list((kit.ROOT / "benches").glob("*.sp*")):
        for line in path.read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("x") and any(word in own for word in words):
                assert not re.search(r"\bm\s*=", line), f"{path.name}: {line}"
