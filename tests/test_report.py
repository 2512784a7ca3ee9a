# ----------------------------------------------------------------------------
# test_report.py   typical chain current table
# ----------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

from cinchbias import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def report(runs):
    return subprocess.run([sys.executable, "-m", "cinchbias.report", str(runs)],
                          cwd=ROOT, capture_output=True, text=True)


def expected(path, name):
    table = measure.read_table(path)
    t = table["time"]
    return 1e6 * measure.window_mean(t, table[name], t[-1] - 5e-6, t[-1])


def test_table_per_output_and_range(tmp_path):
    # the two ranges get different tables, so a swapped column shows
    for selected, case in ((0, "chain"), (1, "chain_first")):
        folder = tmp_path / f"tt_range_{selected}"
        folder.mkdir()
        shutil.copy(CASES / case / "chain.dat", folder / "chain.dat")

    result = report(tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 9
    for line in lines[1:]:
        name, low, high = line.split()
        assert abs(float(low) - expected(CASES / "chain" / "chain.dat", name)) < 0.006
        assert abs(float(high) - expected(CASES / "chain_first" / "chain.dat", name)) < 0.006


def test_missing_run_fails(tmp_path):
    (tmp_path / "tt_range_0").mkdir()
    shutil.copy(CASES / "chain" / "chain.dat", tmp_path / "tt_range_0" / "chain.dat")
    result = report(tmp_path)
    assert result.returncode == 1
    assert "tt_range_1" in result.stderr
    assert result.stdout == ""
