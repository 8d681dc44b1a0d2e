import itertools
import random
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

# Every code of A, the unused 11 and unknown ones included, with the output as literal values.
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


# STI AGAINST LITERAL VALUES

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


# FLIP-FLOP

FLIP_FLOP_PINS = ("D", "CLK", "SET_B", "RESET_B", "Q")


def flip_flop_bench(steps, power=False):
    """A bench that holds each (D, CLK, SET_B, RESET_B) for 10 ns and prints every pin at its end."""
    ports = ", ".join(f".{pin}({pin})" for pin in FLIP_FLOP_PINS) + (SUPPLIES if power else "")
    shown = " ".join(f"{pin}=%b" for pin in FLIP_FLOP_PINS)
    lines = [f"        D = 2'b{d}; CLK = 1'b{clk}; SET_B = 1'b{set_b}; RESET_B = 1'b{reset_b}; "
             f"#10 $display(\"{shown}\", {', '.join(FLIP_FLOP_PINS)});" for d, clk, set_b, reset_b in steps]
    return "\n".join([
        "`timescale 1ns / 1ps",
        "module bench;",
        "    reg  [1:0] D;",
        "    reg        CLK, SET_B, RESET_B;",
        "    wire [1:0] Q;",
        f"    tdffrs dut ({ports});",
        "    initial begin",
        *lines,
        "        $finish;",
        "    end",
        "endmodule",
        "",
    ])


def defined(steps):
    """Q's code after each step from ternary.tdffrs, 'xx' where it rests on a D code that holds no trit."""
    codes, stored, clock = [], None, None
    for d, clk, set_b, reset_b in steps:
        rising = clock == "0" and clk == "1"
        stored = ternary.tdffrs(stored, ternary.from_code(d), rising, int(set_b), int(reset_b))
        codes.append("xx" if stored is None else ternary.to_code(stored))
        clock = clk
    return codes


def q_codes(folder, steps, power=False):
    shown = simulate(folder, flip_flop_bench(steps, power), defines=["USE_POWER_PINS"] if power else ())
    assert len(shown) == len(steps)
    return [line["Q"] for line in shown]


def stored(level):
    """Steps that leave Q at a trit's code with CLK high: reset, then a rising edge that takes the code."""
    code = ternary.to_code(level)
    return [("00", "1", "1", "0"), (code, "0", "1", "1"), (code, "1", "1", "1")]


@pytest.mark.parametrize("power", [False, True])
def test_flip_flop_takes_every_code_from_every_level(tmp_path, power):
    steps, checked = [], []
    for level in ternary.TRITS:
        for code in EVERY_CODE:
            steps += stored(level) + [(code, "1", "1", "1"), (code, "0", "1", "1"), (code, "1", "1", "1")]
            checked.append((len(steps) - 1, code))
    shown = q_codes(tmp_path, steps, power)
    for position, code in checked:
        assert shown[position] == ("xx" if ternary.from_code(code) is None else code), (position, code)


def test_flip_flop_ignores_d_away_from_the_rising_edge(tmp_path):
    steps = stored(1) + [("10", "1", "1", "1"), ("00", "0", "1", "1"), ("10", "0", "1", "1"), ("11", "0", "1", "1")]
    assert q_codes(tmp_path, steps)[2:] == ["01"] * 5


@pytest.mark.parametrize("level", ternary.TRITS)
@pytest.mark.parametrize("clock", ["0", "1"])
def test_set_and_reset_act_without_an_edge(tmp_path, level, clock):
    code = ternary.to_code(level)
    steps = stored(level) + [(code, clock, "1", "1"),
                             (code, clock, "0", "1"), (code, clock, "1", "1"),
                             (code, clock, "1", "0"), (code, clock, "1", "1")]
    assert q_codes(tmp_path, steps)[3:] == [code, "10", "10", "00", "00"]


def test_reset_wins_and_each_release_order(tmp_path):
    steps = stored(1) + [
        ("01", "1", "0", "0"), ("01", "0", "0", "0"), ("01", "1", "0", "0"),
        ("01", "1", "0", "1"), ("01", "1", "1", "1"),
        ("01", "0", "0", "0"), ("01", "0", "1", "0"), ("01", "0", "1", "1"), ("01", "1", "1", "1"),
    ]
    assert q_codes(tmp_path, steps)[3:] == ["00", "00", "00", "10", "10", "00", "00", "00", "01"]


@pytest.mark.parametrize("pin", ["SET_B", "RESET_B"])
def test_unknown_control_gives_unknown_q(tmp_path, pin):
    known = ("10", "1", "1", "1")
    unknown = tuple("x" if name == pin else value for name, value in zip(FLIP_FLOP_PINS, known))
    shown = q_codes(tmp_path, stored(2) + [known, unknown, known])
    assert shown[3:] == ["10", "xx", "xx"]


@pytest.mark.parametrize("before, after, code, q", [
    ("0", "x", "01", "xx"), ("x", "1", "01", "xx"), ("0", "x", "10", "10"), ("1", "x", "01", "10"),
])
def test_clock_edge_through_x(tmp_path, before, after, code, q):
    # Q starts at 2, so an edge that may or may not have happened leaves it known only where D is also 2.
    steps = stored(2) + [(code, before, "1", "1"), (code, after, "1", "1")]
    assert q_codes(tmp_path, steps)[-1] == q


def test_flip_flop_against_the_definition(tmp_path):
    # A fixed seed keeps the walk the same on every run.
    pick = random.Random(3)
    steps = [("00", "0", "1", "0")]
    for _ in range(600):
        steps.append((pick.choice(["00", "01", "10", "11"]), pick.choice("01"),
                      pick.choice("0111"), pick.choice("0111")))
    assert q_codes(tmp_path, steps) == defined(steps)
