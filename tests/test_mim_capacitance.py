import os
import shutil
import subprocess
from pathlib import Path

import pytest

from akelay import kit
from akelay.primitives.mim_array import unit_capacitance_f
from conftest import CASES

# The perimeter term is 0.35 % of a 30 um unit but 2.1 % of a 5 um unit, so only the small unit can catch an
# error in it. Every comparison sets abs=0, because pytest.approx otherwise allows 1e-12 F on top.
TOLERANCE = {30.0: 0.01, 5.0: 0.002}


def ngspice_capacitance_f(unit_um, folder):
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    spiceinit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert spiceinit.is_file(), f"no kit .spiceinit under PDK_ROOT={pdk_root}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(spiceinit, folder)
    deck = (CASES / "mim_capacitance" / "unit_capacitance.sp").read_text()
    (folder / "cap.sp").write_text(deck.format(unit=unit_um))
    run = subprocess.run(["ngspice", "-b", "cap.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = [line.split("=")[1] for line in run.stdout.splitlines() if line.strip().startswith("farad")]
    assert len(values) == 1, run.stdout
    return float(values[0])


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return {unit: ngspice_capacitance_f(unit, tmp_path_factory.mktemp(f"cap{unit:g}")) for unit in TOLERANCE}


def test_unit_capacitance_by_hand():
    # 1.5 fF/um2 over 900 um2 and 40 aF/um over 120 um of edge
    assert unit_capacitance_f(30.0) == pytest.approx(1.3548e-12, rel=1e-6, abs=0)
    assert unit_capacitance_f(29.0) == pytest.approx(1.2661e-12, rel=1e-4, abs=0)
    assert unit_capacitance_f(5.0) == pytest.approx(38.3e-15, rel=1e-6, abs=0)  # 37.5 fF + 0.8 fF


@pytest.mark.parametrize("unit", sorted(TOLERANCE))
def test_unit_capacitance_against_ngspice(simulated, unit):
    assert simulated[unit] == pytest.approx(unit_capacitance_f(unit), rel=TOLERANCE[unit], abs=0)


def test_doubled_perimeter_misses_ngspice(simulated, monkeypatch):
    monkeypatch.setattr(kit, "MIM_PERIMETER_F_PER_UM", 2 * kit.MIM_PERIMETER_F_PER_UM)
    assert simulated[5.0] != pytest.approx(unit_capacitance_f(5.0), rel=TOLERANCE[5.0], abs=0)
