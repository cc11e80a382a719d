#----------------------------------------------------------------------
# tolerance.py  load and sens with the match elements off value
#----------------------------------------------------------------------
# Usage: python3 -m fanrect.tolerance [--corner slow] [--scales 0.95,0.98,1.02,1.05]
#                                     [--out build/tolerance] [-j 2]

import argparse
import sys
from pathlib import Path

from fanrect.match import Bench, Condition, MatchError
from fanrect.results import RunError

SCALES = (0.95, 0.98, 1.02, 1.05)
LIMITS = {"load": 10.8, "sens": 1.0}


def variants(nominal, scales):
    """(element, scale, network), the nominal network first."""
    found = [("both", 1.0, nominal)]
    found += [("C_S", scale, nominal.scaled(cs=scale)) for scale in scales]
    found += [("L_P", scale, nominal.scaled(lp=scale)) for scale in scales]
    return found


def table(rows, corner):
    lines = ["", f"load and sens at {corner}, 915 MHz, in uA (limits "
                 f"{LIMITS['load']:g} and {LIMITS['sens']:g})",
             f"{'element':8s} {'scale':>6s} {'C_S pF':>8s} {'L_P nH':>7s} "
             f"{'load':>8s} {'margin':>7s} {'sens':>8s} {'margin':>7s}"]
    for element, scale, network, load, sens in rows:
        load_margin = 100 * (load / LIMITS["load"] - 1)
        sens_margin = 100 * (sens / LIMITS["sens"] - 1)
        lines.append(f"{element:8s} {scale:6.2f} {network.cs_pf:8.4f} {network.lp_nh:7.2f} "
                     f"{load:8.3f} {load_margin:6.1f}% {sens:8.3f} {sens_margin:6.1f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanrect.tolerance")
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--scales", default=",".join(f"{s:g}" for s in SCALES))
    parser.add_argument("--out", type=Path, default=Path("build/tolerance"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    try:
        scales = [float(s) for s in args.scales.split(",")]
    except ValueError:
        print(f"error: scales must be numbers: {args.scales}", file=sys.stderr)
        return 2
    if not all(0.5 <= s <= 1.5 for s in scales):
        print(f"error: a scale lies outside 0.5 to 1.5: {args.scales}", file=sys.stderr)
        return 2

    try:
        bench = Bench(Path.cwd(), args.out, args.jobs)
        found = variants(bench.nominal(), scales)
        conditions = [Condition(args.corner, row=row) for row in ("load", "sens")]
        tasks = [(network, condition) for _, _, network in found for condition in conditions]
        values = iter(bench.run_all(tasks))
        rows = [(element, scale, network, next(values), next(values))
                for element, scale, network in found]
        print(table(rows, args.corner))
    except (MatchError, RunError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
