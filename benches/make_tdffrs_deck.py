import argparse
import itertools
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import make_truth_deck
import ternary

NAME = "tdffrs"
PINS = ("D", "CLK", "SET_B", "RESET_B", "Q")

# Storage node: (current source, the Step field of its current)
STORAGE_NODES = {"master_store": ("Imaster", "master_na"), "slave_store": ("Islave", "slave_na")}

# TIMING

# On the extracted netlist at ss, Q settles within 0.1% of VDD 36.9 ns after its slowest edge (the capture of D at
# 65% of VDD with Q at 2), which 60 ns steps gave only 1.6 times. Steps of 80 ns give at least twice that, and
# tdffrs_post times every step again in each run.
STEP_NS = 80

# A 30 us run cannot keep the truth decks' 20 ps, with which ngspice stopped at 16.3 us on a time step too small.
# With 200 ps every sample lay within 0.01% of VDD of the 20 ps run up to there, and the whole run took a quarter
# of the time that 20 ps took to get there.
MAX_STEP_PS = 200

# Each storage node is pushed 2 us one way and then 2 us the other, while D moves every 500 ns.
PUSH_NA = 10
PUSH_NS = 2000
PUSH_MOVES = 4

LOW, MID, HIGH = (ternary.NOMINAL_PCT[trit] for trit in ternary.TRITS)


@dataclass(frozen=True)
class Step:
    """Levels in % of VDD from the step's start, after a ramp on each that changes, and sampled at its end."""
    d: float
    clk: float
    set_b: float
    reset_b: float
    # Current pushed into each storage node, in nA
    master_na: float = 0.0
    slave_na: float = 0.0
    length_ns: float = STEP_NS
    # The storage node sampled at the step's end, one whose latch holds
    probe: str = ""
    # Whether the step's clock-to-Q delay is measured
    timed: bool = False


class Walk:
    """Steps appended one change at a time, each from the levels that the step before ends on."""

    def __init__(self, first):
        self.steps = [first]

    @property
    def last(self):
        return self.steps[-1]

    def then(self, **change):
        fresh = {"master_na": 0.0, "slave_na": 0.0, "length_ns": STEP_NS, "probe": "", "timed": False}
        self.steps.append(replace(self.last, **{**fresh, **change}))

    def capture(self, level, timed=False):
        """D moves while CLK is high, CLK falls, and the rising edge takes D."""
        if self.last.clk != HIGH:
            raise ValueError("a capture starts with CLK high")
        self.then(d=level)
        self.then(clk=LOW)
        self.then(clk=HIGH, timed=timed)

    def push(self, node, others):
        """PUSH_NA into a storage node and then out of it, D moving between others, the clock held."""
        _, field = STORAGE_NODES[node]
        for current in (PUSH_NA, -PUSH_NA):
            for move in range(PUSH_MOVES):
                self.then(d=others[move % len(others)], length_ns=PUSH_NS / PUSH_MOVES, probe=node, **{field: current})


# VECTORS

def nine_captures():
    """D levels whose captures, from Q at 0, take Q from every level to every level once."""
    moves = {trit: list(ternary.TRITS) for trit in ternary.TRITS}
    return [ternary.NOMINAL_PCT[trit] for trit in make_truth_deck.every_move_once(moves, 0)[1:]]


def band_edge_captures(start):
    """D levels that capture each input band edge after D has sat at the nominal level across its switching gap,
    the slowest start for the master's decoder, with D at start before the first."""
    levels = []
    for edge in sorted(ternary.INPUT_EDGES_PCT, key=lambda edge: (make_truth_deck.approach(edge) != start, edge)):
        if (levels[-1] if levels else start) != make_truth_deck.approach(edge):
            levels.append(make_truth_deck.approach(edge))
        levels.append(edge)
    return levels


def set_and_reset(walk):
    """From each stored level, set and then reset in each phase of the clock, each released away from an edge and
    followed by a capture."""
    for trit in ternary.TRITS:
        level = ternary.NOMINAL_PCT[trit]
        walk.capture(level)
        for control in ("set_b", "reset_b"):
            walk.then(**{control: LOW})
            walk.then(**{control: HIGH})
            walk.then(clk=LOW)
            walk.then(clk=HIGH)
            walk.then(clk=LOW)
            walk.then(**{control: LOW})
            walk.then(**{control: HIGH})
            walk.then(clk=HIGH)


