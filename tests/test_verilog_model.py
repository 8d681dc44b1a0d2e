import itertools
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "verilog" / "optern.v"

sys.path.insert(0, str(ROOT / "benches"))

import ternary  # noqa: E402

# Every code of A, the unused 11 and unknown ones included, with the output worked out by hand.
STI_CODES = {
    "00": "10",
    "01": "01",
    "10": "00",
    "11": "xx",
    "xx": "xx",
    "0x": "xx",
    "x1": "xx",
    "zz": "xx",
    "1z": "xx",
}

# Both bits of a code over 0, 1, x and z.
EVERY_CODE = ["".join(bits) for bits in itertools.product("01xz", repeat=2)]

SUPPLIES = ", .VDD(1'b1), .VSS(1'b0), .VMID(1'b1), .VPB(1'b1), .VNB(1'b0)"


def simulate(folder, bench, defines=()):
    """[{pin: bits}], one per line the bench prints as 'PIN=bits ...'."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    source = folder / "bench.v"
    source.write_text(bench)
    program = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-o", str(program),
                               str(source), str(MODEL)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    return [dict(re.findall(r"(\w+)=(\S+)", line)) for line in ran.stdout.splitlines() if "=" in line]


def bench(name, steps, power=False):
    cell = ternary.cell(name)
    pins = [*cell.inputs, *cell.outputs]
    ports = ", ".join(f".{pin}({pin})" for pin in pins) + (SUPPLIES if power else "")
    shown = " ".join(f"{pin}=%b" for pin in pins)
    lines = []
    for codes in steps:
        assignments = " ".join(f"{pin} = 2'b{code};" for pin, code in zip(cell.inputs, codes))
        lines.append(f"        {assignments} #1 $display(\"{shown}\", {', '.join(pins)});")
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        *(f"    reg  [1:0] {pin};" for pin in cell.inputs),
        *(f"    wire [1:0] {pin};" for pin in cell.outputs),
        f"    {name} dut ({ports});",
        "    initial begin",
        *lines,
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


# STI BY HAND

def test_sti_every_code(tmp_path):
    shown = simulate(tmp_path, bench("sti", [(code,) for code in STI_CODES]))
    assert {line["A"]: line["Y"] for line in shown} == STI_CODES


def test_sti_with_power_pins(tmp_path):
    shown = simulate(tmp_path, bench("sti", [(code,) for code in STI_CODES], power=True), defines=["USE_POWER_PINS"])
    assert {line["A"]: line["Y"] for line in shown} == STI_CODES


# EVERY CELL AGAINST ITS TRUTH TABLE

@pytest.mark.parametrize("name", ["sti", "tmin", "tha"])
@pytest.mark.parametrize("power", [False, True])
def test_every_code_against_the_table(tmp_path, name, power):
    cell = ternary.cell(name)
    steps = list(itertools.product(EVERY_CODE, repeat=len(cell.inputs)))
    shown = simulate(tmp_path, bench(name, steps, power), defines=["USE_POWER_PINS"] if power else ())
    assert len(shown) == len(steps)
    for codes, line in zip(steps, shown):
        given = dict(zip(cell.inputs, codes))
        assert {pin: line[pin] for pin in cell.inputs} == given
        assert {pin: line[pin] for pin in cell.outputs} == ternary.model_codes(name, given), given


def test_half_adder_carry_never_two(tmp_path):
    steps = list(itertools.product(EVERY_CODE, repeat=2))
    assert all(line["C"] != "10" for line in simulate(tmp_path, bench("tha", steps)))


def test_model_starts_with_one_sentence():
    first = MODEL.read_text().split("\n")[0]
    assert re.fullmatch(r"// [A-Z][^.]*\.", first)
