import argparse
import itertools
import math
import os
import sys
from dataclasses import dataclass, field
from pathlib import Path

import make_truth_deck
import ternary
import truth_post
import waveform

ROOT = Path(__file__).resolve().parent.parent

# OPERATION

CYCLE_S = 10e-9
TRANSITIONS_PER_CYCLE = 0.25

# TIMING OF THE DECKS

FIRST_S = 10e-9
WINDOW_S = 20e-9
RAMP_S = 200e-12
STEP_S = 10e-12
MAX_STEP_S = 20e-12
DC_STEP_PCT = 0.1
INPUT_POINTS_PCT = (0.0, 15.0, 35.0, 50.0, 65.0, 85.0, 100.0)
LOAD_CELL = "sti"
PINS = ("A", "B")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    """A cell as the energy decks drive it: its inputs, outputs, function and the decodes probed at DC."""
    inputs: tuple
    outputs: tuple
    function: dict
    probes: tuple


BENCHES = {
    "sti": Bench(("A",), ("Y",), {"Y": ternary.sti}, ("nti", "pti")),
    "tmin": Bench(("A", "B"), ("Y",), {"Y": ternary.tmin}, ("nti_A", "pti_A", "nti_B", "pti_B")),
}


def bench(name):
    if name not in BENCHES:
        raise BenchError(f"no energy bench for cell {name!r}")
    return BENCHES[name]


# INPUT WALK

def levels_walk(inputs):
    """States of the inputs, one per step from all at 0, such that every change of one input from every state to
    each other level happens exactly once."""
    states = list(itertools.product(ternary.TRITS, repeat=inputs))
    moves = {state: [state[:position] + (level,) + state[position + 1:]
                     for position in range(inputs) for level in ternary.TRITS if level != state[position]]
             for state in states}
    try:
        return make_truth_deck.every_move_once(moves, states[0])
    except RuntimeError as error:
        raise BenchError(str(error)) from None


def in_percent(walk):
    """A walk of trit states as input levels in % of VDD."""
    return [tuple(ternary.NOMINAL_PCT[trit] for trit in state) for state in walk]


def trits_of(levels):
    """The trits that input levels in % of VDD read as, and whether every level is nominal."""
    trits = tuple(ternary.read_input(level) for level in levels)
    return trits, all(level == ternary.NOMINAL_PCT[trit] for level, trit in zip(levels, trits))


def step_start(step):
    """Start of the input ramp of step 1, 2, ... of the walk."""
    return FIRST_S + (step - 1) * WINDOW_S


def stop_time(walk):
    # A nanosecond past the last window, so that ngspice's last time point cannot fall short of it
    return step_start(len(walk)) + 1e-9


def pwl(levels):
    """A source that holds each level in % of VDD for one step and ramps to the next."""
    points = [f"0 {levels[0]:g}"]
    for step in range(1, len(levels)):
        start = step_start(step)
        points.append(f"{start:.6g} {levels[step - 1]:g}")
        points.append(f"{start + RAMP_S:.6g} {levels[step]:g}")
    return "pwl(" + " ".join(points) + ")"


# DECKS

@dataclass
class Unit:
    """One cell under test with a fanout of two on each output, the load on supplies of its own."""
    tag: str
    cell: str
    load: str = LOAD_CELL

    def name(self, base):
        return f"{base}_{self.tag}" if self.tag else base


def vectors(units, spec, with_probes):
    names = [f"v({pin.lower()})" for pin in spec.inputs]
    for unit in units:
        names += [f"v({unit.name(pin.lower())})" for pin in spec.outputs]
        if with_probes:
            names += [f"v({unit.name('xdut')}.{probe.lower()})" for probe in spec.probes]
        names += [f"i({unit.name('vvdd')})", f"i({unit.name('vvmid')})"]
    return names


