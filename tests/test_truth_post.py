import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "truth"
POST = ROOT / "benches" / "truth_post.py"

sys.path.insert(0, str(ROOT / "benches"))

import make_truth_deck  # noqa: E402
import ternary  # noqa: E402
import truth_post  # noqa: E402


# HELPERS

def clean_text(name="sti"):
    return (CASES / f"{name}_clean.samples").read_text()


def with_value(text, name, volts):
    line = re.compile(rf"(?m)^{name} .*$")
    assert line.search(text), name
    return line.sub(f"{name:<20}=  {volts:.6e}", text)


def value(text, name):
    return float(re.search(rf"(?m)^{name}\s*=\s*(\S+)$", text)[1])


def run_post(folder, vdd="1.8", path=None, name="sti"):
    environ = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    if path is not None:
        environ["PATH"] = str(path)
    done = subprocess.run([sys.executable, str(POST), name], cwd=ROOT, env=environ, capture_output=True, text=True)
    figures = {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stderr


def post_on(tmp_path, text, name="sti", **options):
    (tmp_path / f"{name}_truth.samples").write_text(text)
    return run_post(tmp_path, name=name, **options)


# CLEAN RUN

def test_clean_case(tmp_path):
    code, figures, _ = post_on(tmp_path, clean_text())
    assert code == 0
    assert figures["errors"] == 0
    assert figures["low_max_pct"] == pytest.approx(1.5, abs=1e-4)
    assert figures["mid_dev_pct"] == pytest.approx(2.5, abs=1e-4)

    # The lowest level-2 output of the case is y_9 at 1.779 V, of VDD 1.8 V.
    assert figures["high_min_pct"] == pytest.approx(100 * 1.779 / 1.8, abs=1e-4)


# WORST OF EACH LEVEL, EITHER ORDER

@pytest.mark.parametrize("figure, worst, other, percent", [
    ("high_min_pct", "y_9", "y_13", 100 * 1.779 / 1.8),
    ("mid_dev_pct", "y_19", "y_4", 100 * (0.9 - 0.855) / 1.8),
    ("low_max_pct", "y_24", "y_10", 100 * 0.027 / 1.8),
])
def test_worst_in_either_order(tmp_path, figure, worst, other, percent):
    text = clean_text()
    assert value(text, worst) != value(text, other)
    swapped = with_value(with_value(text, worst, value(text, other)), other, value(text, worst))
    assert post_on(tmp_path, text)[1][figure] == pytest.approx(percent, abs=1e-5)
    assert post_on(tmp_path, swapped)[1][figure] == pytest.approx(percent, abs=1e-5)


def test_mid_deviation_counts_either_side(tmp_path):
    _, figures, _ = post_on(tmp_path, with_value(clean_text(), "y_8", 0.95))
    assert figures["mid_dev_pct"] == pytest.approx(100 * 0.05 / 1.8, abs=1e-4)


# OUTPUTS OUTSIDE THE BANDS

def test_output_outside_every_band_is_an_error(tmp_path):
    code, figures, _ = post_on(tmp_path, (CASES / "sti_outside_band.samples").read_text())
    assert code == 0
    assert figures["errors"] == 1


@pytest.mark.parametrize("volts, errors", [(0.63 - 1e-4, 1), (0.63 + 1e-4, 0)])
def test_output_just_past_the_input_band(tmp_path, volts, errors):
    # y_19 is meant as level 1, whose input band starts at 35% of VDD, 0.63 V.
    assert post_on(tmp_path, with_value(clean_text(), "y_19", volts))[1]["errors"] == errors


def test_level_never_reached_fails(tmp_path):
    text = clean_text()
    for number in range(1, len(make_truth_deck.vectors("sti")) + 1):
        text = with_value(text, f"y_{number}", 0.9)
    code, figures, message = post_on(tmp_path, text)
    assert code == 1
    assert "no settled output reads as level 0" in message


# BROKEN SAMPLE FILES

def test_missing_file_fails(tmp_path):
    code, figures, message = run_post(tmp_path)
    assert code == 1 and "no sample file" in message and not figures


@pytest.mark.parametrize("case, words", [("sti_garbled.samples", "cannot read"), ("sti_short.samples", "lacks 2 of 63")])
def test_broken_case_fails(tmp_path, case, words):
    code, figures, message = post_on(tmp_path, (CASES / case).read_text())
    assert code == 1 and words in message and not figures


@pytest.mark.parametrize("change, words", [
    (lambda text: text + "y_3 = 1.8\n", "given twice"),
    (lambda text: text + "y_32 = 1.8\n", "y_32"),
    (lambda text: text.replace("vdd = 1.8", "vdd = nan"), "cannot read"),
])
def test_bad_lines_fail(tmp_path, change, words):
    code, _, message = post_on(tmp_path, change(clean_text()))
    assert code == 1 and words in message


@pytest.mark.parametrize("shift, code", [(0.011, 1), (0.009, 0)])
def test_input_off_its_level(tmp_path, shift, code):
    # a_4 is the 35% step, 0.63 V. The limit is 1% of VDD, 18 mV.
    assert post_on(tmp_path, with_value(clean_text(), "a_4", 0.63 + shift * 1.8))[0] == code


@pytest.mark.parametrize("vdd, code", [("1.8011", 1), ("1.8009", 0), ("1.6", 1)])
def test_deck_vdd_against_the_corner(tmp_path, vdd, code):
    assert post_on(tmp_path, clean_text(), vdd=vdd)[0] == code


def test_run_folder_unset_fails():
    environ = {key: text for key, text in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST), "sti"], cwd=ROOT, env=environ, capture_output=True, text=True)
    assert done.returncode == 1 and "SIGNOFF_DIR" in done.stderr


