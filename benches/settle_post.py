import argparse
import bisect
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import energy_bench
import make_settle_deck
import make_truth_deck
import ternary
import truth_post
import waveform

BENCHES = Path(__file__).resolve().parent

# An output has settled once it stays this close to its value at the end of the step, in % of VDD.
SETTLE_BAND_PCT = 0.1

# An output that enters its band for good only in the second half of a step may still be drifting at the step's
# end, where its final value is read, so such a step fails the run instead of giving a figure.
QUIET_SHARE = 0.5


class BenchError(Exception):
    pass


@dataclass
class Settle:
    step: int
    pin: str
    before: tuple
    after: tuple
    # From the input edge until the output enters its band for good
    time_s: float


# SETTLING

def settle_time(times, values, start, stop, band):
    """Time between start and stop after which values stay within band of their value at stop; start if they
    never leave that band."""
    t, v = waveform.window(times, values, start, stop)
    final = v[-1]
    outside = [k for k in range(len(v)) if abs(v[k] - final) > band]
    if not outside:
        return start
    k = outside[-1]
    edge = final + band if v[k] > final else final - band
    return t[k] + (t[k + 1] - t[k]) * (edge - v[k]) / (v[k + 1] - v[k])


def input_edge(times, values, before, after, start, stop):
    """Last crossing of the middle of an input's step, both levels in % of VDD."""
    t, v = waveform.window(times, values, start, stop)
    crossed = waveform.last_crossing(t, v, (before + after) / 2)
    if crossed is None:
        raise BenchError(f"the input never crosses {(before + after) / 2:g}% of VDD between {start:.4g} and "
                         f"{stop:.4g} s")
    return crossed


def step_samples(times, percent, start, stop):
    """The scale and each vector of percent from the sample before start to the sample after stop."""
    first, last = max(bisect.bisect_left(times, start) - 1, 0), bisect.bisect_right(times, stop) + 1
    return times[first:last], {pin: values[first:last] for pin, values in percent.items()}


def step_edge(number, times, percent, pins, before, after, start, stop, generator):
    """Earliest edge of the inputs that change in a step, or its start if none does, once every input is checked
    to end the step at the level that the vectors give."""
    for pin, level in zip(pins, after):
        reached = waveform.window(times, percent[pin], start, stop)[1][-1]
        if abs(reached - level) > truth_post.INPUT_MATCH_PCT:
            raise BenchError(f"step {number}: {pin} ends at {reached:.2f}% of VDD where the vectors put "
                             f"{level:g}%; the deck is not the one that {generator} writes")
    return min((input_edge(times, percent[pin], old, new, start, stop)
                for pin, old, new in zip(pins, before, after) if old != new), default=start)


def slowest(settles):
    """The settle that takes longest, the earliest step of equal ones."""
    if not settles:
        raise BenchError("the walk has no step to settle")
    worst = max(settles, key=lambda settle: (settle.time_s, -settle.step))
    if worst.time_s <= 0:
        raise BenchError(f"{worst.pin} stays in its band at every step")
    return worst


# READING THE RUN

def read_waveform(path, names, stop_s):
    """{vector: [values]} of a wrdata file, its scale checked to run from 0 to stop_s."""
    try:
        data = energy_bench.read_table(path, names)
        energy_bench.check_scale(Path(path).name, data["scale"], 0.0, stop_s, make_truth_deck.RAMP_PS * 1e-12)
    except energy_bench.BenchError as error:
        raise BenchError(str(error)) from None
    return data


def read_run(folder, name):
    """{vector: [values]} of the deck's output file, its scale checked to run to the end of the last step."""
    path = Path(folder) / make_settle_deck.output_file(name)
    stop = make_settle_deck.stop_ns(make_truth_deck.vectors(name)) * 1e-9
    return read_waveform(path, make_settle_deck.vectors_written(name), stop)


