#----------------------------------------------------------------------
# tolerance.py  load current with the series capacitor off value
#----------------------------------------------------------------------
"""Run the load point at one corner with C_S scaled.

    python3 -m fanrect.tolerance SCALE [--corner slow] [--out build/tolerance]

The tracked files are copied to a folder of their own, the series
capacitor in benches/match.spice is scaled there, and the harvest bench
runs at 1.30 V and -10 dBm with the switch closed. The product files are
never edited.
"""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

from fanrect.results import RunError, points

MATCH = Path("benches/match.spice")
SERIES = re.compile(r"^(cseries\s+\S+\s+\S+\s+)([0-9.]+)p(\b.*)$", re.MULTILINE)


class ToleranceError(Exception):
    pass


def scaled_match(text, scale):
    found = SERIES.findall(text)
    if len(found) != 1:
        raise ToleranceError(f"{MATCH}: expected one cseries line, found {len(found)}")
    value = float(found[0][1]) * scale
    return SERIES.sub(lambda m: f"{m.group(1)}{value:.5g}p{m.group(3)}", text), value


def copy_tree(root, folder):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, check=True,
                            stdout=subprocess.PIPE).stdout.decode().split("\0")
    if folder.exists():
        shutil.rmtree(folder)
    for name in filter(None, listed):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)


def run(command, folder):
    print("$ " + " ".join(command), flush=True)
    return subprocess.run(command, cwd=folder).returncode


def load_current(folder):
    found = points(folder, "load", "vdd")
    values = [value for run in found.values() for _, value in run]
    if len(values) != 1:
        raise ToleranceError(f"{folder}: expected one load value, found {len(values)}")
    return values[0]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanrect.tolerance")
    parser.add_argument("scale", type=float)
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--out", type=Path, default=Path("build/tolerance"))
    args = parser.parse_args(argv)
    if not 0.5 <= args.scale <= 1.5:
        print(f"error: scale {args.scale} is outside 0.5 to 1.5", file=sys.stderr)
        return 2

    root = Path.cwd()
    folder = (args.out / f"cs_{args.scale:g}").resolve()
    try:
        copy_tree(root, folder)
        text, value = scaled_match((root / MATCH).read_text(), args.scale)
        (folder / MATCH).write_text(text)
        print(f"series capacitor {value:.5g} pF ({args.scale:g} of nominal)", flush=True)

        if run(["make", "gds"], folder) != 0:
            raise ToleranceError("the layout build failed")

        # signoff sim exits non-zero when any row of the bench misses,
        # so the figure is read from its table instead.
        run(["signoff", "sim", "signoff/fanrect.toml", "harvest", "--corner", args.corner,
             "--samples", "0", "-j", "1", "--at", "pin=-10", "--at", "vdd=1.3",
             "--at", "closed=1", "--out", str(folder / "run")], folder)
        current = load_current(folder / "run")
        print(f"iout_ua = {current:g} at {args.corner}, C_S = {value:.5g} pF")
    except (ToleranceError, RunError, OSError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
