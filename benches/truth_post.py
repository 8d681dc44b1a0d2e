import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import make_truth_deck
import ternary

VERILOG = Path(__file__).resolve().parent.parent / "verilog" / "optern.v"

# A sampled input further than this from its vector's level means the deck and the vector list disagree.
INPUT_MATCH_PCT = 1.0
VDD_MATCH_V = 1e-3


class BenchError(Exception):
    pass


# SAMPLES

def read_samples(path, names, optional=()):
    """{name: volts} of the 'name = number' lines of the deck's sample file, which must hold exactly names and
    any of optional."""
    if not path.is_file():
        raise BenchError(f"no sample file {path}")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").split("\n"), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([A-Za-z]\w*)\s*=\s*(\S+)\s*", line)
        try:
            value = float(match[2]) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"{path}, line {number}: cannot read '{line.strip()[:80]}'")
        name = match[1].lower()
        if name in values:
            raise BenchError(f"{path}, line {number}: {name} is given twice")
        values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{path} lacks {len(missing)} of {len(names)} values, the first {missing[0]}")
    unknown = sorted(values.keys() - set(names) - set(optional))
    if unknown:
        raise BenchError(f"{path} holds {unknown[0]}, which the vectors do not give")
    return values


def supply(values, environ):
    """VDD as the deck itself wrote it. SIGNOFF_VDD, where set, must agree, so a deck run off its corner fails."""
    vdd = values["vdd"]
    if vdd <= 0:
        raise BenchError(f"the sample file gives VDD as {vdd} V")
    corner = environ.get("SIGNOFF_VDD")
    if corner is not None:
        try:
            expected = float(corner)
        except ValueError:
            raise BenchError(f"SIGNOFF_VDD is '{corner}', which is no number") from None
        if abs(expected - vdd) > VDD_MATCH_V:
            raise BenchError(f"the deck ran at VDD {vdd} V but SIGNOFF_VDD is {expected} V")
    return vdd


# VERILOG MODEL

def model_bench(name, steps):
    cell = ternary.cell(name)
    lines = ["`timescale 1ns / 1ps", "", "module truth_model_bench;", ""]
    lines += [f"    reg  [1:0] {pin};" for pin in cell.inputs]
    lines += [f"    wire [1:0] {pin};" for pin in cell.outputs]
    ports = ", ".join(f".{pin}({pin})" for pin in [*cell.inputs, *cell.outputs])
    lines += ["", f"    {name} dut ({ports});", "", "    initial begin"]
    for number, levels in enumerate(steps, start=1):
        for pin, level in zip(cell.inputs, levels):
            lines.append(f"        {pin} = 2'b{ternary.to_code(ternary.read_input(level))};")
        shown = " ".join(f"{pin}=%b" for pin in cell.outputs)
        lines.append(f"        #1 $display(\"step {number} {shown}\", {', '.join(cell.outputs)});")
    lines += ["        $finish;", "    end", "", "endmodule", ""]
    return "\n".join(lines)


