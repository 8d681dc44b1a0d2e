import bisect
import functools
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "truth"
POST = ROOT / "benches" / "tdffrs_post.py"

sys.path.insert(0, str(ROOT / "benches"))

import make_tdffrs_deck  # noqa: E402
import make_truth_deck  # noqa: E402
import tdffrs_post  # noqa: E402
import ternary  # noqa: E402
import truth_post  # noqa: E402

# The clean case is the sample file of `signoff sim signoff/optern.toml tdffrs_truth --corner ss --schematic`, run
# on the first schematic with steps of 60 ns. The post reads no time from the samples but the clock edges and Q's
# crossings, so the case still serves the deck's later steps.
VDD = 1.6
STEPS = make_tdffrs_deck.vectors()
LEVELS = make_tdffrs_deck.expected(STEPS)

# The waveform is drawn here from the vectors. Each input ramps over the deck's ramp at the start of each step that
# changes it. Where Q moves, it leaves the ramp's end for a point 1% of VDD short of its new level, reached 2 ns after
# the input edge, and gets there 0.1 ns later, so it enters the 0.1% band 0.09 ns after that point. In the clean
# waveform Q takes 12 ns to that point at step 50, the capture of D at 65% of VDD with Q at 2, and 10 ns at step 17,
# the capture of D at 50% with Q at 2. The swapped waveform gives each step the other's time.
RAMP_NS = make_truth_deck.RAMP_PS / 1000
STARTS_NS = make_tdffrs_deck.starts_ns(STEPS)
STEP_NS = make_tdffrs_deck.STEP_NS
SETTLE_NS = 2.0
CLEAN = ((50, 12.0), (17, 10.0))
SWAPPED = ((50, 10.0), (17, 12.0))


# HELPERS

def clean_text():
    return (CASES / "tdffrs_clean.samples").read_text()


def with_value(text, name, volts):
    line = re.compile(rf"(?m)^{name} .*$")
    assert line.search(text), name
    return line.sub(f"{name:<20}=  {volts:.6e}", text)


def without(text, name):
    line = re.compile(rf"(?m)^{name} .*\n")
    assert line.search(text), name
    return line.sub("", text)


def value(text, name):
    return float(re.search(rf"(?m)^{name}\s*=\s*(\S+)$", text)[1])


