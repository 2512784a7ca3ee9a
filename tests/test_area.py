# ----------------------------------------------------------------------------
# test_area.py   floorplan estimate on small netlists of known area
# ----------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "area"
sys.path.insert(0, str(ROOT / "tools"))

import area  # noqa: E402


def test_device_areas_known_answer():
    # 10u/1u: 10 x (1.38 + 0.38); rppd 0.5u/9u: 10 x 0.9; MIM 9u: 10 x 10
    devices, caps = area.device_areas(CASES / "blocks.spice")
    assert devices == pytest.approx(10 * 1.76 + 10 * 0.9, rel=1e-9)
    assert caps == pytest.approx(100.0, rel=1e-9)


def test_fingers_share_their_diffusion():
    # two 10u fingers of 3u: 10 x (2 x 3.38 + 0.38)
    devices, _ = area.device_areas(CASES / "drawn.spice")
    assert devices == pytest.approx(71.4, rel=1e-9)


def test_overhead_comes_from_the_drawn_cell():
    overhead, rows, macro, caps = area.estimate(142.8, CASES / "drawn.spice",
                                                [CASES / "blocks.spice"])
    assert overhead == pytest.approx(2.0, rel=1e-9)
    assert rows[0][3] == pytest.approx(2.0 * 26.6, rel=1e-9)
    assert macro == pytest.approx(142.8 + 53.2, rel=1e-9)
    assert caps == pytest.approx(100.0, rel=1e-9)


def test_only_excess_capacitor_area_counts():
    _, _, macro, caps = area.estimate(142.8, CASES / "drawn.spice",
                                      [CASES / "big_caps.spice"])
    assert caps == pytest.approx(10000.0, rel=1e-9)
    assert macro == pytest.approx(10000.0, rel=1e-9)


@pytest.mark.parametrize("name, message", [
    ("unknown.spice", "no area rule"),
    ("garbled.spice", "cannot read the length"),
    ("missing.spice", "cannot read"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(area.AreaError, match=message):
        area.device_areas(CASES / name)


def test_command_fails_with_a_message():
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "area.py"),
                             "--drawn-area", "100", "--drawn", str(CASES / "drawn.spice"),
                             str(CASES / "garbled.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "cannot read the length" in result.stderr
    assert "macro_um2" not in result.stdout
