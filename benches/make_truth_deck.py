import argparse
import itertools
import sys
from pathlib import Path

import ternary

# TIMING

RAMP_PS = 200
MAX_STEP_PS = 20
LOAD_CELL = "sti"

# With its input near the switching point the NTI is slow, and the output's last approach to VMID goes through a
# pass gate with little overdrive. At ss, sti settles within 0.1% of VDD 18 ns after its slowest step (0 to 35%
# of VDD), so steps of 50 ns give 2.7 times that. The tmin step was set on a stand-in schematic, which settled
# within 0.1% of VDD 18.7 ns after its slowest step (an input reaching 65% of VDD from across the gap), so 40 ns
# gives 2.1 times that. THA's step comes from the bench tha_settle on its extracted netlist: its slowest step at
# ss, S from 2 to 1 as an input reaches a band edge, settles in 42.7 ns, and 90 ns gives 2.1 times that.
# Check this again whenever a cell is re-sized, redrawn or its schematic changes.
STEP_NS = {"sti": 50, "tmin": 40, "tha": 90}


def step_ns(name):
    if name not in STEP_NS:
        raise ValueError(f"no step length is set for {name}")
    return STEP_NS[name]


# VECTORS

def nominal_levels():
    return [ternary.NOMINAL_PCT[trit] for trit in ternary.TRITS]


def input_walk():
    """Levels of one input in % of VDD, one per step, starting and ending at 0.

    The walk takes every move between two nominal levels, and every move from a nominal level to an input band
    edge and back, exactly once. Each edge is so reached from below and from above.
    """
    nominal = nominal_levels()
    edges = list(ternary.INPUT_EDGES_PCT)
    moves = {level: [other for other in nominal if other != level] + edges for level in nominal}
    moves.update({edge: list(nominal) for edge in edges})
    return every_move_once(moves, nominal[0])


def every_move_once(moves, start):
    """A walk from start that makes each move of {place: [places it moves to]} exactly once.

    Hierholzer's walk: every place has as many moves in as out, so one walk uses them all. The moves are taken
    in sorted order, so the walk is the same on every run.
    """
    left = {place: sorted(targets, reverse=True) for place, targets in moves.items()}
    stack, walk = [start], []
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop())
        else:
            walk.append(stack.pop())
    walk.reverse()
    if any(left.values()) or len(walk) != sum(map(len, moves.values())) + 1:
        raise RuntimeError("the walk does not use every move once")
    return walk


# TWO-INPUT VECTORS

def switching_gaps():
    """(low, high) in % of VDD between two neighbouring input bands, where a switching point must lie."""
    return [(ternary.NOMINAL_PCT[low] + ternary.INPUT_BAND_PCT, ternary.NOMINAL_PCT[high] - ternary.INPUT_BAND_PCT)
            for low, high in zip(ternary.TRITS, ternary.TRITS[1:])]


def approach(edge):
    """The nominal level from which an input reaching a band edge crosses the switching gap beside that edge, over
    the longest swing.

    Such an input ends just past a switching point and drives the decoder there with the least overdrive. This is
    the slowest settling that sti shows (0 to 35% of VDD).
    """
    gaps = [gap for gap in switching_gaps() if edge in gap]
    if not gaps:
        raise ValueError(f"{edge:g}% of VDD is no input band edge")
    low, high = gaps[0]
    middle = (low + high) / 2
    beyond = [level for level in nominal_levels() if (level - middle) * (edge - middle) < 0]
    return max(beyond, key=lambda level: abs(level - edge))


def pair_states():
    """The nine pairs at nominal levels, then every pair with one input at a band edge and the other nominal."""
    nominal = list(itertools.product(nominal_levels(), repeat=2))
    edges = [(edge, level) for edge in ternary.INPUT_EDGES_PCT for level in nominal_levels()]
    edges += [(level, edge) for edge, level in edges]
    return nominal, edges


def outputs_at(name, state):
    return ternary.truth_table(name)[tuple(ternary.read_input(level) for level in state)]


def moved(start, end):
    return sum(1 for before, after in zip(start, end) if before != after)


