#----------------------------------------------------------------------
# match.py  L-match choice for the worst corner and band edge
#----------------------------------------------------------------------
# Usage: python3 -m fanrect.match [--out build/match] [-j 2] [--cs PF] [--lp NH] [--apply]

import argparse
import math
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fanrect.results import RunError, points

MATCH = Path("benches/match.spice")
Q = 30
Q_FREQ = 915e6

CORNERS = ("slow", "typ", "fast")
FREQS = (902e6, 915e6, 928e6)
LOAD = {"pin": -10, "vdd": 1.3, "closed": 1}
SENS = {"pin": -12, "vdd": 1.6, "closed": 0}

# Coarse to fine, in pF and nH
STEPS = ((0.02, 2.0), (0.01, 1.0))
MOVES = 3


class MatchError(Exception):
    pass


#----------------------------------------------------------------------
# network values in benches/match.spice
#----------------------------------------------------------------------

LINES = {
    "cseries": re.compile(r"^(cseries\s+\S+\s+\S+\s+)([0-9.]+)p\b(.*)$", re.MULTILINE),
    "lshunt":  re.compile(r"^(lshunt\s+\S+\s+\S+\s+)([0-9.]+)n\b(.*)$", re.MULTILINE),
    "rloss":   re.compile(r"^(rloss\s+\S+\s+\S+\s+)([0-9.]+)\b(.*)$", re.MULTILINE),
}


@dataclass(frozen=True, order=True)
class Network:
    cs_pf: float
    lp_nh: float

    @property
    def loss_ohm(self):
        return 2 * math.pi * Q_FREQ * self.lp_nh * 1e-9 / Q

    @property
    def label(self):
        return f"cs{self.cs_pf:.4f}_lp{self.lp_nh:.2f}"

    def scaled(self, cs=1.0, lp=1.0):
        return Network(round(self.cs_pf * cs, 6), round(self.lp_nh * lp, 6))

    def moved(self, cs_step, lp_step):
        return Network(round(self.cs_pf + cs_step, 6), round(self.lp_nh + lp_step, 6))


def single(text, name):
    found = LINES[name].findall(text)
    if len(found) != 1:
        raise MatchError(f"{MATCH}: expected one {name} line, found {len(found)}")
    return float(found[0][1])


def read_network(text):
    return Network(single(text, "cseries"), single(text, "lshunt"))


def write_network(text, network):
    values = {"cseries": f"{network.cs_pf:.6g}p", "lshunt": f"{network.lp_nh:.6g}n",
              "rloss": f"{network.loss_ohm:.4g}"}
    for name, value in values.items():
        single(text, name)
        text = LINES[name].sub(lambda m, v=value: f"{m.group(1)}{v}{m.group(3)}", text)
    return text


#----------------------------------------------------------------------
# harvest runs in copies of the tree
#----------------------------------------------------------------------

def copy_tree(root, folder):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=root, check=True,
                            stdout=subprocess.PIPE).stdout.decode().split("\0")
    if folder.exists():
        shutil.rmtree(folder)
    for name in filter(None, listed):
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(root / name, target)


@dataclass(frozen=True)
class Condition:
    corner: str
    freq: float = Q_FREQ
    row: str = "load"

    @property
    def label(self):
        return f"{self.corner}_{self.freq / 1e6:.0f}_{self.row}"

    @property
    def settings(self):
        return LOAD if self.row == "load" else SENS


