import argparse
import math
import os
import re
import shutil
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent

sys.path.insert(0, str(ROOT / "tools"))

import check_sizes  # noqa: E402

DECK = BENCHES / "latch_compare.sp"
NETLISTS = (ROOT / "cells" / "sti.cdl", BENCHES / "latch_compare.cdl")

# Name in the deck, subcircuit, words for the tables
LATCHES = (
    ("buffer", "buffer_latch", "one restoring buffer and a feedback gate (TDFFRS)"),
    ("pair", "sti_pair_latch", "two cross-coupled STIs (Appendix A.3)"),
)
LEVELS = (0, 1, 2)

# A held Q must lie in the output band of its level, in % of VDD
Q_BAND_PCT = 5.0


class CompareError(Exception):
    pass


# DEVICE COUNT

def subcircuits(paths):
    """{name: [the words of each instance line]} of every subcircuit in the netlists."""
    found = {}
    for path in paths:
        try:
            lines = check_sizes.logical_lines(Path(path))
        except check_sizes.CheckError as error:
            raise CompareError(str(error)) from None
        current = None
        for number, line in lines:
            words = line.split()
            head = words[0].lower()
            where = f"{path}:{number}"
            if head == ".subckt":
                if current is not None:
                    raise CompareError(f"{where}: .subckt inside {current}")
                if len(words) < 2:
                    raise CompareError(f"{where}: .subckt without a name")
                current = words[1]
                if current in found:
                    raise CompareError(f"{where}: {current} is defined twice")
                found[current] = []
            elif head == ".ends":
                if current is None:
                    raise CompareError(f"{where}: .ends outside a subcircuit")
                current = None
            elif current is None:
                raise CompareError(f"{where}: '{line}' outside a subcircuit")
            elif head.startswith("x"):
                found[current].append(words)
            else:
                raise CompareError(f"{where}: '{words[0]}' is not an instance")
        if current is not None:
            raise CompareError(f"{path}: {current} has no .ends")
    return found


def device_count(name, found, within=()):
    """Transistors of a subcircuit and of every subcircuit under it. A device line counts once, whatever its
    fingers."""
    if name not in found:
        raise CompareError(f"no subcircuit {name}")
    if name in within:
        raise CompareError(f"{name} instantiates itself")
    count = 0
    for words in found[name]:
        plain = [word for word in words if "=" not in word]
        if len(plain) < 2:
            raise CompareError(f"{name}: '{' '.join(words)}' names no model or subcircuit")
        if plain[-1].startswith("sky130_fd_pr__"):
            count += 1
        else:
            count += device_count(plain[-1], found, (*within, name))
    return count


# RUNS

def model_file(environ):
    try:
        return check_sizes.model_file(environ)
    except check_sizes.CheckError as error:
        raise CompareError(str(error)) from None


def deck_text(corner, models):
    """The deck at one corner, with the kit's models and both latches' netlists ahead of its body."""
    name, section, vdd, temp = corner
    try:
        title, body = DECK.read_text().split("\n", 1)
        netlists = [path.read_text() for path in NETLISTS]
    except (OSError, ValueError) as error:
        raise CompareError(f"cannot read the deck or a netlist: {error}") from None
    header = [f"{title} at {name}", f".lib \"{models}\" {section}", f".temp {temp}", f".param vdd={vdd}", ""]
    return "\n".join(header + netlists) + "\n" + body


def run_corner(corner, folder, models, ngspice):
    """{figure: value} of one ngspice run at one corner, in a folder of its own."""
    try:
        log = check_sizes.run_batch(folder, deck_text(corner, models), ngspice, f"at {corner[0]}")
    except check_sizes.CheckError as error:
        raise CompareError(str(error)) from None
    return read_figures(log.read_text())


# FIGURES

def figure_names():
    names = []
    for short, _, _ in LATCHES:
        for level in LEVELS:
            names += [f"q_{short}_q{level}_pct", f"vdd_current_{short}_q{level}_ua",
                      f"vmid_current_{short}_q{level}_ua"]
    return names


def read_figures(text):
    """Every figure of the deck, each printed once as a finite number."""
    figures = {}
    for name in figure_names():
        printed = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not printed:
            raise CompareError(f"the run printed no {name}")
        if len(printed) > 1:
            raise CompareError(f"the run printed {name} {len(printed)} times")
        try:
            value = float(printed[0])
        except ValueError:
            raise CompareError(f"{name} = {printed[0]} is not a number") from None
        if not math.isfinite(value):
            raise CompareError(f"{name} = {printed[0]} is not a finite number")
        figures[name] = value
    return figures


def check(figures):
    """Refuses a Q outside the output band of the level it was set to, and a current from VDD that is not
    above 0."""
    for short, _, _ in LATCHES:
        for level in LEVELS:
            q = figures[f"q_{short}_q{level}_pct"]
            if abs(q - 50 * level) > Q_BAND_PCT:
                raise CompareError(f"the {short} latch set to level {level} holds Q at {q:.3f}% of VDD")
            current = figures[f"vdd_current_{short}_q{level}_ua"]
            if current <= 0:
                raise CompareError(f"the {short} latch at level {level} draws {current:g} uA from VDD")


# TABLES

def tables(counts, results):
    corners = list(results)
    lines = ["| latch | devices |", "|---|---|"]
    lines += [f"| {words} | {counts[cell]} |" for _, cell, words in LATCHES]
    lines += ["", "| Q | latch | " + " | ".join(f"from VDD, {c} (uA)" for c in corners) + " | "
              + " | ".join(f"out of VMID, {c} (uA)" for c in corners) + " |"]
    lines += ["|---|---|" + "---|" * (2 * len(corners))]
    for level in LEVELS:
        for short, cell, _ in LATCHES:
            values = [results[c][f"vdd_current_{short}_q{level}_ua"] for c in corners]
            values += [results[c][f"vmid_current_{short}_q{level}_ua"] for c in corners]
            lines.append(f"| {level} | {cell} | " + " | ".join(f"{value:.4g}" for value in values) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Device count and static current of TDFFRS's latch against "
                                                 "the latch of two cross-coupled STIs, at every corner.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "latch_compare",
                        help="folder for each corner's deck and log")
    args = parser.parse_args(argv)

    try:
        found = subcircuits(NETLISTS)
        counts = {cell: device_count(cell, found) for _, cell, _ in LATCHES}
        models = model_file(os.environ)
        ngspice = shutil.which("ngspice")
        if not ngspice:
            raise CompareError("ngspice is not on PATH")
        results = {}
        for corner in check_sizes.CORNERS:
            results[corner[0]] = run_corner(corner, args.out / corner[0], models, ngspice)
            check(results[corner[0]])
    except CompareError as error:
        print(f"latch_compare: {error}", file=sys.stderr)
        return 1

    print(tables(counts, results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