def supply(data, environ):
    """VDD as the deck ran it. SIGNOFF_VDD, where set, must agree, so a deck run off its corner fails."""
    vdd = sum(data["v(vdd)"]) / len(data["v(vdd)"])
    if max(abs(value - vdd) for value in data["v(vdd)"]) > truth_post.VDD_MATCH_V:
        raise BenchError("VDD moves during the run")
    try:
        return truth_post.supply({"vdd": vdd}, environ)
    except truth_post.BenchError as error:
        raise BenchError(str(error)) from None


def settles(name, data, vdd):
    """[Settle] of every output at every step after the first, which starts from the operating point."""
    cell = ternary.cell(name)
    steps = make_truth_deck.vectors(name)
    length = make_settle_deck.STEP_NS * 1e-9
    times = data["scale"]
    percent = {pin: [ternary.percent_of(value, vdd) for value in data[f"v({pin.lower()})"]]
               for pin in [*cell.inputs, *cell.outputs]}
    found = []
    for number in range(2, len(steps) + 1):
        before, after = steps[number - 2], steps[number - 1]
        start, stop = (number - 1) * length, number * length
        t, v = step_samples(times, percent, start, stop)
        edge = step_edge(number, t, v, cell.inputs, before, after, start, stop, "benches/make_settle_deck.py")

        # Outputs
        for pin in cell.outputs:
            settled = settle_time(t, v[pin], start, stop, SETTLE_BAND_PCT)
            if settled > start + QUIET_SHARE * length:
                raise BenchError(f"step {number}: {pin} settles {1e9 * (settled - start):.1f} ns into its "
                                 f"{make_settle_deck.STEP_NS} ns, too late to take its value at the end as final")
            found.append(Settle(number, pin, before, after, max(settled - edge, 0.0)))
    return found


# STEP OF THE TRUTH DECK

def truth_step_ns(name):
    """The step of the committed truth deck, in ns, from the time at which it samples its first step."""
    path = BENCHES / f"{name}_truth.sp"
    if not path.is_file():
        raise BenchError(f"no truth deck {path}")
    pin = ternary.cell(name).inputs[0]
    sample = make_truth_deck.sample_name(pin, 1)
    found = re.findall(rf"(?m)^meas tran {sample} find v\({pin.lower()}\) at=(\d+(?:\.\d+)?)n ", path.read_text())
    if len(found) != 1:
        raise BenchError(f"{path.name} does not sample {sample} once at a time in ns")
    return float(found[0])


# COMMAND LINE

def described(pins, state):
    return ", ".join(f"{pin} {level:g}%" for pin, level in zip(pins, state))


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="Judges one run of a cell's settle bench.")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        if not environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set, so there is no run folder to read")
        cell = ternary.cell(args.cell)
        truth_step = truth_step_ns(args.cell)
        data = read_run(environ["SIGNOFF_DIR"], args.cell)
        vdd = supply(data, environ)
        found = settles(args.cell, data, vdd)
        each = {pin: slowest([settle for settle in found if settle.pin == pin]) for pin in cell.outputs}
        worst = slowest(list(each.values()))
    except (BenchError, ValueError, waveform.WaveformError) as error:
        print(f"settle_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_post: {args.cell}, {len(found) // len(cell.outputs)} steps of {make_settle_deck.STEP_NS} ns, "
          f"VDD {vdd:g} V as the deck ran it")
    for pin, settle in each.items():
        print(f"settle_{pin.lower()}_max_ns = {1e9 * settle.time_s:.6f}")
        print(f"settle_{pin.lower()}_max_step = {settle.step}")
    print(f"settle_max_ns = {1e9 * worst.time_s:.6f}")
    print(f"settle_max_step = {worst.step}")
    print(f"truth_step_ns = {truth_step:g}")
    print(f"step_margin = {truth_step / (1e9 * worst.time_s):.6f}")
    print(f"settle_post: slowest is {worst.pin} at step {worst.step}, from {described(cell.inputs, worst.before)} "
          f"to {described(cell.inputs, worst.after)} of VDD")
    return 0


if __name__ == "__main__":
    sys.exit(main())