class Bench:
    """Harvest runs of one network each, in a copy of the tracked files."""

    def __init__(self, root, folder, jobs):
        self.root = Path(root).resolve()
        self.folder = Path(folder).resolve()
        self.jobs = jobs
        self.trees = {}
        self.base = self.folder / "base"
        copy_tree(self.root, self.base)
        self.text = (self.base / MATCH).read_text()
        built = subprocess.run(["make", "-s", "gds"], cwd=self.base, stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
        if built.returncode != 0:
            raise MatchError(f"the layout build failed:\n{built.stdout}")

    def nominal(self):
        return read_network(self.text)

    def tree(self, network):
        if network not in self.trees:
            folder = self.folder / network.label
            if folder.exists():
                shutil.rmtree(folder)
            shutil.copytree(self.base, folder / "tree", symlinks=True)
            (folder / "tree" / MATCH).write_text(write_network(self.text, network))
            self.trees[network] = folder
        return self.trees[network]

    def run(self, network, condition):
        folder = self.tree(network)
        out = folder / condition.label
        command = ["signoff", "sim", "signoff/fanrect.toml", "harvest",
                   "--corner", condition.corner, "--samples", "0", "-j", "1",
                   "--at", f"freq={condition.freq:.6g}", "--out", str(out)]
        for name, value in condition.settings.items():
            command += ["--at", f"{name}={value}"]

        # signoff sim exits non-zero when any row of the bench misses, so
        # the status is not taken and the figure must be in its table.
        finished = subprocess.run(command, cwd=folder / "tree", stdout=subprocess.PIPE,
                                  stderr=subprocess.STDOUT, text=True)
        (out / "sim.log").parent.mkdir(parents=True, exist_ok=True)
        (out / "sim.log").write_text(finished.stdout)
        found = points(out, condition.row, "pin")
        values = [value for run in found.values() for _, value in run]
        if len(values) != 1:
            raise MatchError(f"{out}: expected one {condition.row} value, found {len(values)}")
        return values[0]

    def run_all(self, tasks):
        """Run (network, condition) pairs, jobs at a time, in the given order."""
        for network, _ in tasks:
            self.tree(network)
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = [pool.submit(self.run, network, condition) for network, condition in tasks]
            results = []
            for (network, condition), future in zip(tasks, futures):
                value = future.result()
                print(f"  {network.cs_pf:6.3f} pF  {network.lp_nh:5.1f} nH  "
                      f"{condition.label:16s} {value:8.3f} uA", flush=True)
                results.append(value)
        return results


#----------------------------------------------------------------------
# worst-case search
#----------------------------------------------------------------------

class Search:
    """Chooses the network whose lowest load current over the conditions is highest.

    A candidate is first run at the best network's two lowest conditions.
    If either already lies under the best network's worst figure, the
    candidate cannot win and is dropped, so only candidates that may win
    are run at every condition.
    """

    def __init__(self, bench, conditions):
        self.bench = bench
        self.conditions = list(conditions)
        self.table = {}
        self.best = None

    def figures(self, network):
        return self.table.setdefault(network, {})

    def worst(self, network):
        found = self.figures(network)
        return min(found.values()) if found else math.inf

    def complete(self, network):
        return len(self.figures(network)) == len(self.conditions)

    def order(self):
        """Conditions from the best network's lowest figure up."""
        if self.best is None:
            return list(self.conditions)
        found = self.figures(self.best)
        return sorted(self.conditions, key=lambda condition: found[condition])

    def measure(self, tasks):
        tasks = [(n, c) for n, c in tasks if c not in self.figures(n)]
        for (network, condition), value in zip(tasks, self.bench.run_all(tasks)):
            self.figures(network)[condition] = value

    def finish(self, network):
        """Run the remaining conditions two at a time while the candidate can still win."""
        pending = [c for c in self.order() if c not in self.figures(network)]
        while pending:
            if self.best is not None and self.worst(network) <= self.worst(self.best):
                return
            batch, pending = pending[:self.bench.jobs], pending[self.bench.jobs:]
            self.measure([(network, condition) for condition in batch])
        if self.best is None or self.worst(network) > self.worst(self.best):
            self.best = network

    def level(self, cs_step, lp_step):
        for _ in range(MOVES + 1):
            centre = self.best
            candidates = [centre.moved(i * cs_step, j * lp_step)
                          for i in (-1, 0, 1) for j in (-1, 0, 1) if (i, j) != (0, 0)]
            fresh = [n for n in candidates if n not in self.table]
            screen = self.order()[:2]
            print(f"step {cs_step:g} pF, {lp_step:g} nH around {centre.cs_pf:.3f} pF, "
                  f"{centre.lp_nh:.1f} nH: {len(fresh)} new", flush=True)
            self.measure([(n, c) for n in fresh for c in screen])
            for network in sorted(fresh, key=self.worst, reverse=True):
                self.finish(network)
            if self.best == centre:
                return

    def choose(self, start, steps=STEPS):
        print(f"start {start.cs_pf:.3f} pF, {start.lp_nh:.1f} nH", flush=True)
        self.finish(start)
        for cs_step, lp_step in steps:
            self.level(cs_step, lp_step)
        return self.best


#----------------------------------------------------------------------
# report
#----------------------------------------------------------------------

def where(condition):
    return f"{condition.corner} {condition.freq / 1e6:.0f} MHz"


def report(search, start, seconds):
    header = f"{'C_S pF':>7} {'L_P nH':>7}" + "".join(
        f" {c.corner[:4] + ' ' + format(c.freq / 1e6, '.0f'):>9}" for c in search.conditions)
    lines = ["", "grid, load current in uA (- not run, the candidate could not win)", header]
    for network in sorted(search.table):
        found = search.figures(network)
        cells = "".join(f" {found[c]:9.3f}" if c in found else f" {'-':>9}"
                        for c in search.conditions)
        mark = "  chosen" if network == search.best else ""
        lines.append(f"{network.cs_pf:7.3f} {network.lp_nh:7.1f}{cells}{mark}")

    best = search.best
    lowest = min(search.conditions, key=search.figures(best).get)
    start_lowest = min(search.conditions, key=search.figures(start).get)
    lines += ["",
              f"runs                 {sum(len(f) for f in search.table.values())}",
              f"networks             {len(search.table)}",
              f"time                 {seconds / 60:.1f} min",
              f"start                C_S = {start.cs_pf:.3f} pF, L_P = {start.lp_nh:.1f} nH, "
              f"worst {search.worst(start):.3f} uA at {where(start_lowest)}",
              f"chosen               C_S = {best.cs_pf:.3f} pF, L_P = {best.lp_nh:.1f} nH, "
              f"R_loss = {best.loss_ohm:.3f} ohm, worst {search.worst(best):.3f} uA at {where(lowest)}"]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fanrect.match")
    parser.add_argument("--out", type=Path, default=Path("build/match"))
    parser.add_argument("-j", "--jobs", type=int, default=2)
    parser.add_argument("--cs", type=float, help="start C_S in pF (default: the file's)")
    parser.add_argument("--lp", type=float, help="start L_P in nH (default: the file's)")
    parser.add_argument("--apply", action="store_true",
                        help=f"write the chosen values into {MATCH}")
    args = parser.parse_args(argv)

    began = time.monotonic()
    try:
        bench = Bench(Path.cwd(), args.out, args.jobs)
        nominal = bench.nominal()
        start = Network(args.cs or nominal.cs_pf, args.lp or nominal.lp_nh)
        conditions = [Condition(corner, freq) for corner in CORNERS for freq in FREQS]
        search = Search(bench, conditions)
        best = search.choose(start)
        print(report(search, start, time.monotonic() - began))
        if args.apply:
            MATCH.write_text(write_network(MATCH.read_text(), best))
            print(f"wrote {MATCH}")
    except (MatchError, RunError, OSError, subprocess.CalledProcessError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
