import argparse
import os
import sys
from pathlib import Path

import make_tdffrs_deck
import make_truth_deck
import ternary
import truth_post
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
    except (BenchError, ValueError) as error:
        print(f"tdffrs_post: {error}", file=sys.stderr)
        return 1

    print(f"tdffrs_post: {len(steps)} steps, VDD {vdd:g} V as the deck wrote it")
    for key, value in figures.items():
        print(f"{key} = {value}" if key == "errors" else f"{key} = {value:.6f}")
    for (before, after), picoseconds in timing.items():
        print(f"clk_to_q_{before}_{after}_ps = {picoseconds:.1f}")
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
