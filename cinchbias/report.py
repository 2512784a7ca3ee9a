# ----------------------------------------------------------------------------
# report.py   output currents of the typical chain runs
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from cinchbias import measure
from cinchbias.measure import MeasureError
from cinchbias.post import CHAIN_WINDOW, NOMINAL, OUTPUTS


def currents(path):
    table = measure.read_table(path)
    t = measure.column(table, "time", path)
    t0, t1 = t[-1] - CHAIN_WINDOW, t[-1]
    return [measure.window_mean(t, measure.column(table, name, path), t0, t1)
            for name in OUTPUTS]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m cinchbias.report RUNS", file=sys.stderr)
        return 2
    runs = Path(argv[0])

    try:
        columns = {}
        for selected in sorted(NOMINAL):
            columns[selected] = currents(runs / f"tt_range_{selected}" / "chain.dat")
    except MeasureError as error:
        print(f"cinchbias.report: {error}", file=sys.stderr)
        return 1

    print(f"{'output':<10}" + "".join(f"{f'RANGE={s} (uA)':>16}" for s in columns))
    for index, name in enumerate(OUTPUTS):
        print(f"{name:<10}" + "".join(f"{1e6 * columns[s][index]:>16.2f}" for s in columns))
    return 0


if __name__ == "__main__":
    sys.exit(main())
