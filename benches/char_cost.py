import argparse
import concurrent.futures
import itertools
import os
import re
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import ternary
from energy_study import run_id

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import check_sizes  # noqa: E402

# The characteriser's plan: 3 input slews by 3 loads per arc, a 20 ps maximum step, at most 6 bisection steps
# for each timing check.
SLEWS_PS = (50, 200, 800)
LOADS_FF = (2, 10, 50)
MAX_STEP_PS = 20
SEARCH_STEPS = 6
STOP_NS = 40
WORKERS = 2


class CostError(Exception):
    pass


# ARC COUNTS

def combinational_arcs(name):
    """Every (input, from, to, side state, output, output from, output to) where one input's level transition
    moves an output, and the arcs left once side states that give the same output transition are merged."""
    definition = ternary.cell(name)
    table = ternary.truth_table(name)
    every = []
    for position, pin in enumerate(definition.inputs):
        for start, end in itertools.permutations(ternary.TRITS, 2):
            for side in itertools.product(ternary.TRITS, repeat=len(definition.inputs) - 1):
                before = side[:position] + (start,) + side[position:]
                after = side[:position] + (end,) + side[position:]
                for output in definition.outputs:
                    if table[before][output] != table[after][output]:
                        every.append((pin, start, end, side, output, table[before][output], table[after][output]))
    merged = {(pin, start, end, output, was, becomes) for pin, start, end, side, output, was, becomes in every}
    return every, merged


def flip_flop_arcs():
    """TDFFRS's delay arcs to Q and its timing-check searches. A capture of D is searched for setup and hold from
    both other stored levels, and SET_B and RESET_B each for recovery and removal."""
    arcs = set()
    for stored, d in itertools.product(ternary.TRITS, repeat=2):
        captured = ternary.tdffrs(stored, d, True, 1, 1)
        if captured != stored:
            arcs.add(("CLK", stored, captured))
    for stored in ternary.TRITS:
        for pin, set_b, reset_b in (("SET_B", 0, 1), ("RESET_B", 1, 0)):
            forced = ternary.tdffrs(stored, stored, False, set_b, reset_b)
            if forced != stored:
                arcs.add((pin, stored, forced))
    captures = [(d, stored) for d, stored in itertools.product(ternary.TRITS, repeat=2) if d != stored]
    searches = 2 * len(captures) + 2 * 2
    return arcs, searches


def transients(name):
    """Transients a corner: 9 grid points for each merged arc, and 6 bisection steps for each search."""
    grid = len(SLEWS_PS) * len(LOADS_FF)
    if name == "tdffrs":
        arcs, searches = flip_flop_arcs()
        return grid * len(arcs) + SEARCH_STEPS * searches
    return grid * len(combinational_arcs(name)[1])


# DECKS

@dataclass
class Stimulus:
    levels: dict
    stepped: str
    start_pct: float
    end_pct: float
    outputs: tuple


# One slow arc of each cell stands for all of its arcs, its edge a quarter of the way into the transient.
# SET_B holds TDFFRS at 2 for the operating point and lets go before the clock edge, which then captures 1.
STIMULI = {
    "sti": Stimulus({}, "A", 0, 100, ("Y",)),
    "tmin": Stimulus({"B": 100}, "A", 0, 100, ("Y",)),
    "tha": Stimulus({"B": 50}, "A", 0, 100, ("S", "C")),
    "tdffrs": Stimulus({"D": 50, "SET_B": "pwl(0 0 1n 0 1.2n {vdd})", "RESET_B": 100}, "CLK", 0, 100, ("Q",)),
}


def ports(netlist, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.+)$", netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise CostError(f"{netlist} has no subcircuit {name}")
    return match.group(1).split()