def both_low(walk):
    """SET_B and RESET_B fall together in each phase of the clock, a rising edge comes while both are low, and each
    is released first once."""
    walk.capture(MID)
    walk.then(set_b=LOW, reset_b=LOW)
    walk.then(clk=LOW)
    walk.then(clk=HIGH)
    walk.then(reset_b=HIGH)
    walk.then(set_b=HIGH)
    walk.then(clk=LOW)
    walk.then(set_b=LOW, reset_b=LOW)
    walk.then(set_b=HIGH)
    walk.then(reset_b=HIGH)
    walk.then(clk=HIGH)


def disturbance(walk):
    """Each stored level held by the master with CLK high, its storage node pushed both ways, then passed to the
    slave by the falling edge and held there with CLK low while the slave's node is pushed both ways.

    The slave is open while the master holds, so Q shows the master's level at every sample.
    """
    for trit in ternary.TRITS:
        level = ternary.NOMINAL_PCT[trit]
        others = [ternary.NOMINAL_PCT[other] for other in ternary.TRITS if other != trit]
        if walk.last.clk == HIGH:
            walk.capture(level)
        else:
            walk.then(d=level)
            walk.then(clk=HIGH)
        walk.push("master_store", others)
        walk.then(clk=LOW)
        walk.push("slave_store", others)


def vectors():
    """[Step], starting in reset with CLK high."""
    walk = Walk(Step(d=LOW, clk=HIGH, set_b=HIGH, reset_b=LOW))
    walk.then(reset_b=HIGH)
    for level in nine_captures():
        walk.capture(level, timed=True)
    for level in band_edge_captures(walk.last.d):
        walk.capture(level)
    set_and_reset(walk)
    both_low(walk)
    disturbance(walk)
    return walk.steps


def starts_ns(steps):
    return list(itertools.accumulate([0.0] + [step.length_ns for step in steps[:-1]]))


def expected(steps):
    """[Q trit], one per step, walked through the definition's table from a start that sets Q whatever it held."""
    table = ternary.tdffrs_table()
    levels, stored, clock = [], None, None
    for number, step in enumerate(steps, start=1):
        d = ternary.read_input(step.d)
        if d is None:
            raise ValueError(f"step {number}: D at {step.d:g}% of VDD lies between two input bands")
        clk, set_b, reset_b = (ternary.read_binary(level) for level in (step.clk, step.set_b, step.reset_b))
        rising = clock == 0 and clk == 1
        if stored is None:
            outcomes = {table[(before, d, rising, set_b, reset_b)] for before in ternary.TRITS}
            if len(outcomes) > 1:
                raise ValueError("the first step does not set Q whatever it held")
            (stored,) = outcomes
        else:
            stored = table[(stored, d, rising, set_b, reset_b)]
        levels.append(stored)
        clock = clk
    return levels


def timed_transitions(steps):
    """{step number: (Q before, Q after)} of the timed captures that move Q."""
    levels = expected(steps)
    found = {}
    for number, step in enumerate(steps, start=1):
        if step.timed and levels[number - 2] != levels[number - 1]:
            found[number] = (levels[number - 2], levels[number - 1])
    return found


def edge_name(before, after):
    return f"clock_edge_{before}_{after}"


def crossing_name(before, after):
    return f"q_crossing_{before}_{after}"


def sample_names(steps):
    """{step number: names of the samples that the deck must write at the step's end}, the clock edge of each timed
    transition among them."""
    timed = timed_transitions(steps)
    names = {}
    for number, step in enumerate(steps, start=1):
        names[number] = [make_truth_deck.sample_name(pin, number) for pin in PINS]
        if step.probe:
            names[number].append(make_truth_deck.sample_name(step.probe, number))
        if number in timed:
            names[number].append(edge_name(*timed[number]))
    return names


def sample_file():
    return f"{NAME}_truth.samples"


def waveform_file():
    return f"{NAME}_truth_waveform.txt"


def vectors_written():
    """The vectors that the deck writes after its time scale, in order."""
    return ["v(vdd)"] + [f"v({pin.lower()})" for pin in PINS]


def stop_ns(steps):
    return starts_ns(steps)[-1] + steps[-1].length_ns + make_truth_deck.RAMP_PS / 1000


# DECK

def nanoseconds(value):
    return f"{value:.10g}n"


def pwl(values, starts, text):
    """A PWL source's points: the first value, then a ramp at the start of every step that changes it."""
    points = [("0", text(values[0]))]
    for step in range(1, len(values)):
        if values[step] != values[step - 1]:
            start = starts[step]
            points += [(nanoseconds(start), text(values[step - 1])),
                       (nanoseconds(start + make_truth_deck.RAMP_PS / 1000), text(values[step]))]
    return ["+ " + " ".join(f"{time} {value}" for time, value in points[index:index + 4])
            for index in range(0, len(points), 4)]


