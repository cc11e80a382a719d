#----------------------------------------------------------------------
# wells.py  well junctions of the drawn core in simulated netlists
#----------------------------------------------------------------------
# Usage: python3 -m fanrect.wells BUILD_FOLDER [--bench NAME ...]
# BUILD_FOLDER is a signoff output folder (build/signoff/fanrect, or the
# --out folder of signoff sim), whose spec/BENCH/.../run.sp and the
# cells.spice beside it hold the netlist of each simulated run.

import argparse
import re
import sys
from pathlib import Path

DRAWN_CELLS = ("fanrect_rectifier", "fanrect_stage")
JUNCTION = "isolbox"
BENCHES = ("harvest", "stage")
GROUND = {"0", "gnd", "gnd!"}
DEPTH_LIMIT = 50


class NetlistError(Exception):
    pass


#----------------------------------------------------------------------
# reading
#----------------------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined and comments, options and control blocks removed."""
    lines, in_control = [], False
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip() if not raw.lstrip().startswith("*") else ""
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
            continue
        if lowered.startswith(".endc"):
            in_control = False
            continue
        if in_control or not stripped:
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance(tokens):
    """Name, nodes and cell of an X line, leaving parameters out."""
    words = []
    for token in tokens:
        if "=" in token:
            break
        words.append(token)
    if len(words) < 2:
        raise NetlistError(f"instance without a cell: {' '.join(tokens)}")
    return words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()


class Netlist:
    def __init__(self):
        self.cells = {}
        self.top = []

    def add(self, path, seen=None):
        seen = set() if seen is None else seen
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        try:
            text = path.read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read {path}: {error}") from None

        current = None
        for line in logical_lines(text):
            tokens = line.split()
            keyword = tokens[0].lower()
            if keyword == ".subckt":
                if current is not None:
                    raise NetlistError(f"{path}: .subckt {tokens[1]} inside .subckt {current[0]}")
                ports = [token.lower() for token in tokens[2:] if "=" not in token]
                current = (tokens[1].lower(), ports, [])
            elif keyword == ".ends":
                if current is None:
                    raise NetlistError(f"{path}: .ends without .subckt")
                self.cells[current[0]] = (current[1], current[2])
                current = None
            elif keyword == ".include":
                # Only files of the run folder are read, since the kit's
                # model files hold no instance of the junction.
                named = Path(tokens[1].strip("'\""))
                included = named if named.is_absolute() else path.parent / named
                inside = included.resolve().is_relative_to(path.parent.resolve())
                if inside and included.exists():
                    self.add(included, seen)
            elif keyword.startswith("x"):
                (current[2] if current is not None else self.top).append(instance(tokens))
        if current is not None:
            raise NetlistError(f"{path}: .subckt {current[0]} has no .ends")


#----------------------------------------------------------------------
# flattening
#----------------------------------------------------------------------

def flatten(netlist):
    """Drawn-cell instances with their well and ground nets, and every junction with its nets."""
    drawn, junctions = [], []

    def walk(instances, nets, prefix, depth):
        if depth > DEPTH_LIMIT:
            raise NetlistError(f"subcircuits nested deeper than {DEPTH_LIMIT} at {prefix}")
        for name, nodes, cell in instances:
            path = prefix + name
            mapped = [net(node, nets, prefix) for node in nodes]
            if cell == JUNCTION:
                junctions.append((path, mapped))
                continue
            if cell not in netlist.cells:
                continue
            ports, inner = netlist.cells[cell]
            if len(ports) != len(mapped):
                raise NetlistError(f"{path} gives {len(mapped)} nodes to {cell}, which has {len(ports)} ports")
            binding = dict(zip(ports, mapped))
            if cell in DRAWN_CELLS:
                wells = [binding[port] for port in ports if re.fullmatch(r"nw\d+", port)]
                drawn.append((path, cell, wells, binding.get("vss")))
                # The drawn cell is judged as a whole, so its own
                # schematic stages are not counted again.
                junctions.extend(inside_junctions(netlist, inner, binding, path + ".", depth + 1))
                continue
            walk(inner, binding, path + ".", depth + 1)

    def net(node, nets, prefix):
        if node in GROUND:
            return "0"
        return nets.get(node, prefix + node)

    def inside_junctions(netlist, instances, nets, prefix, depth):
        found = []
        for name, nodes, cell in instances:
            mapped = [net(node, nets, prefix) for node in nodes]
            if cell == JUNCTION:
                found.append((prefix + name, mapped))
            elif cell in netlist.cells and depth < DEPTH_LIMIT:
                ports, inner = netlist.cells[cell]
                found.extend(inside_junctions(netlist, inner, dict(zip(ports, mapped)), prefix + name + ".", depth + 1))
        return found

    walk(netlist.top, {}, "", 0)
    return drawn, junctions


#----------------------------------------------------------------------
# judging
#----------------------------------------------------------------------

def judge(netlist):
    """Faults of one run's netlist, and the number of wells checked."""
    drawn, junctions = flatten(netlist)
    faults, wells = [], {}
    for path, cell, nets, ground in drawn:
        for well in nets:
            wells[well] = (path, cell, ground)

    counted = {well: [] for well in wells}
    for path, nodes in junctions:
        if len(nodes) != 3:
            faults.append(f"junction {path} has {len(nodes)} nodes, not 3")
            continue
        inner, well, substrate = nodes
        if well in wells and inner == well and substrate == wells[well][2]:
            counted[well].append(path)
        else:
            faults.append(f"junction {path} on ({', '.join(nodes)}) is not one of a drawn well to its cell's vss")

    for well, paths in counted.items():
        owner, cell = wells[well][:2]
        if not paths:
            faults.append(f"well {well} of {owner} ({cell}) has no junction")
        elif len(paths) > 1:
            faults.append(f"well {well} of {owner} ({cell}) has {len(paths)} junctions: {', '.join(paths)}")
    return faults, len(wells)


def runs(folder, benches, names=("run.sp",)):
    found = {}
    for bench in benches:
        for name in names:
            decks = sorted((Path(folder) / "spec" / bench).glob(f"**/{name}"))
            if not decks:
                raise NetlistError(f"no simulated netlist of bench {bench} ({name}) under "
                                   f"{Path(folder) / 'spec' / bench}")
            found.setdefault(bench, []).extend(decks)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="count the drawn core's well junctions in simulated netlists")
    parser.add_argument("folder")
    parser.add_argument("--bench", action="append", help="bench to check (default: harvest and stage)")
    parser.add_argument("--deck", action="append",
                        help="deck file name in each run folder (default: run.sp)")
    options = parser.parse_args(argv)

    failed = 0
    try:
        for bench, decks in runs(options.folder, options.bench or BENCHES,
                                 options.deck or ("run.sp",)).items():
            for deck in decks:
                netlist = Netlist()
                netlist.add(deck)
                faults, wells = judge(netlist)
                name = deck.relative_to(Path(options.folder) / "spec")
                if deck.name == "run.sp":
                    name = name.parent
                if wells == 0:
                    faults.append("no drawn cell with wells in this netlist")
                for fault in faults:
                    print(f"wells: {name}: {fault}")
                if not faults:
                    print(f"wells: {name}: {wells} wells, each with one junction")
                failed += bool(faults)
    except NetlistError as error:
        print(f"wells: {error}", file=sys.stderr)
        return 2
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