def deck(name, corner, models, extracted, stop_ns=STOP_NS):
    corner_name, section, vdd, temp = corner
    stimulus = STIMULI[name]
    lines = [f"cost of one {name} arc at {corner_name}", f".lib \"{models}\" {section}", f".temp {temp}",
             f".param vdd={vdd} slew={SLEWS_PS[0]}p cl={LOADS_FF[0]}f",
             f".include \"{extracted / (name + '.spice')}\""]
    if name != "sti":
        lines.append(f".include \"{extracted / 'sti.spice'}\"")
    lines += ["VDD vdd 0 {vdd}", "VSS vss 0 0", "VMID vmid 0 {vdd/2}"]

    supplies = {"VDD": "vdd", "VSS": "vss", "VMID": "vmid", "VPB": "vdd", "VNB": "vss"}
    nodes = []
    for port in ports(extracted / f"{name}.spice", name):
        if port in supplies:
            nodes.append(supplies[port])
            continue
        node = port.lower()
        nodes.append(node)
        if port == stimulus.stepped:
            edge = f"{stop_ns / 4:g}n"
            start = f"{stimulus.start_pct / 100:g}*vdd"
            end = f"{stimulus.end_pct / 100:g}*vdd"
            lines.append(f"V{node} {node} 0 pwl(0 {{{start}}} {edge} {{{start}}} '{edge}+slew' {{{end}}})")
        elif isinstance(stimulus.levels.get(port), str):
            lines.append(f"V{node} {node} 0 {stimulus.levels[port]}")
        elif port in stimulus.levels:
            lines.append(f"V{node} {node} 0 {{{stimulus.levels[port] / 100:g}*vdd}}")
        elif port not in stimulus.outputs:
            raise CostError(f"{name} has a port {port} that the stimulus does not drive")
    lines.append(f"xdut {' '.join(nodes)} {name}")
    for output in stimulus.outputs:
        node = output.lower()
        lines.append(f"C{node} {node} 0 {{cl}}")
        for load in (1, 2):
            lines.append(f"xload_{node}{load} {node} {node}_load{load} vdd vss vmid vdd vss sti")

    lines += [".control", "rusage everything"]
    lines.append(f"foreach slew {' '.join(f'{s}p' for s in SLEWS_PS)}")
    lines.append(f"  foreach cl {' '.join(f'{c}f' for c in LOADS_FF)}")
    lines += ["    alterparam slew = $slew", "    alterparam cl = $cl", "    reset",
              f"    tran {MAX_STEP_PS}p {stop_ns}n", "    rusage time tranpoints", "  end", "end",
              "rusage everything", ".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

@dataclass
class Cost:
    load_s: float
    transient_s: list
    timepoints: list
    elapsed_s: float

    def mean_transient_s(self):
        return sum(self.transient_s) / len(self.transient_s)


def read_log(text, count, stop_ns=STOP_NS):
    """Netlist loading time, each transient's analysis time and time points, and the elapsed time of a run of
    count transients. A run whose parts do not add up to between half and all of its elapsed time is refused."""
    def figures(label, kind=float):
        found = re.findall(rf"^{label}\s*=\s*(.*)$", text, re.MULTILINE)
        try:
            return [kind(value.strip()) for value in found]
        except ValueError:
            raise CostError(f"unreadable value of {label!r}")

    loads = figures("Netlist loading time")
    times = figures(r"Total analysis time \(seconds\)")
    points = figures("Transient timepoints", int)
    elapsed = figures(r"Total elapsed time \(seconds\)")
    if re.search(r"^\s*(Error|error)", text, re.MULTILINE):
        raise CostError("ngspice reported an error")
    if len(loads) < 1 or len(elapsed) != 2:
        raise CostError("the run's resource report is missing")
    # The opening report comes before any analysis, and the closing one repeats the last transient's.
    transient = times[1:-1]
    steps = points[1:-1]
    if len(transient) != count or len(steps) != count:
        raise CostError(f"expected {count} transients, read {len(transient)} times and {len(steps)} point counts")
    if any(point < stop_ns * 1000 / MAX_STEP_PS for point in steps):
        raise CostError("a transient took fewer time points than its maximum step allows")
    cost = Cost(loads[0], transient, steps, elapsed[1])
    parts = cost.load_s + sum(cost.transient_s)
    if not cost.elapsed_s / 2 <= parts <= cost.elapsed_s:
        raise CostError(f"loading and transients take {parts:.2f} s of an elapsed {cost.elapsed_s:.2f} s")
    return cost


def run(name, corner, models, extracted, folder, ngspice, stop_ns):
    try:
        log = check_sizes.run_batch(folder, deck(name, corner, models, extracted, stop_ns), ngspice, f"in {folder}")
    except check_sizes.CheckError as error:
        raise CostError(str(error)) from None
    return read_log(log.read_text(), len(SLEWS_PS) * len(LOADS_FF), stop_ns)


# ESTIMATE

def stage_seconds(jobs, workers=WORKERS):
    """Wall time of jobs in seconds, the longest first, each to the worker that frees first."""
    finish = [0.0] * workers
    for seconds in sorted(jobs, reverse=True):
        finish[finish.index(min(finish))] += seconds
    return max(finish)


def main(argv=None):
    parser = argparse.ArgumentParser(description="time one characterisation arc of each cell on its extracted "
                                                 "netlist at each corner")
    parser.add_argument("--out", required=True)
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"))
    parser.add_argument("--jobs", type=int, default=WORKERS)
    parser.add_argument("--stop", type=int, default=STOP_NS, help="length of each transient in ns")
    parser.add_argument("cells", nargs="*", default=list(STIMULI))
    args = parser.parse_args(argv)

    try:
        models = check_sizes.model_file(os.environ)
    except check_sizes.CheckError as error:
        raise CostError(str(error)) from None
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise CostError("ngspice is not on PATH")
    extracted = Path(args.extracted).resolve()
    for name in args.cells:
        if name not in STIMULI:
            raise CostError(f"no stimulus for cell {name}")
        if not (extracted / f"{name}.spice").is_file():
            raise CostError(f"{extracted / name}.spice is missing; run make first")

    identity = run_id("cost")
    out = Path(args.out) / identity
    work = [(name, corner) for name in args.cells for corner in check_sizes.CORNERS]
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        futures = {(name, corner[0]): pool.submit(run, name, corner, models, extracted,
                                                  out / f"{name}_{corner[0]}", ngspice, args.stop)
                   for name, corner in work}
        costs = {key: future.result() for key, future in futures.items()}

    print(f"run {identity}, transients of {args.stop} ns")
    print("| cell | corner | loading, s | one transient, s | time points | transients | estimate, s |")
    print("|---|---|---|---|---|---|---|")
    jobs = []
    for (name, corner), cost in costs.items():
        count = transients(name)
        estimate = cost.load_s + count * cost.mean_transient_s()
        jobs.append(estimate)
        print(f"| {name} | {corner} | {cost.load_s:.2f} | {cost.mean_transient_s():.3f} | "
              f"{max(cost.timepoints)} | {count} | {estimate:.0f} |")
    print(f"stage on {WORKERS} workers: {stage_seconds(jobs):.0f} s, {sum(jobs):.0f} CPU s")


if __name__ == "__main__":
    try:
        main()
    except CostError as error:
        print(f"char_cost: {error}", file=sys.stderr)
        sys.exit(1)