def voltage(percent):
    return f"{{{percent / 100:g}*vdd}}"


def current(nanoamps):
    return f"{nanoamps:g}n" if nanoamps else "0"


def circuit(steps):
    starts = starts_ns(steps)
    lines = [
        "* SUPPLIES",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VMID vmid 0 {vdd/2}",
        "",
        "* INPUTS",
        f"* Ramps are linear over {make_truth_deck.RAMP_PS} ps, as in the truth decks of the other cells. CLK, SET_B and",
        "* RESET_B are binary and move between VSS and VDD. Each step holds its levels to its end, where it is sampled.",
    ]
    for pin in PINS[:-1]:
        attribute = pin.lower()
        lines += [f"V{pin} {attribute} 0 pwl("] + pwl([getattr(step, attribute) for step in steps], starts,
                                                      voltage) + ["+ )"]
    lines += [
        "",
        "* PUSHES INTO THE STORAGE NODES",
        f"* {PUSH_NA} nA flows into a node and then out of it, {PUSH_NS / 1000:g} us each way, while its latch holds.",
    ]
    for node, (source, field) in STORAGE_NODES.items():
        lines += [f"{source} 0 xdut.{node} pwl("] + pwl([getattr(step, field) for step in steps], starts,
                                                      current) + ["+ )"]
    lines += [
        "",
        "* CELL AND FANOUT OF TWO",
        f"xdut {' '.join(pin.lower() for pin in PINS)} vdd vss vmid vdd vss {NAME}",
        f"xload1 q q_load1 vdd vss vmid vdd vss {make_truth_deck.LOAD_CELL}",
        f"xload2 q q_load2 vdd vss vmid vdd vss {make_truth_deck.LOAD_CELL}",
    ]
    return lines


def probe(name):
    return f"v(xdut.{name})" if name in STORAGE_NODES else f"v({name.lower()})"


def deck():
    steps = vectors()
    starts = starts_ns(steps)
    timed = timed_transitions(steps)
    names_at = sample_names(steps)
    samples = sample_file()
    lines = [f"* {NAME}_truth: generated by benches/make_tdffrs_deck.py and not to be edited", ""]
    lines += circuit(steps)
    lines += [
        "",
        ".csparam deck_vdd={vdd}",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran 10p {nanoseconds(stop_ns(steps))} 0 {MAX_STEP_PS}p",
        f"wrdata {waveform_file()} {' '.join(vectors_written())}",
        f"echo \"vdd = $&deck_vdd\" > {samples}",
        "let failed = 0",
        "let clock_threshold = deck_vdd / 2",
    ]
    for low, high in itertools.combinations(ternary.TRITS, 2):
        lines.append(f"let threshold_{low}_{high} = deck_vdd * {(low + high) / 4:g}")

    # A failed sample leaves its placeholder, so the deck counts it and quits non-zero.
    for number, step in enumerate(steps, start=1):
        at = nanoseconds(starts[number - 1] + step.length_ns)
        window = f"from={nanoseconds(starts[number - 1])} to={at}"
        names = names_at[number]
        pins = list(PINS) + ([step.probe] if step.probe else [])
        lines += [f"let {sample} = 1e9" for sample in names]
        lines += [f"meas tran {sample} find {probe(pin)} at={at} >> {samples}" for pin, sample in zip(pins, names)]
        if number in timed:
            lines.append(f"meas tran {edge_name(*timed[number])} when v(clk)=$&clock_threshold rise=last {window} "
                         f">> {samples}")
        lines += [f"if {' + '.join(names)} > 1e8", "let failed = failed + 1", "end"]

        # Q's last crossing stays out of the count, so that a Q that never arrives is an error of the bench's
        # judgement and not a void run.
        if number in timed:
            before, after = timed[number]
            low, high = sorted(timed[number])
            lines.append(f"meas tran {crossing_name(before, after)} when v(q)=$&threshold_{low}_{high} cross=last "
                         f"{window} >> {samples}")
    return "\n".join(lines + make_truth_deck.closing(NAME)) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes TDFFRS's truth bench deck.")
    parser.add_argument("--out", type=Path, help=f"default: benches/{NAME}_truth.sp")
    args = parser.parse_args(argv)
    out = args.out or Path(__file__).resolve().parent / f"{NAME}_truth.sp"
    try:
        text = deck()
    except ValueError as error:
        sys.exit(f"make_tdffrs_deck: {error}")
    make_truth_deck.write_deck(out, text)


if __name__ == "__main__":
    main()
