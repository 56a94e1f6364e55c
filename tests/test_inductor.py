import re
import subprocess

import numpy as np
import pytest

from lna import kit, rf


def quality(z):
    return z.imag / z.real


def test_python_inductor_q():
    model = rf.inductor
    for f in (2.4e9, 5.2e9):
        assert quality(model(1e-9, 2 * np.pi * f)) == pytest.approx(10.0, abs=0.02)
    # Q rises between the bands, 10.75 at their geometric mean
    assert quality(model(1e-9, 2 * np.pi * np.sqrt(2.4e9 * 5.2e9))) == pytest.approx(10.75, abs=0.05)
    assert quality(model(1e-9, 2 * np.pi * 1e9)) < 8


def test_spice_inductor_q(tmp_path):
    deck = f"""inductor Q
.include {kit.ROOT / 'cells' / 'ind_q10.spice'}
xl a 0 ind_q10 l=2n
iin 0 a dc 0 ac 1
.control
foreach f 2.4e9 5.2e9 3.5326e9
  ac lin 1 $f $f
  let q = imag(v(a))/real(v(a))
  echo "q = $&q"
end
.endc
.end
"""
    (tmp_path / "q.sp").write_text(deck)
    log = subprocess.run(["ngspice", "-b", "q.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60).stdout
    values = [float(value) for value in re.findall(r"^q = (\S+)", log, re.M)]
    assert values == pytest.approx([10.0, 10.0, 10.75], abs=0.05)
