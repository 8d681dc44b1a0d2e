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
import tdffrs_post  # noqa: E402
import truth_post  # noqa: E402

# The clean case is the sample file of `signoff sim signoff/optern.toml tdffrs_truth --corner ss --schematic`.
VDD = 1.6
STEPS = make_tdffrs_deck.vectors()
LEVELS = make_tdffrs_deck.expected(STEPS)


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
    return done.returncode, figures, done.stderr


def post_on(tmp_path, text, **options):
    (tmp_path / "tdffrs_truth.samples").write_text(text)
    return run_post(tmp_path, **options)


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
