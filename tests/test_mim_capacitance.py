import os
import shutil
import subprocess
from pathlib import Path

import pytest

from akelay.primitives.mim_array import unit_capacitance_f

DECK = """cap_cmim 30 um unit at 1 MHz
.lib cornerCAP.lib cap_typ
V1 top 0 dc 0 ac 1
X1 top 0 cap_cmim w=30e-6 l=30e-6
.control
ac lin 1 1e6 1e6
let farad = mag(i(V1))/(2*pi*1e6)
print farad
.endc
.end
"""


def test_unit_capacitance_by_hand():
    # 1.5 fF/um2 over 900 um2 and 40 aF/um over 120 um of edge
    assert unit_capacitance_f(30.0) == pytest.approx(1.3548e-12, rel=1e-6)
    assert unit_capacitance_f(29.0) == pytest.approx(1.2661e-12, rel=1e-4)


def test_unit_capacitance_against_ngspice(tmp_path):
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    spiceinit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert spiceinit.is_file(), f"no kit .spiceinit under PDK_ROOT={pdk_root}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(spiceinit, tmp_path)
    (tmp_path / "cap.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = [line.split("=")[1] for line in run.stdout.splitlines() if line.strip().startswith("farad")]
    assert len(values) == 1, run.stdout
    assert float(values[0]) == pytest.approx(unit_capacitance_f(30.0), rel=0.01)