def run_post(folder, vdd=str(VDD), path=None):
    environ = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    if path is not None:
        environ["PATH"] = str(path)
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environ, capture_output=True, text=True)
    figures = {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


def post_on(tmp_path, text, wave=None, **options):
    (tmp_path / "tdffrs_truth.samples").write_text(text)
    (tmp_path / make_tdffrs_deck.waveform_file()).write_text(waveform_text() if wave is None else wave)
    return run_post(tmp_path, **options)


# WAVEFORM

def interpolated(points, time):
    times = [t for t, _ in points]
    k = bisect.bisect_right(times, time)
    if k == 0 or k == len(points):
        return points[min(k, len(points) - 1)][1]
    (t0, v0), (t1, v1) = points[k - 1], points[k]
    return v0 + (v1 - v0) * (time - t0) / (t1 - t0)


def q_breakpoints(slow):
    """(ns, % of VDD) of Q, settling as the clean waveform has it but at the steps in slow."""
    levels = [ternary.NOMINAL_PCT[trit] for trit in LEVELS]
    points = [(0.0, levels[0])]
    for number in range(2, len(STEPS) + 1):
        old, new = levels[number - 2], levels[number - 1]
        if old != new:
            start = STARTS_NS[number - 1]
            reached = start + RAMP_NS / 2 + dict(slow).get(number, SETTLE_NS)
            short = new + (1.0 if old > new else -1.0)
            points += [(start + RAMP_NS, old), (reached, short), (reached + 0.1, new)]
    return points


def input_breakpoints(pin):
    levels = [getattr(step, pin.lower()) for step in STEPS]
    points = [(0.0, levels[0])]
    for number in range(2, len(STEPS) + 1):
        if levels[number - 1] != levels[number - 2]:
            start = STARTS_NS[number - 1]
            points += [(start, levels[number - 2]), (start + RAMP_NS, levels[number - 1])]
    return points


@functools.lru_cache(maxsize=None)
def waveform_text(slow=CLEAN, extra=(), vdd=VDD):
    """The deck's waveform file, extra holding (vector, ns, % of VDD) points added to its vectors."""
    points = {"v(vdd)": [(0.0, 100.0)], "v(q)": q_breakpoints(slow)}
    for pin in make_tdffrs_deck.PINS[:-1]:
        points[f"v({pin.lower()})"] = input_breakpoints(pin)
    for vector, time, percent in extra:
        points[vector] = sorted(points[vector] + [(time, percent)])
    stop = make_tdffrs_deck.stop_ns(STEPS)
    times = sorted({time for column in points.values() for time, _ in column} | {stop})
    columns = make_tdffrs_deck.vectors_written()
    lines = [" ".join(["time"] + columns)]
    for time in times:
        row = [time * 1e-9] + [vdd * interpolated(points[vector], time) / 100 for vector in columns]
        lines.append(" " + " ".join(f"{number: .12e}" for number in row))
    return "\n".join(lines) + "\n"


def excursion(time, level, offset):
    """Points that take Q offset % of VDD off level at time, flat 0.1 ns either side."""
    return (("v(q)", time - 0.1, level), ("v(q)", time, level + offset), ("v(q)", time + 0.1, level))


def edge_ns(number):
    return STARTS_NS[number - 1] + RAMP_NS / 2


def percent(volts):
    return 100 * volts / VDD


def at_percent(pct):
    return VDD * pct / 100


# CLEAN RUN

def test_clean_case(tmp_path):
    code, figures, _ = post_on(tmp_path, clean_text())
    assert code == 0
    assert figures["errors"] == 0
    assert figures["low_max_pct"] == pytest.approx(percent(6.945992e-05), abs=1e-6)
    assert figures["mid_dev_pct"] == pytest.approx(percent(0.8009337 - 0.8), abs=1e-6)
    assert figures["high_min_pct"] == pytest.approx(percent(1.599867), abs=1e-6)

    # Q from 0 to 1 last crosses VDD/4 at 422.1418 ns, and CLK crosses VDD/2 at 420.1 ns.
    assert figures["clk_to_q_0_1_ps"] == pytest.approx(2041.8, abs=0.05)
    assert {name for name in figures if name.startswith("clk_to_q_")} == {
        f"clk_to_q_{before}_{after}_ps" for before in range(3) for after in range(3) if before != after}


# WORST OF EACH LEVEL, EITHER ORDER

@pytest.mark.parametrize("figure, worst, other, pct", [
    ("low_max_pct", "q_100", "q_134", percent(6.945992e-05)),
    ("mid_dev_pct", "q_152", "q_159", percent(0.8009337 - 0.8)),
    ("high_min_pct", "q_175", "q_114", percent(1.599867)),
])
def test_worst_in_either_order(tmp_path, figure, worst, other, pct):
    text = clean_text()
    assert value(text, worst) != value(text, other)
    assert LEVELS[int(worst[2:]) - 1] == LEVELS[int(other[2:]) - 1]
    swapped = with_value(with_value(text, worst, value(text, other)), other, value(text, worst))
    assert post_on(tmp_path, text)[1][figure] == pytest.approx(pct, abs=1e-6)
    assert post_on(tmp_path, swapped)[1][figure] == pytest.approx(pct, abs=1e-6)


def test_mid_deviation_counts_either_side(tmp_path):
    _, figures, _ = post_on(tmp_path, with_value(clean_text(), "q_159", 0.8 - 0.002))
    assert figures["mid_dev_pct"] == pytest.approx(percent(0.002), abs=1e-6)


# Q OUTSIDE ITS BAND

@pytest.mark.parametrize("sample, pct, errors", [
    ("q_152", 35.0 - 0.01, 1), ("q_152", 35.0 + 0.01, 0),
    ("q_152", 65.0 + 0.01, 1), ("q_152", 65.0 - 0.01, 0),
    ("q_100", 15.0 + 0.01, 1), ("q_100", 15.0 - 0.01, 0),
    ("q_175", 85.0 - 0.01, 1), ("q_175", 85.0 + 0.01, 0),
])
def test_q_just_past_the_input_band(tmp_path, sample, pct, errors):
    # q_152 is meant as level 1, q_100 as 0 and q_175 as 2.
    code, figures, _ = post_on(tmp_path, with_value(clean_text(), sample, at_percent(pct)))
    assert code == 0
    assert figures["errors"] == errors


@pytest.mark.parametrize("sample, pct, figure, shown", [
    ("q_100", 5.01, "low_max_pct", 5.01),
    ("q_152", 55.01, "mid_dev_pct", 5.01),
    ("q_175", 94.99, "high_min_pct", 94.99),
])
def test_q_just_past_the_output_band(tmp_path, sample, pct, figure, shown):
    # Inside the input band Q is no error, but its figure lies past the 5% that its row allows.
    code, figures, _ = post_on(tmp_path, with_value(clean_text(), sample, at_percent(pct)))
    assert code == 0 and figures["errors"] == 0
    assert figures[figure] == pytest.approx(shown, abs=1e-3)


def test_q_at_the_wrong_level(tmp_path):
    code, figures, _ = post_on(tmp_path, with_value(clean_text(), "q_152", VDD))
    assert code == 0
    assert figures["errors"] == 1
    assert figures["mid_dev_pct"] == pytest.approx(50.0, abs=1e-6)


# STORAGE NODES

def storage_sample(node, level):
    number = next(number for number, step in enumerate(STEPS, start=1)
                  if step.probe == node and LEVELS[number - 1] == level)
    return f"{node}_{number}"


@pytest.mark.parametrize("node", ["master_store", "slave_store"])
@pytest.mark.parametrize("level, inside, outside", [(0, 4.99, 5.01), (1, 54.99, 55.01), (1, 45.01, 44.99),
                                                    (2, 95.01, 94.99)])
def test_storage_node_just_past_the_output_band(tmp_path, node, level, inside, outside):
    sample = storage_sample(node, level)
    assert post_on(tmp_path, with_value(clean_text(), sample, at_percent(inside)))[1]["errors"] == 0
    code, figures, _ = post_on(tmp_path, with_value(clean_text(), sample, at_percent(outside)))
    assert code == 0 and figures["errors"] == 1


def test_storage_node_stays_out_of_the_level_figures(tmp_path):
    _, figures, _ = post_on(tmp_path, with_value(clean_text(), storage_sample("master_store", 0), at_percent(4.9)))
    assert figures["low_max_pct"] == pytest.approx(percent(6.945992e-05), abs=1e-6)


# BROKEN RUNS

def test_missing_file_fails(tmp_path):
    code, figures, message = run_post(tmp_path)
    assert code == 1 and "no sample file" in message and not figures


@pytest.mark.parametrize("case, words", [
    ("tdffrs_garbled.samples", "cannot read"),
    ("tdffrs_short.samples", "lacks 12 of 945"),
])
def test_broken_case_fails(tmp_path, case, words):
    code, figures, message = post_on(tmp_path, (CASES / case).read_text())
    assert code == 1 and words in message and not figures


@pytest.mark.parametrize("name", ["q_57", "master_store_127", "clock_edge_2_1", "d_3", "vdd"])
def test_missing_sample_fails(tmp_path, name):
    code, figures, message = post_on(tmp_path, without(clean_text(), name))
    assert code == 1 and "lacks 1 of 945" in message and not figures


@pytest.mark.parametrize("change, words", [
    (lambda text: text + "q_3 = 1.6\n", "given twice"),
    (lambda text: text + "q_179 = 1.6\n", "q_179"),
    (lambda text: text + "q_crossing_0_0 = 1e-7\n", "q_crossing_0_0"),
    (lambda text: text.replace("vdd = 1.6", "vdd = nan"), "cannot read"),
])
def test_bad_lines_fail(tmp_path, change, words):
    code, figures, message = post_on(tmp_path, change(clean_text()))
    assert code == 1 and words in message and not figures


@pytest.mark.parametrize("sample, volts, code", [
    ("d_48", at_percent(65.0 + 1.1), 1), ("d_48", at_percent(65.0 + 0.9), 0),
    ("clk_5", at_percent(50.0), 1), ("reset_b_1", VDD, 1),
])
def test_input_off_its_level(tmp_path, sample, volts, code):
    # D is at 65% of VDD from step 48. The limit is 1% of VDD.
    assert STEPS[47].d == 65.0
    assert post_on(tmp_path, with_value(clean_text(), sample, volts))[0] == code


@pytest.mark.parametrize("vdd, code", [("1.6011", 1), ("1.6009", 0), ("1.8", 1)])
def test_deck_vdd_against_the_corner(tmp_path, vdd, code):
    assert post_on(tmp_path, clean_text(), vdd=vdd)[0] == code


def test_run_folder_unset_fails():
    environ = {key: text for key, text in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr


# CLOCK TO Q

def test_missing_crossing_without_an_error_fails(tmp_path):
    code, figures, message = post_on(tmp_path, without(clean_text(), "q_crossing_1_2"))
    assert code == 1 and "never crossed between levels 1 and 2" in message and not figures


def test_missing_crossing_beside_an_error_is_said(tmp_path):
    # The capture of 2 from 1 is the one timed at that transition; Q left at 1 there never crossed.
    number = next(number for number, moved in make_tdffrs_deck.timed_transitions(STEPS).items() if moved == (1, 2))
    text = with_value(without(clean_text(), "q_crossing_1_2"), f"q_{number}", 0.8)
    code, figures, message = post_on(tmp_path, text)
    assert code == 0 and figures["errors"] == 1
    assert "clk_to_q_1_2_ps" not in figures and "clk_to_q_2_1_ps" in figures
    assert "never crossed between levels 1 and 2" in message


# VERILOG MODEL IN THE BENCH

def test_icarus_missing_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    code, figures, message = post_on(tmp_path, clean_text(), path=empty)
    assert code == 1 and "iverilog is not on PATH" in message and not figures


def run_in_process(tmp_path, monkeypatch, capsys, model):
    (tmp_path / "tdffrs_truth.samples").write_text(clean_text())
    (tmp_path / make_tdffrs_deck.waveform_file()).write_text(waveform_text())
    (tmp_path / "model.v").write_text(model)
    monkeypatch.setattr(truth_post, "VERILOG", tmp_path / "model.v")
    code = tdffrs_post.main([], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": str(VDD)})
    output = capsys.readouterr()
    return code, dict(re.findall(r"(?m)^(\w+) = (\S+)$", output.out)), output.err


SET_WINS = """module tdffrs (input [1:0] D, input CLK, input SET_B, input RESET_B, output reg [1:0] Q);
    always @(SET_B or RESET_B)
        if (!SET_B) Q = 2'b10;
        else if (!RESET_B) Q = 2'b00;
    always @(posedge CLK)
        if (SET_B && RESET_B) Q <= D;
endmodule
"""


def test_model_where_set_wins_counts_errors(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_in_process(tmp_path, monkeypatch, capsys, SET_WINS)

    # Such a model is wrong exactly where SET_B and RESET_B are both low.
    both_low = sum(1 for step in STEPS if step.set_b == step.reset_b == 0.0)
    assert code == 0
    assert both_low == 4
    assert int(figures["errors"]) == both_low


def test_model_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    code, figures, message = run_in_process(tmp_path, monkeypatch, capsys, "module tdffrs (input [1:0] D\n")
    assert code == 1 and "iverilog failed" in message and not figures


def test_model_bench_drives_each_step():
    bench = tdffrs_post.model_bench(STEPS)
    assert len(re.findall(r"(?m)^        #\d+ \$display\(\"step \d+ Q=%b\", Q\);$", bench)) == len(STEPS)
    assert "D = 2'b00; CLK = 1'b1; SET_B = 1'b1; RESET_B = 1'b0;" in bench.split("\n")[13]


def test_level_never_reached_counts_as_errors(tmp_path):
    text = clean_text()
    for name in re.findall(r"(?m)^(q_\d+) ", text):
        text = with_value(text, name, 0.0)
    code, figures, message = post_on(tmp_path, text)
    assert code == 0
    assert figures["errors"] > 0
    assert "no settled Q reads as level 1" in message


# SETTLING

def with_q_at(text, volts):
    """The waveform with Q held at volts throughout."""
    header, *rows = text.splitlines()
    held = [" " + " ".join(row.split()[:-1] + [f"{volts: .12e}"]) for row in rows]
    return "\n".join([header] + held) + "\n"


def test_clean_settle(tmp_path):
    code, figures, output = post_on(tmp_path, clean_text())
    assert code == 0, output
    assert figures["settle_max_ns"] == pytest.approx(12.09, abs=1e-6)
    assert figures["settle_max_step"] == 50
    assert figures["truth_step_ns"] == STEP_NS
    assert figures["step_margin"] == pytest.approx(STEP_NS / 12.09, abs=1e-6)
    assert "slowest settle at step 50, CLK from 0% to 100% with D at 65% of VDD, Q from level 2 to 1" in output


@pytest.mark.parametrize("slow, step", [(CLEAN, 50), (SWAPPED, 17)])
def test_slowest_settle_in_either_order(tmp_path, slow, step):
    code, figures, output = post_on(tmp_path, clean_text(), waveform_text(slow))
    assert code == 0, output
    assert figures["settle_max_ns"] == pytest.approx(12.09, abs=1e-6)
    assert figures["settle_max_step"] == step


@pytest.mark.parametrize("offset, settle_ns", [(0.1001, 20.0), (0.0999, 12.09)])
def test_settle_band_edge(tmp_path, offset, settle_ns):
    # Q ends step 50 at 50% of VDD; a sample 20 ns after the clock edge just outside its 0.1% band settles there
    wave = waveform_text(extra=excursion(edge_ns(50) + 20, 50.0, offset))
    code, figures, output = post_on(tmp_path, clean_text(), wave)
    assert code == 0, output
    assert figures["settle_max_ns"] == pytest.approx(settle_ns, abs=1e-3)


@pytest.mark.parametrize("reached_ns, above", [(STEP_NS / 2 - 0.1, True), (STEP_NS / 2, False)])
def test_margin_about_twice_the_settle(tmp_path, reached_ns, above):
    # Q enters its band 0.09 ns after the point it reaches, so the first settles 0.01 ns short of half the step
    # and the second 0.09 ns past it.
    code, figures, output = post_on(tmp_path, clean_text(), waveform_text(((50, reached_ns), (17, 10.0))))
    assert code == 0, output
    assert figures["step_margin"] == pytest.approx(STEP_NS / (reached_ns + 0.09), abs=1e-6)
    assert (figures["step_margin"] > 2) == above


def last_master_hold():
    return max(number for number, step in enumerate(STEPS, start=1) if step.probe == "master_store")


@pytest.mark.parametrize("number, settle_ns, step", [(last_master_hold(), 12.09, 50),
                                                    (last_master_hold() + 1, 29.99, last_master_hold() + 1)])
def test_hold_steps_are_not_timed(tmp_path, number, settle_ns, step):
    # An excursion of 1% of VDD 30 ns into the last hold step of the master, and into the falling edge after it
    level = ternary.NOMINAL_PCT[LEVELS[number - 1]]
    wave = waveform_text(extra=excursion(STARTS_NS[number - 1] + 30, level, 1.0))
    code, figures, output = post_on(tmp_path, clean_text(), wave)
    assert code == 0, output
    assert figures["settle_max_ns"] == pytest.approx(settle_ns, abs=1e-6)
    assert figures["settle_max_step"] == step


@pytest.mark.parametrize("shift_pct, code", [(1.01, 1), (0.99, 0)])
def test_waveform_input_off_its_level(tmp_path, shift_pct, code):
    # D is at 65% of VDD through step 49, which moves only CLK; the limit is 1% of VDD
    end = STARTS_NS[49]
    extra = (("v(d)", end - 0.1, 65.0), ("v(d)", end, 65.0 + shift_pct), ("v(d)", end + 0.1, 65.0))
    done, figures, output = post_on(tmp_path, clean_text(), waveform_text(extra=extra))
    assert done == code, output
    if code:
        assert "step 49: D ends at 66.01% of VDD" in output and not figures


@pytest.mark.parametrize("vdd, code", [(1.6011, 1), (1.6009, 0)])
def test_waveform_vdd_against_the_corner(tmp_path, vdd, code):
    assert post_on(tmp_path, clean_text(), waveform_text(vdd=vdd))[0] == code


def test_missing_waveform_fails(tmp_path):
    (tmp_path / "tdffrs_truth.samples").write_text(clean_text())
    code, figures, output = run_post(tmp_path)
    assert code == 1 and "ngspice wrote no tdffrs_truth_waveform.txt" in output and not figures


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("1.600000000000e+00", "1.6x", 1), "cannot read"),
    (lambda text: text.replace(" 0.000000000000e+00\n", " nan\n", 1), "not finite"),
    (lambda text: text.replace("v(q)", "v(qn)"), "has no column v\\(q\\)"),
    (lambda text: "".join(text.splitlines(keepends=True)[:100]), "runs from 0 to"),
    (lambda text: "", "is empty"),
])
def test_garbled_waveform_fails(tmp_path, change, words):
    code, figures, output = post_on(tmp_path, clean_text(), change(waveform_text()))
    assert code == 1 and re.search(words, output) and not figures


def test_q_still_beside_errors_gives_no_margin(tmp_path):
    samples = clean_text()
    for name in re.findall(r"(?m)^(q_\d+) ", samples):
        samples = with_value(samples, name, 0.0)
    code, figures, output = post_on(tmp_path, samples, with_q_at(waveform_text(), 0.0))
    assert code == 0 and figures["errors"] > 0
    assert "step_margin" not in figures and "settle_max_ns" not in figures
    assert "Q never leaves its band, so no settle is timed" in output


def test_q_still_without_errors_fails(tmp_path):
    code, figures, output = post_on(tmp_path, clean_text(), with_q_at(waveform_text(), 0.0))
    assert code == 1 and "Q stays in its band at every step" in output and not figures
