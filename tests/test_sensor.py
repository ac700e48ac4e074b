import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


@pytest.fixture(scope="module")
def figures(tmp_path_factory):
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("sensor")
    osdi = folder / "build" / "sensor" / "sensor.osdi"
    osdi.parent.mkdir(parents=True)
    subprocess.run(["openvaf", str(ROOT / "sensor" / "sensor.va"), "-o", str(osdi)],
                   check=True, capture_output=True)

    # the deck loads build/sensor/sensor.osdi relative to the folder it runs in
    done = subprocess.run(["ngspice", "-b", str(ROOT / "sensor" / "check.cir")], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    return {match[1]: float(match[2]) for match in FIGURE.finditer(done.stdout)}


def test_static_full_scale(figures):
    # x = 0.25 needs 0.25 k d / (m g) = 20.80 g
    assert figures["x_static_20g8"] == pytest.approx(0.25, abs=1e-3)


def test_resonance_and_q(figures):
    assert figures["step_f0_hz"] == pytest.approx(2582, rel=0.01)
    assert figures["step_q"] == pytest.approx(0.897, abs=0.01)
    assert figures["ac_f0_hz"] == pytest.approx(2582, rel=0.01)
    assert figures["ac_q"] == pytest.approx(0.897, abs=0.01)
    assert figures["step_x_final"] == pytest.approx(0.25 / 20.80, rel=2e-3)


def test_electrostatic_deflection(figures):
    # 0.0183 for the force at rest, and x (1 - x)^2 = 0.0183 with the gap closing
    assert figures["x_gap_3v3"] == pytest.approx(0.01896, abs=2e-4)
    assert figures["x_gap_3v3_cscale_1p2"] / figures["x_gap_3v3"] == pytest.approx(1.21, abs=0.01)
    assert 0.2 < figures["x_gap_9v"] < 1 / 3


def test_position_following_and_charge(figures):
    assert figures["follow_x"] == pytest.approx(0.25, abs=1e-9)
    assert figures["follow_c1_pf"] == pytest.approx(4.83 / 0.75, rel=1e-6)
    assert figures["follow_c2_pf"] == pytest.approx(4.83 / 1.25, rel=1e-6)
    assert abs(figures["follow_pm_current_sum_a"]) < 1e-15
    assert figures["follow_xin_current_a"] == 0
    assert figures["follow_acc_current_a"] == 0