def input_swing(start, end):
    return sum(abs(after - before) for before, after in zip(start, end))


def output_swing(name, start, end):
    before, after = outputs_at(name, start), outputs_at(name, end)
    return sum(abs(ternary.NOMINAL_PCT[after[pin]] - ternary.NOMINAL_PCT[before[pin]]) for pin in after)


def transitions(name, start, end):
    """{(output pin, level before, level after)} of one move between two states at nominal levels; none otherwise."""
    nominal = set(nominal_levels())
    if not nominal.issuperset(start + end):
        return set()
    before, after = outputs_at(name, start), outputs_at(name, end)
    return {(pin, before[pin], after[pin]) for pin in after if before[pin] != after[pin]}


def worst_previous(name, state):
    """The state from which a step into state is taken to settle slowest.

    An input at a band edge comes from approach(edge), the other input held. A nominal state comes from the nominal
    neighbour, one input moved, with the widest output swing, and of those the widest input swing. Moving both
    inputs at once can open two paths of a network together and settle sooner, so it is not the worst case.
    """
    nominal, _ = pair_states()
    for position, level in enumerate(state):
        if level not in nominal_levels():
            return state[:position] + (approach(level),) + state[position + 1:]
    neighbours = [other for other in nominal if moved(other, state) == 1]
    return max(neighbours, key=lambda other: (output_swing(name, other, state), input_swing(other, state)))


def settles_as_worst(name, previous, state):
    """Whether a step from previous into state settles as late as one from the worst previous state.

    previous must differ from state at the input where the worst previous state does, with a level in the same
    input band. The decoders then start alike, and the input crosses the same switching gaps to the same level.
    """
    worst = worst_previous(name, state)
    same_bands = [ternary.read_input(level) for level in previous] == [ternary.read_input(level) for level in worst]
    same_input = [old != new for old, new in zip(previous, state)] == [old != new for old, new in zip(worst, state)]
    return same_bands and same_input


def pair_walk(name):
    """[(level of A, level of B)] in % of VDD, one per step, starting with both inputs at 0.

    Each step goes to the state that scores best: first on what the step achieves (a state entered for the first
    time from a worst previous state, and output transitions between nominal states not made yet), then on what
    the state leaves for the next step to achieve, then on the fewest inputs moved. The walk stops when every state
    has been so entered and every output has gone between every two of its levels.
    """
    nominal, edges = pair_states()
    states = nominal + edges
    wanted = {(pin, before, after) for pin, levels in ternary.output_levels(name).items()
              for before in levels for after in levels if before != after}
    feeds = {previous: {state for state in states if settles_as_worst(name, previous, state)} for previous in states}
    waiting, done = set(states), set()
    walk = [nominal[0]]

    def score(current, state):
        made = (state in waiting and state in feeds[current]) + len(transitions(name, current, state) - done)
        left = len(feeds[state] & waiting) + sum(1 for other in nominal if transitions(name, state, other) - done)
        return made, left, -moved(current, state)

    while waiting or wanted - done:
        if len(walk) > 2 * len(states) + len(wanted):
            raise RuntimeError(f"the walk of {name} has not covered every state after {len(walk)} steps")
        current = walk[-1]
        state = max((state for state in states if state != current), key=lambda state: score(current, state))
        if state in feeds[current]:
            waiting.discard(state)
        done |= transitions(name, current, state)
        walk.append(state)
    return walk


def vectors(name):
    """[(input levels in % of VDD, ...)], one tuple per step, in the cell's input order."""
    cell = ternary.cell(name)
    if len(cell.inputs) == 1:
        return [(level,) for level in input_walk()]
    if len(cell.inputs) == 2:
        return pair_walk(name)
    raise ValueError(f"{name} has {len(cell.inputs)} inputs, and vectors are defined for cells with one or two only")


def sample_file(name):
    return f"{name}_truth.samples"


def sample_name(pin, number):
    return f"{pin.lower()}_{number}"


# DECK