def netlist(title, units, spec, walk):
    """Inputs and cells of a deck. The sources run in % of VDD and a behavioural source scales each input, so
    one deck serves every corner."""
    lines = [title, ".option method=gear", "", "* INPUTS", "vsweep sweep 0 dc 0", "vtie tie 0 dc 1"]
    for position, pin in enumerate(spec.inputs):
        net = pin.lower()
        lines.append(f"vwave_{net} wave_{net} 0 dc 0 {pwl([state[position] for state in walk])}")
        lines.append(f"b{net} {net} 0 v={{vdd/100}}*(v(tie)*v(sweep)+(1-v(tie))*v(wave_{net}))")

    for unit in units:
        ports = " ".join(pin.lower() for pin in spec.inputs)
        outs = " ".join(unit.name(pin.lower()) for pin in spec.outputs)
        supply, middle = unit.name("vdd"), unit.name("vmid")
        load_supply, load_middle = unit.name("load_vdd"), unit.name("load_vmid")
        lines += ["", f"* CELL{' ' + unit.tag.upper() if unit.tag else ''}",
                  f"{unit.name('vvdd')} {supply} 0 {{vdd}}",
                  f"{unit.name('vvmid')} {middle} 0 {{vdd/2}}",
                  f"{unit.name('xdut')} {ports} {outs} {supply} 0 {middle} {supply} 0 {unit.cell}",
                  f"{unit.name('vload_vdd')} {load_supply} 0 {{vdd}}",
                  f"{unit.name('vload_vmid')} {load_middle} 0 {{vdd/2}}"]
        for pin in spec.outputs:
            for copy in ("first", "second"):
                node = unit.name(pin.lower())
                lines.append(f"{unit.name(f'xload_{copy}_{pin.lower()}')} {node} {unit.name(f'load_{copy}_{pin.lower()}')} "
                             f"{load_supply} 0 {load_middle} {load_supply} 0 {unit.load}")
    return lines


def analyses(units, spec, walk, dc=True, transient=True):
    """Control lines that sweep the tied inputs up and down and read every input state at DC, then walk the
    states, each writing its vectors to a file of its own."""
    lines = []
    if dc:
        lines += [f"dc vsweep 0 100 {DC_STEP_PCT:g}", f"wrdata dc_up.txt {' '.join(vectors(units, spec, True))}",
                  f"dc vsweep 100 0 {-DC_STEP_PCT:g}", f"wrdata dc_down.txt {' '.join(vectors(units, spec, True))}"]
    lines.append("alter vtie dc = 0")
    if dc and len(spec.inputs) > 1:
        sweep = " ".join(f"vwave_{pin.lower()} 0 100 50" for pin in reversed(spec.inputs))
        lines += [f"dc {sweep}", f"wrdata dc_states.txt {' '.join(vectors(units, spec, False))}"]
    if transient:
        lines += [f"tran {STEP_S:g} {stop_time(walk):g} 0 {MAX_STEP_S:g}",
                  f"wrdata tran.txt {' '.join(vectors(units, spec, False))}"]
    return lines


CONTROL_SETTINGS = ["set wr_singlescale", "set wr_vecnames", "option numdgt=12"]


def deck(title, units, spec, walk, dc=True, transient=True):
    lines = netlist(title, units, spec, walk)
    lines += ["", ".control", *CONTROL_SETTINGS, *analyses(units, spec, walk, dc, transient), "quit 0", ".endc",
              ".end", ""]
    return "\n".join(lines)


def cell_deck(name):
    """The deck that signoff runs on a cell's extracted netlist, with the models and cells it supplies."""
    spec = bench(name)
    return deck(f"* {name}_energy: generated by benches/energy_bench.py and not to be edited", [Unit("", name)], spec,
                in_percent(levels_walk(len(spec.inputs))))


# READING NGSPICE OUTPUT

# A study reads one transient file once for each of its sizings, so each file is parsed once
_TABLES = {}