# VERILOG MODEL IN THE BENCH

def test_icarus_missing_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    code, figures, message = post_on(tmp_path, clean_text(), path=empty)
    assert code == 1 and "iverilog is not on PATH" in message and not figures


def run_in_process(tmp_path, monkeypatch, capsys, model):
    (tmp_path / "sti_truth.samples").write_text(clean_text())
    (tmp_path / "model.v").write_text(model)
    monkeypatch.setattr(truth_post, "VERILOG", tmp_path / "model.v")
    code = truth_post.main(["sti"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    output = capsys.readouterr()
    return code, dict(re.findall(r"(?m)^(\w+) = (\S+)$", output.out)), output.err


def test_wrong_model_counts_errors(tmp_path, monkeypatch, capsys):
    code, figures, _ = run_in_process(tmp_path, monkeypatch, capsys,
                                      "module sti (input [1:0] A, output [1:0] Y);\n    assign Y = A;\nendmodule\n")

    # A model that passes A through is right only where A is 1.
    wrong = sum(1 for (level,) in make_truth_deck.vectors("sti") if ternary.read_input(level) != 1)
    assert code == 0
    assert int(figures["errors"]) == wrong


def test_model_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    code, figures, message = run_in_process(tmp_path, monkeypatch, capsys, "module sti (input [1:0] A\n")
    assert code == 1 and "iverilog failed" in message and not figures


# DECK

def test_walk_covers_every_move():
    walk = [level for (level,) in make_truth_deck.vectors("sti")]
    moves = set(zip(walk, walk[1:]))
    nominal = {0.0, 50.0, 100.0}
    edges = {15.0, 35.0, 65.0, 85.0}
    wanted = {(start, end) for start in nominal for end in nominal if start != end}
    wanted |= {(start, edge) for start in nominal for edge in edges} | {(edge, end) for edge in edges for end in nominal}
    assert moves == wanted
    assert len(walk) == len(wanted) + 1


def test_deck_samples_every_step():
    deck = make_truth_deck.deck("sti")
    steps = len(make_truth_deck.vectors("sti"))
    assert len(re.findall(r"(?m)^meas tran y_\d+ find v\(y\)", deck)) == steps
    assert f"at={steps * make_truth_deck.step_ns('sti')}n" in deck
    assert re.search(r"(?m)^tran \S+ \S+ 0 20p$", deck)


# HALF ADDER

def test_half_adder_clean_case(tmp_path):
    code, figures, _ = post_on(tmp_path, clean_text("tha"), name="tha")
    assert code == 0
    assert figures["errors"] == 0

    # The level-1 output furthest from VMID is the carry c_21 at 0.846 V, 54 mV below 0.9 V of VDD 1.8 V.
    assert figures["mid_dev_pct"] == pytest.approx(100 * 0.054 / 1.8, abs=1e-4)


@pytest.mark.parametrize("figure, worst, other, percent", [
    ("low_max_pct", "c_17", "s_13", 100 * 0.036 / 1.8),
    ("mid_dev_pct", "c_21", "s_20", 100 * (0.9 - 0.846) / 1.8),
    ("high_min_pct", "s_29", "s_10", 100 * 1.764 / 1.8),
])
def test_half_adder_worst_in_either_order(tmp_path, figure, worst, other, percent):
    text = clean_text("tha")
    assert value(text, worst) != value(text, other)
    swapped = with_value(with_value(text, worst, value(text, other)), other, value(text, worst))
    assert post_on(tmp_path, text, name="tha")[1][figure] == pytest.approx(percent, abs=1e-5)
    assert post_on(tmp_path, swapped, name="tha")[1][figure] == pytest.approx(percent, abs=1e-5)


def test_half_adder_outside_band_is_an_error(tmp_path):
    code, figures, _ = post_on(tmp_path, (CASES / "tha_outside_band.samples").read_text(), name="tha")
    assert code == 0
    assert figures["errors"] == 1


@pytest.mark.parametrize("sample", ["c_21", "c_17"])
def test_carry_reading_two_is_an_error(tmp_path, sample):
    # c_21 is meant as 1 and c_17 as 0. The carry never takes 2, so 1.62 V, 90% of VDD, is wrong for both.
    code, figures, _ = post_on(tmp_path, with_value(clean_text("tha"), sample, 1.62), name="tha")
    assert code == 0
    assert figures["errors"] == 1


def test_carry_meant_as_one_counts_in_the_middle_figure(tmp_path):
    _, figures, _ = post_on(tmp_path, with_value(clean_text("tha"), "c_21", 1.62), name="tha")
    assert figures["mid_dev_pct"] == pytest.approx(100 * 0.72 / 1.8, abs=1e-4)


@pytest.mark.parametrize("case, words", [
    ("tha_garbled.samples", "cannot read"), ("tha_short.samples", "lacks 4 of 193"),
])
def test_half_adder_broken_case_fails(tmp_path, case, words):
    code, figures, message = post_on(tmp_path, (CASES / case).read_text(), name="tha")
    assert code == 1 and words in message and not figures


def test_half_adder_missing_file_fails(tmp_path):
    code, figures, message = run_post(tmp_path, name="tha")
    assert code == 1 and "no sample file" in message and not figures


def test_half_adder_wrong_model_counts_errors(tmp_path, monkeypatch, capsys):
    (tmp_path / "tha_truth.samples").write_text(clean_text("tha"))
    (tmp_path / "model.v").write_text("module tha (input [1:0] A, input [1:0] B, output [1:0] S, output [1:0] C);\n"
                                      "    assign S = A;\n    assign C = 2'b00;\nendmodule\n")
    monkeypatch.setattr(truth_post, "VERILOG", tmp_path / "model.v")
    code = truth_post.main(["tha"], {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.8"})
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", capsys.readouterr().out))

    # A model whose sum follows A and whose carry stays 0 is right only where B is 0.
    table = ternary.truth_table("tha")
    wrong = 0
    for levels in make_truth_deck.vectors("tha"):
        a, b = (ternary.read_input(level) for level in levels)
        wrong += table[(a, b)] != {"S": a, "C": 0}
    assert code == 0
    assert 0 < wrong < len(make_truth_deck.vectors("tha"))
    assert int(figures["errors"]) == wrong


# MINIMUM

def test_minimum_clean_case(tmp_path):
    code, figures, _ = post_on(tmp_path, clean_text("tmin"), name="tmin")
    assert code == 0
    assert figures["errors"] == 0

    # The lowest level-2 output of the case is y_39 at 1.7993 V.
    assert figures["high_min_pct"] == pytest.approx(100 * 1.7993 / 1.8, abs=1e-4)


@pytest.mark.parametrize("sample, volts, errors", [
    ("y_2", 0.85 * 1.8 - 1e-4, 1), ("y_2", 0.85 * 1.8 + 1e-4, 0),
    ("y_1", 0.15 * 1.8 + 1e-4, 1), ("y_1", 0.15 * 1.8 - 1e-4, 0),
])
def test_minimum_output_just_past_the_input_band(tmp_path, sample, volts, errors):
    # y_2 is meant as level 2 and y_1 as level 0.
    assert post_on(tmp_path, with_value(clean_text("tmin"), sample, volts), name="tmin")[1]["errors"] == errors