def pwl(levels, step_length):
    """A PWL source's points. Each step starts with its ramp and holds its level to the step's end."""
    points = [("0", levels[0])]
    for step, level in enumerate(levels[1:], start=1):
        start = step * step_length
        points += [(f"{start:g}n", levels[step - 1]), (f"{start + RAMP_PS / 1000:g}n", level)]
    return ["+ " + " ".join(f"{time} {{{level / 100:g}*vdd}}" for time, level in points[index:index + 4])
            for index in range(0, len(points), 4)]


def circuit(name, steps, length):
    """Supplies, sources that step the inputs through steps every length ns, and the cell with its fanout of
    two."""
    cell = ternary.cell(name)
    ports = " ".join(pin.lower() for pin in [*cell.inputs, *cell.outputs])
    lines = [
        "* SUPPLIES",
        "VDD vdd 0 {vdd}",
        "VSS vss 0 0",
        "VMID vmid 0 {vdd/2}",
        "",
        "* INPUTS",
        f"* Ramps are linear over {RAMP_PS} ps, so 20 to 80% of any swing takes {RAMP_PS * 0.6:g} ps, about what",
        "* sky130_fd_sc_hd__inv_1 gives into 10 fF at ss. Each step holds its level for the rest of its",
        f"* {length} ns and is sampled at its end.",
    ]
    for position, pin in enumerate(cell.inputs):
        lines += [f"V{pin} {pin.lower()} 0 pwl("] + pwl([step[position] for step in steps], length) + ["+ )"]
    lines += [
        "",
        "* CELL AND FANOUT OF TWO",
        f"xdut {ports} vdd vss vmid vdd vss {name}",
    ]
    loads = [(output.lower(), load) for output in cell.outputs for load in (1, 2)]
    lines += [f"xload{number} {output} {output}_load{load} vdd vss vmid vdd vss {LOAD_CELL}"
              for number, (output, load) in enumerate(loads, start=1)]
    return lines


def deck(name):
    cell = ternary.cell(name)
    steps = vectors(name)
    length = step_ns(name)
    pins = [*cell.inputs, *cell.outputs]
    samples = sample_file(name)
    stop_ns = len(steps) * length + RAMP_PS / 1000
    lines = [f"* {name}_truth: generated by benches/make_truth_deck.py and not to be edited", ""]
    lines += circuit(name, steps, length)
    lines += [
        "",
        ".csparam deck_vdd={vdd}",
        "",
        ".control",
        f"tran 10p {stop_ns:g}n 0 {MAX_STEP_PS}p",
        f"echo \"vdd = $&deck_vdd\" > {samples}",
        "let failed = 0",
    ]

    # A failed measure leaves its placeholder, so the deck counts it and quits non-zero.
    for number, _ in enumerate(steps, start=1):
        at = f"{number * length}n"
        names = [sample_name(pin, number) for pin in pins]
        lines += [f"let {sample} = 1e9" for sample in names]
        lines += [f"meas tran {sample} find v({pin.lower()}) at={at} >> {samples}" for pin, sample in zip(pins, names)]
        lines += [f"if {' + '.join(names)} > 1e8", "let failed = failed + 1", "end"]
    return "\n".join(lines + closing(name)) + "\n"


def closing(name):
    """The deck's last lines: it quits with 1 where any sample failed to measure."""
    return [
        "if failed > 0",
        f"echo \"{name}_truth: $&failed samples failed to measure\"",
        "quit 1",
        "end",
        "quit 0",
        ".endc",
        ".end",
    ]


def write_deck(out, text):
    """Writes under a temporary name and renames, so that a deck is never left half written."""
    partial = out.with_name(out.name + ".partial")
    partial.write_text(text)
    partial.replace(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes a cell's truth bench deck.")
    parser.add_argument("cell", nargs="?", default="sti")
    parser.add_argument("--out", type=Path, help="default: benches/CELL_truth.sp")
    args = parser.parse_args(argv)
    out = args.out or Path(__file__).resolve().parent / f"{args.cell}_truth.sp"
    try:
        text = deck(args.cell)
    except ValueError as error:
        sys.exit(f"make_truth_deck: {error}")
    write_deck(out, text)


if __name__ == "__main__":
    main()