def parse_table(path):
    """(header, rows) of a wrdata file, every value checked; parsed once for each state of the file."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"ngspice wrote no {path.name}")
    stamp = path.stat()
    key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
    if key in _TABLES:
        return _TABLES[key]
    rows = path.read_text(errors="replace").splitlines()
    if not rows:
        raise BenchError(f"{path.name} is empty")
    header = [h.lower() for h in rows[0].split()]
    values = []
    for number, row in enumerate(rows[1:], start=2):
        fields = row.split()
        if len(fields) != len(header):
            raise BenchError(f"{path.name}, line {number}: {len(fields)} fields where the header has {len(header)}")
        try:
            numbers = [float(f) for f in fields]
        except ValueError:
            raise BenchError(f"{path.name}, line {number}: cannot read '{row.strip()[:60]}'") from None
        if not all(math.isfinite(v) for v in numbers):
            raise BenchError(f"{path.name}, line {number}: a value is not finite")
        values.append(numbers)
    _TABLES.clear()
    _TABLES[key] = (header, values)
    return header, values


def read_table(path, names):
    """{vector name: [values]} of a wrdata file written with one scale column and vector names."""
    header, values = parse_table(path)
    data = {"scale": [row[0] for row in values]}
    for name in names:
        hits = [k for k, h in enumerate(header) if h == name.lower()]
        if len(hits) != 1:
            raise BenchError(f"{Path(path).name} has no column {name}")
        data[name] = [row[hits[0]] for row in values]
    if len(values) < 2:
        raise BenchError(f"{Path(path).name} holds fewer than two points")
    return data


# ENERGY

def split_signs(a, b, span):
    """Charge of a current that runs linearly from a to b over span, as what flows out and what flows back."""
    if a >= 0 and b >= 0:
        return (a + b) / 2 * span, 0.0
    if a <= 0 and b <= 0:
        return 0.0, -(a + b) / 2 * span
    zero = span * a / (a - b)
    first, second = a * zero / 2, b * (span - zero) / 2
    return max(first, 0.0) + max(second, 0.0), -(min(first, 0.0) + min(second, 0.0))


def supply_energy(times, vdd_out, vmid_out, vdd, start, stop):
    """Energy from VDD and from VMID between start and stop. Current pushed back into VMID never counts; it is
    given apart, and a last figure draws VMID from VDD through a linear regulator."""
    if start < times[0] or stop > times[-1]:
        raise BenchError(f"the transient does not cover {start:.4g} to {stop:.4g} s")
    e_vdd = e_vmid = e_back = 0.0
    for k in range(1, len(times)):
        t0, t1 = max(times[k - 1], start), min(times[k], stop)
        if t1 <= t0:
            continue
        span = times[k] - times[k - 1]

        def at(series, t):
            return series[k - 1] + (series[k] - series[k - 1]) * (t - times[k - 1]) / span

        e_vdd += vdd * (at(vdd_out, t0) + at(vdd_out, t1)) / 2 * (t1 - t0)
        out, back = split_signs(at(vmid_out, t0), at(vmid_out, t1), t1 - t0)
        e_vmid += vdd / 2 * out
        e_back += vdd / 2 * back
    return {"vdd": e_vdd, "vmid": e_vmid, "vmid_back": e_back, "regulated": e_vdd + 2 * e_vmid}


def static_power(vdd_out, vmid_out, vdd):
    """Static power, and the same with VMID drawn from VDD; current pushed back into VMID is never a credit."""
    return vdd * vdd_out + vdd / 2 * max(vmid_out, 0.0), vdd * (vdd_out + max(vmid_out, 0.0))


# FIGURES

def at_percent(percents, values, target):
    k = min(range(len(percents)), key=lambda j: abs(percents[j] - target))
    if abs(percents[k] - target) > DC_STEP_PCT / 2:
        raise BenchError(f"the sweep has no point at {target:g}% of VDD")
    return values[k]


def switching_points(percents, probe_pct):
    """Input levels, in % of VDD, at which a decode crosses VDD/2."""
    return [point for point, _ in waveform.crossings(percents, probe_pct, 50.0)]


@dataclass
class Result:
    vdd: float
    nti_switch_pct: list = field(default_factory=list)
    pti_switch_pct: list = field(default_factory=list)
    # {input % of VDD: (uA out of VDD, uA out of VMID)}, every input at that level
    currents: dict = field(default_factory=dict)
    band_misses: list = field(default_factory=list)
    # {input state: (W, W with VMID drawn from VDD)}
    static_w: dict = field(default_factory=dict)
    steps: list = field(default_factory=list)
    energy_op_j: float = 0.0
    energy_op_regulated_j: float = 0.0
    worst_delay_s: float = 0.0
    worst_settle_s: float = 0.0
    # Input levels in % of VDD before and after the step that settles last
    worst_settle_step: tuple = ()


def check_scale(name, scale, first, last, slack):
    """A file's scale must run one way from first to last, each end within slack. A failed analysis can leave
    ngspice to write the vectors of the analysis before it under the next file's name, whose scale then runs
    otherwise."""
    rising = last > first
    one_way = all((b > a) if rising else (b < a) for a, b in zip(scale, scale[1:]))
    if not one_way or abs(scale[0] - first) > slack or abs(scale[-1] - last) > slack:
        raise BenchError(f"{name} runs from {scale[0]:g} to {scale[-1]:g}, not from {first:g} to {last:g}; "
                         f"its analysis did not run as written")


def supply_of(folder, unit, spec):
    """VDD as the deck ran it, from the input at the top of its sweep."""
    data = read_table(Path(folder) / "dc_up.txt", [f"v({spec.inputs[0].lower()})"])
    vdd = max(data[f"v({spec.inputs[0].lower()})"])
    if vdd <= 0:
        raise BenchError(f"the input sweep tops out at {vdd} V")
    return vdd


def analyse(folder, unit, spec, walk, vdd, transient_folder=None):
    """Every figure of one unit from the wrdata files of its run folder, or of two folders where the DC
    analyses and the transient ran apart."""
    folder = Path(folder)
    transient_folder = Path(transient_folder or folder)
    result = Result(vdd)
    inputs = [f"v({pin.lower()})" for pin in spec.inputs]
    outs = [f"v({unit.name(pin.lower())})" for pin in spec.outputs]
    probes = [f"v({unit.name('xdut')}.{probe.lower()})" for probe in spec.probes]
    i_vdd, i_vmid = f"i({unit.name('vvdd')})", f"i({unit.name('vvmid')})"

    # DC SWEEPS, every input tied to one level
    for sweep, (first, last) in (("dc_up", (0.0, 100.0)), ("dc_down", (100.0, 0.0))):
        data = read_table(folder / f"{sweep}.txt", [*inputs, *outs, *probes, i_vdd, i_vmid])
        check_scale(f"{sweep}.txt", data["scale"], first, last, DC_STEP_PCT / 2)
        percents = [100 * v / vdd for v in data[inputs[0]]]
        for probe, column in zip(spec.probes, probes):
            # Every crossing counts, so a decode that wavers near its threshold is judged at each one
            points = switching_points(percents, [100 * v / vdd for v in data[column]])
            if not points:
                raise BenchError(f"{probe} never crosses VDD/2 in {sweep}")
            (result.nti_switch_pct if probe.startswith("nti") else result.pti_switch_pct).extend(points)
        for target in INPUT_POINTS_PCT:
            level = ternary.read_input(target)
            for pin, column in zip(spec.outputs, outs):
                percent = 100 * at_percent(percents, data[column], target) / vdd
                if not waveform.in_band(percent, spec.function[pin](*([level] * len(spec.inputs)))):
                    result.band_misses.append(f"{pin} at {percent:.2f}% of VDD with the inputs at {target:g}% ({sweep})")
            if sweep == "dc_up":
                result.currents[target] = (-1e6 * at_percent(percents, data[i_vdd], target),
                                           -1e6 * at_percent(percents, data[i_vmid], target))

    # STATIC POWER OF EACH STATE
    if len(spec.inputs) == 1:
        for level in ternary.TRITS:
            ua_vdd, ua_vmid = result.currents[ternary.NOMINAL_PCT[level]]
            result.static_w[(level,)] = static_power(1e-6 * ua_vdd, 1e-6 * ua_vmid, vdd)
    else:
        data = read_table(folder / "dc_states.txt", [*inputs, i_vdd, i_vmid])
        for k in range(len(data["scale"])):
            state = tuple(round(2 * data[name][k] / vdd) for name in inputs)
            result.static_w[state] = static_power(-data[i_vdd][k], -data[i_vmid][k], vdd)
    if len(result.static_w) != 3 ** len(spec.inputs):
        raise BenchError(f"the DC states do not match the {3 ** len(spec.inputs)} input states")

    # TRANSITIONS
    # A step between nominal levels counts towards energy and delay. A step to or from an input band edge
    # only has to settle, and counts towards the worst settle.
    data = read_table(transient_folder / "tran.txt", [*inputs, *outs, i_vdd, i_vmid])
    check_scale("tran.txt", data["scale"], 0.0, step_start(len(walk)), 2 * (stop_time(walk) - step_start(len(walk))))
    times = data["scale"]
    vdd_out = [-i for i in data[i_vdd]]
    vmid_out = [-i for i in data[i_vmid]]
    settles = []
    for step in range(1, len(walk)):
        before, after = walk[step - 1], walk[step]
        (first_trits, first_nominal), (last_trits, last_nominal) = trits_of(before), trits_of(after)
        start, stop = step_start(step), step_start(step) + WINDOW_S
        changed = [k for k in range(len(before)) if before[k] != after[k]]
        if len(changed) != 1:
            raise BenchError(f"step {step} of the walk moves {len(changed)} inputs")
        (position,) = changed
        driven = [100 * v / vdd for v in data[inputs[position]]]
        t, v = waveform.window(times, driven, start, stop)
        edge = waveform.last_crossing(t, v, (before[position] + after[position]) / 2)
        if edge is None:
            raise BenchError(f"input {spec.inputs[position]} never crosses the middle of step {step}")

        record = {"from": first_trits, "to": last_trits, "arcs": {}}
        for pin, column in zip(spec.outputs, outs):
            first, last = spec.function[pin](*first_trits), spec.function[pin](*last_trits)
            percents = [100 * v / vdd for v in data[column]]
            nominal = first_nominal and last_nominal
            try:
                settles.append((waveform.settle_time(times, percents, last, start, stop) - edge, before, after))
            except waveform.WaveformError:
                # A band-edge step that does not settle within its window is slower than any limit, and the
                # rest of the walk still gives the energy and delay figures
                if nominal:
                    raise
                settles.append((math.inf, before, after))
            if first == last or not nominal:
                continue
            moved = waveform.transition(times, percents, first, last, start, stop)
            record["arcs"][pin] = {"from": first, "to": last, "delay_s": moved.crossed_at - edge,
                                   "settle_s": moved.settled_at - edge, "slew_s": moved.slew,
                                   "threshold_pct": moved.threshold_pct, "passes_third": moved.passes_third}
        if not (first_nominal and last_nominal):
            continue
        energy = supply_energy(times, vdd_out, vmid_out, vdd, start, stop)
        power, regulated = result.static_w[last_trits]
        record.update({"energy_vdd_j": energy["vdd"], "energy_vmid_j": energy["vmid"],
                       "energy_vmid_back_j": energy["vmid_back"],
                       "switching_j": energy["vdd"] + energy["vmid"] - power * WINDOW_S,
                       "switching_regulated_j": energy["regulated"] - regulated * WINDOW_S})
        result.steps.append(record)
    if not result.steps:
        raise BenchError("the walk has no step between nominal levels")

    # ENERGY PER OPERATION: every state equally likely, one input change in four cycles
    states = list(result.static_w.values())
    static = sum(p for p, _ in states) / len(states)
    static_regulated = sum(r for _, r in states) / len(states)
    switching = sum(s["switching_j"] for s in result.steps) / len(result.steps)
    switching_regulated = sum(s["switching_regulated_j"] for s in result.steps) / len(result.steps)
    result.energy_op_j = static * CYCLE_S + TRANSITIONS_PER_CYCLE * switching
    result.energy_op_regulated_j = static_regulated * CYCLE_S + TRANSITIONS_PER_CYCLE * switching_regulated
    arcs = [arc for s in result.steps for arc in s["arcs"].values()]
    if not arcs:
        raise BenchError("no output moved over the walk")
    result.worst_delay_s = max(arc["delay_s"] for arc in arcs)
    result.worst_settle_s, first_levels, last_levels = max(settles, key=lambda entry: entry[0])
    result.worst_settle_step = (first_levels, last_levels)
    return result


def figures(result):
    """(name, value) pairs that a signoff run prints, in the units of their names; a name may come twice."""
    states = result.static_w.values()
    lines = [("energy_op_fj", 1e15 * result.energy_op_j),
             ("energy_op_regulated_fj", 1e15 * result.energy_op_regulated_j),
             ("static_mean_nw", 1e9 * sum(p for p, _ in states) / len(result.static_w)),
             ("switching_mean_fj", 1e15 * sum(s["switching_j"] for s in result.steps) / len(result.steps)),
             ("worst_delay_ps", 1e12 * result.worst_delay_s),
             ("worst_settle_ps", 1e12 * result.worst_settle_s)]
    lines += [("nti_switch_pct", point) for point in result.nti_switch_pct]
    lines += [("pti_switch_pct", point) for point in result.pti_switch_pct]
    for point, (ua_vdd, ua_vmid) in result.currents.items():
        lines += [(f"vdd_na_at_{point:g}_pct", 1e3 * ua_vdd), (f"vmid_na_at_{point:g}_pct", 1e3 * ua_vmid)]
    return lines


# COMMAND LINE

def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="Energy per operation of a cell, as a signoff bench.")
    commands = parser.add_subparsers(dest="command", required=True)
    write = commands.add_parser("deck", help="write the committed deck of a cell")
    write.add_argument("cell")
    write.add_argument("--out", type=Path)
    post = commands.add_parser("post", help="read one run of a cell's deck and print its figures")
    post.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        spec = bench(args.cell)
        if args.command == "deck":
            out = args.out or ROOT / "benches" / f"{args.cell}_energy.sp"
            temporary = Path(str(out) + ".tmp")
            temporary.write_text(cell_deck(args.cell))
            temporary.replace(out)
            return 0

        if not environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set, so there is no run folder to read")
        folder = Path(environ["SIGNOFF_DIR"])
        unit = Unit("", args.cell)
        vdd = supply_of(folder, unit, spec)
        try:
            truth_post.supply({"vdd": vdd}, environ)
        except truth_post.BenchError as error:
            raise BenchError(str(error)) from None
        result = analyse(folder, unit, spec, in_percent(levels_walk(len(spec.inputs))), vdd)
    except (BenchError, waveform.WaveformError) as error:
        print(f"energy_bench: {error}", file=sys.stderr)
        return 1

    print(f"energy_bench: {args.cell}, {len(result.steps)} input changes, VDD {vdd:g} V as the deck ran it")
    for name, value in figures(result):
        print(f"{name} = {value:.6g}")
    for miss in result.band_misses:
        print(f"energy_bench: {miss} is outside its output band", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