def run_icarus(name, text, folder):
    """What a bench prints in Icarus against the Verilog model, its text written to folder as NAME_truth_model.v."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if not VERILOG.is_file():
        raise BenchError(f"no Verilog model {VERILOG}")
    bench = folder / f"{name}_truth_model.v"
    program = folder / f"{name}_truth_model.vvp"
    bench.write_text(text)

    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(program), str(bench), str(VERILOG)],
                              capture_output=True, text=True, cwd=folder)
    if compiled.returncode:
        raise BenchError(f"iverilog failed: {(compiled.stderr or compiled.stdout).strip()[:300]}")
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    if ran.returncode:
        raise BenchError(f"vvp failed: {(ran.stderr or ran.stdout).strip()[:300]}")
    return ran.stdout


def shown_steps(printed):
    """{step number: {pin: bits}} of the 'step N PIN=bits ...' lines that a model bench prints."""
    return {int(match[1]): dict(re.findall(r"(\w+)=(\S+)", match[2]))
            for match in re.finditer(r"(?m)^step (\d+) (.*)$", printed)}


def run_model(name, steps, folder):
    """[{output pin: trit or None}], one per step, from the Verilog model in Icarus."""
    shown = shown_steps(run_icarus(name, model_bench(name, steps), folder))
    outputs = ternary.cell(name).outputs
    results = []
    for number in range(1, len(steps) + 1):
        if number not in shown or set(shown[number]) != set(outputs):
            raise BenchError(f"the Verilog model printed nothing readable for step {number}")
        results.append({pin: ternary.from_code(bits) for pin, bits in shown[number].items()})
    return results


# JUDGEMENT

def judge(name, values, vdd, model):
    """errors and the level figures, in % of VDD, from the samples and the model's outputs."""
    cell = ternary.cell(name)
    table = ternary.truth_table(name)
    steps = make_truth_deck.vectors(name)
    errors = 0
    meant = {trit: [] for trit in ternary.TRITS}
    seen = set()

    for number, levels in enumerate(steps, start=1):
        for pin, level in zip(cell.inputs, levels):
            measured = ternary.percent_of(values[make_truth_deck.sample_name(pin, number)], vdd)
            if abs(measured - level) > INPUT_MATCH_PCT:
                raise BenchError(f"step {number}: {pin} sat at {measured:.2f}% of VDD where the vectors put {level:g}%; "
                                 f"the deck is not the one that benches/make_truth_deck.py writes")
        expected = table[tuple(ternary.read_input(level) for level in levels)]
        for pin, trit in expected.items():
            percent = ternary.percent_of(values[make_truth_deck.sample_name(pin, number)], vdd)
            meant[trit].append(percent)
            if ternary.read_input(percent) == trit:
                seen.add(trit)
            else:
                errors += 1
        if model[number - 1] != expected:
            errors += 1

    given = {trit for outputs in table.values() for trit in outputs.values()}
    expected_levels = {trit for trit in ternary.TRITS if meant[trit]}
    if given - expected_levels:
        raise BenchError(f"the vectors never expect level {min(given - expected_levels)}, which {name} can give")

    figures = {"errors": errors}
    if meant[0]:
        figures["low_max_pct"] = max(meant[0])
    if meant[1]:
        figures["mid_dev_pct"] = max(abs(percent - ternary.NOMINAL_PCT[1]) for percent in meant[1])
    if meant[2]:
        figures["high_min_pct"] = min(meant[2])
    return figures, sorted(expected_levels - seen)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(description="Judges one run of a cell's truth bench.")
    parser.add_argument("cell")
    args = parser.parse_args(argv)

    try:
        if not environ.get("SIGNOFF_DIR"):
            raise BenchError("SIGNOFF_DIR is not set, so there is no run folder to read")
        folder = Path(environ["SIGNOFF_DIR"])
        cell = ternary.cell(args.cell)
        steps = make_truth_deck.vectors(args.cell)
        names = ["vdd"] + [make_truth_deck.sample_name(pin, number)
                           for number in range(1, len(steps) + 1) for pin in [*cell.inputs, *cell.outputs]]
        values = read_samples(folder / make_truth_deck.sample_file(args.cell), names)
        vdd = supply(values, environ)
        model = run_model(args.cell, steps, folder)
        figures, missing = judge(args.cell, values, vdd, model)
    except (BenchError, ValueError) as error:
        print(f"truth_post: {error}", file=sys.stderr)
        return 1

    print(f"truth_post: {args.cell}, {len(steps)} steps, VDD {vdd:g} V as the deck wrote it")
    for key, value in figures.items():
        print(f"{key} = {value}" if key == "errors" else f"{key} = {value:.6f}")
    if missing:
        print(f"truth_post: no settled output reads as level {missing[0]}, which the vectors expect", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
