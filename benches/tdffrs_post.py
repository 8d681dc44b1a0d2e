import argparse
import os
import sys
from pathlib import Path

import make_tdffrs_deck
import make_truth_deck
import settle_post
import ternary
import truth_post
import waveform
from truth_post import BenchError

NAME = make_tdffrs_deck.NAME
INPUTS = make_tdffrs_deck.PINS[:-1]


# SAMPLES

def expected_names(steps):
    return ["vdd"] + [name for names in make_tdffrs_deck.sample_names(steps).values() for name in names]


def crossing_names(steps):
    return [make_tdffrs_deck.crossing_name(*moved) for moved in make_tdffrs_deck.timed_transitions(steps).values()]


# VERILOG MODEL

def binary(percent):
    return str(ternary.read_binary(percent))


def model_bench(steps):
    lines = [
        "`timescale 1ns / 1ps",
        "",
        f"module {NAME}_model_bench;",
        "",
        "    reg  [1:0] D;",
        "    reg        CLK;",
        "    reg        SET_B;",
        "    reg        RESET_B;",
        "    wire [1:0] Q;",
        "",
        f"    {NAME} dut (.D(D), .CLK(CLK), .SET_B(SET_B), .RESET_B(RESET_B), .Q(Q));",
        "",
        "    initial begin",
    ]
    for number, step in enumerate(steps, start=1):
        lines.append(f"        D = 2'b{ternary.to_code(ternary.read_input(step.d))}; CLK = 1'b{binary(step.clk)}; "
                     f"SET_B = 1'b{binary(step.set_b)}; RESET_B = 1'b{binary(step.reset_b)};")
        lines.append(f"        #{step.length_ns:g} $display(\"step {number} Q=%b\", Q);")
    lines += ["        $finish;", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def run_model(steps, folder):
    """[Q trit or None], one per step, from the Verilog model in Icarus."""
    shown = truth_post.shown_steps(truth_post.run_icarus(NAME, model_bench(steps), folder))
    results = []
    for number in range(1, len(steps) + 1):
        if set(shown.get(number, ())) != {"Q"}:
            raise BenchError(f"the Verilog model printed nothing readable for step {number}")
        results.append(ternary.from_code(shown[number]["Q"]))
    return results


# JUDGEMENT

def judge(steps, values, vdd, model):
    """errors and the level figures of Q in % of VDD, and the levels that Q was meant to take but never read as.

    Q counts against the input bands, and the model's Q against the level meant. A storage node counts against the
    output band, since in hold it sits on its latch's buffer through the feedback gate.
    """
    levels = make_tdffrs_deck.expected(steps)
    errors = 0
    meant = {trit: [] for trit in ternary.TRITS}
    seen = set()

    for number, (step, trit) in enumerate(zip(steps, levels), start=1):
        for pin in INPUTS:
            level = getattr(step, pin.lower())
            measured = ternary.percent_of(values[make_truth_deck.sample_name(pin, number)], vdd)
            if abs(measured - level) > truth_post.INPUT_MATCH_PCT:
                raise BenchError(f"step {number}: {pin} sat at {measured:.2f}% of VDD where the vectors put {level:g}%; "
                                 f"the deck is not the one that benches/make_tdffrs_deck.py writes")

        percent = ternary.percent_of(values[make_truth_deck.sample_name("Q", number)], vdd)
        meant[trit].append(percent)
        if ternary.read_input(percent) == trit:
            seen.add(trit)
        else:
            errors += 1
        if step.probe:
            held = ternary.percent_of(values[make_truth_deck.sample_name(step.probe, number)], vdd)
            errors += ternary.read_output(held) != trit
        errors += model[number - 1] != trit

    figures = {
        "errors": errors,
        "low_max_pct": max(meant[0]),
        "mid_dev_pct": max(abs(percent - ternary.NOMINAL_PCT[1]) for percent in meant[1]),
        "high_min_pct": min(meant[2]),
    }
    return figures, sorted(set(ternary.TRITS) - seen)


def delays(steps, values, errors):
    """{(Q before, Q after): ps} from CLK at VDD/2 to Q's last crossing of the midpoint between the two levels, and
    the transitions whose Q never crossed. Only a run that already counts errors may miss a crossing."""
    found, missing = {}, []
    for number, (before, after) in make_tdffrs_deck.timed_transitions(steps).items():
        crossing = make_tdffrs_deck.crossing_name(before, after)
        if crossing not in values:
            missing.append((before, after))
            continue
        found[(before, after)] = 1e12 * (values[crossing] - values[make_tdffrs_deck.edge_name(before, after)])
    if missing and not errors:
        before, after = missing[0]
        raise BenchError(f"Q never crossed between levels {before} and {after} after its clock edge, yet no sample "
                         f"is wrong")
    return found, missing


# SETTLING

def inputs_of(step):
    return tuple(getattr(step, pin.lower()) for pin in INPUTS)


def settles(steps, data, vdd):
    """[Settle] of Q at every step after the first, which starts from the operating point, timed from the edge of
    the input that changes in the step, or from the step's start where none does."""
    starts = [1e-9 * start for start in make_tdffrs_deck.starts_ns(steps)]
    percent = {pin: [ternary.percent_of(value, vdd) for value in data[f"v({pin.lower()})"]] for pin in
               make_tdffrs_deck.PINS}
    found = []
    for number in range(2, len(steps) + 1):
        step = steps[number - 1]

        # The hold steps of the disturbance test are left out. Q is meant to sit still through them while 10 nA is
        # pushed into a storage node, and the samples hold it and the node to their bands instead.
        if step.probe:
            continue

        start = starts[number - 1]
        stop = start + 1e-9 * step.length_ns
        before, after = inputs_of(steps[number - 2]), inputs_of(step)
        t, v = settle_post.step_samples(data["scale"], percent, start, stop)
        edge = settle_post.step_edge(number, t, v, INPUTS, before, after, start, stop, "benches/make_tdffrs_deck.py")
        settled = settle_post.settle_time(t, v["Q"], start, stop, settle_post.SETTLE_BAND_PCT)
        found.append(settle_post.Settle(number, "Q", before, after, max(settled - edge, 0.0)))
    return found


def slowest(found, errors):
    """The slowest settle, or None where Q never leaves its band in a run that already counts errors."""
    if errors and found and all(settle.time_s <= 0 for settle in found):
        return None
    try:
        return settle_post.slowest(found)
    except settle_post.BenchError as error:
        raise BenchError(str(error)) from None


def described(settle, levels):
    moved = [f"{pin} from {old:g}% to {new:g}%" for pin, old, new in zip(INPUTS, settle.before, settle.after)
             if old != new]
    d = "" if settle.before[0] != settle.after[0] else f" with D at {settle.after[0]:g}%"
    return (f"step {settle.step}, {' and '.join(moved) or 'no input moving'}{d} of VDD, Q from level "
            f"{levels[settle.step - 2]} to {levels[settle.step - 1]}")


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    argparse.ArgumentParser(description="Judges one run of TDFFRS's truth bench.").parse_args(argv)

    try:
        if not environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set, so there is no run folder to read")
        folder = Path(environ["SIGNOFF_DIR"])
        steps = make_tdffrs_deck.vectors()
        values = truth_post.read_samples(folder / make_tdffrs_deck.sample_file(), expected_names(steps),
                                         crossing_names(steps))
        vdd = truth_post.supply(values, environ)
        model = run_model(steps, folder)
        figures, missing = judge(steps, values, vdd, model)
        timing, uncrossed = delays(steps, values, figures["errors"])
        data = settle_post.read_waveform(folder / make_tdffrs_deck.waveform_file(), make_tdffrs_deck.vectors_written(),
                                         1e-9 * make_tdffrs_deck.stop_ns(steps))
        worst = slowest(settles(steps, data, settle_post.supply(data, environ)), figures["errors"])
    except (BenchError, settle_post.BenchError, waveform.WaveformError, ValueError) as error:
        print(f"tdffrs_post: {error}", file=sys.stderr)
        return 1

    print(f"tdffrs_post: {len(steps)} steps, VDD {vdd:g} V as the deck wrote it")
    for key, value in figures.items():
        print(f"{key} = {value}" if key == "errors" else f"{key} = {value:.6f}")
    for (before, after), picoseconds in timing.items():
        print(f"clk_to_q_{before}_{after}_ps = {picoseconds:.1f}")
    if worst is not None:
        settle_ns = 1e9 * worst.time_s
        print(f"settle_max_ns = {settle_ns:.6f}")
        print(f"settle_max_step = {worst.step}")
        print(f"truth_step_ns = {make_tdffrs_deck.STEP_NS:g}")
        print(f"step_margin = {make_tdffrs_deck.STEP_NS / settle_ns:.6f}")
        print(f"tdffrs_post: slowest settle at {described(worst, make_tdffrs_deck.expected(steps))}")
    else:
        print("tdffrs_post: Q never leaves its band, so no settle is timed and the step has no margin",
              file=sys.stderr)
    for before, after in uncrossed:
        print(f"tdffrs_post: Q never crossed between levels {before} and {after}, so that delay is not given",
              file=sys.stderr)
    # A level that no settled Q reads correctly is already counted in errors. The run keeps its figures,
    # so that a flip-flop that never reaches a level fails its rows on a value rather than on a void run.
    if missing:
        print(f"tdffrs_post: no settled Q reads as level {missing[0]}, which the vectors expect", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
