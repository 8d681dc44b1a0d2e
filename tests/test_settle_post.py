import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "settle"
POST = ROOT / "benches" / "settle_post.py"

sys.path.insert(0, str(ROOT / "benches"))

import make_settle_deck  # noqa: E402
import make_truth_deck  # noqa: E402
import settle_post  # noqa: E402

# In the clean case every output that changes leaves the ramp's end for a point 1% of VDD short of its new
# level, reached some time after the input edge, and gets there 0.1 ns later. It enters the 0.1% band 0.09 ns
# after that point. S takes 2 ns to that point and C 1 ns, except S at steps 13 (12 ns) and 29 (10 ns) and C at
# step 31 (8 ns). The swapped case gives steps 13 and 29 each other's time.
VDD = 1.8
STEP_S = make_settle_deck.STEP_NS * 1e-9
COLUMNS = {"a": 2, "b": 3, "s": 4, "c": 5}


# HELPERS

def rows_of(text):
    lines = text.splitlines()
    return lines[0], [[float(field) for field in line.split()] for line in lines[1:]]


def text_of(header, rows):
    return "\n".join([header] + [" " + " ".join(f"{value: .12e}" for value in row) for row in rows]) + "\n"


def with_point(text, time, pin, percent):
    """The case with a sample added at time, every vector interpolated there but pin, set to percent of VDD."""
    header, rows = rows_of(text)
    after = next(k for k, row in enumerate(rows) if row[0] > time)
    before = rows[after - 1]
    share = (time - before[0]) / (rows[after][0] - before[0])
    row = [low + (high - low) * share for low, high in zip(before, rows[after])]
    row[0], row[COLUMNS[pin]] = time, VDD * percent / 100
    return text_of(header, rows[:after] + [row] + rows[after:])


def with_sample(text, time, pin, percent):
    """The case with pin set to percent of VDD in the sample at time."""
    header, rows = rows_of(text)
    (row,) = [row for row in rows if abs(row[0] - time) < 1e-15]
    row[COLUMNS[pin]] = VDD * percent / 100
    return text_of(header, rows)


def with_excursion(text, time, pin, level_pct, offset_pct):
    """The case with pin offset_pct of VDD off level_pct at time, and back on it 0.1 ns later."""
    return with_point(with_point(text, time, pin, level_pct + offset_pct), time + 0.1e-9, pin, level_pct)


def edge(step):
    return (step - 1) * STEP_S + make_truth_deck.RAMP_PS * 0.5e-12


def run_post(folder, vdd="1.8", unset=()):
    environ = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    for name in unset:
        environ.pop(name, None)
    done = subprocess.run([sys.executable, str(POST), "tha"], cwd=ROOT, env=environ, capture_output=True, text=True)
    figures = {name: float(number) for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}
    return done.returncode, figures, done.stdout + done.stderr


def post_on(tmp_path, text, **options):
    (tmp_path / make_settle_deck.output_file("tha")).write_text(text)
    return run_post(tmp_path, **options)


def clean_text():
    return (CASES / "tha_clean.txt").read_text()


# ONE WAVEFORM

@pytest.mark.parametrize("values, settled", [
    ([50.0, 50.0, 50.0], 0.0),
    ([100.0, 51.0, 50.0], 1.9),
    ([0.0, 49.0, 50.0], 1.9),
    ([50.0, 50.2, 50.0], 1.5),
])
def test_settle_time(values, settled):
    assert settle_post.settle_time([0.0, 1.0, 2.0], values, 0.0, 2.0, 0.1) == pytest.approx(settled)


# CLEAN RUN

def test_clean_case(tmp_path):
    code, figures, output = post_on(tmp_path, clean_text())
    assert code == 0, output
    assert figures["settle_s_max_ns"] == pytest.approx(12.09, abs=1e-6)
    assert figures["settle_s_max_step"] == 13
    assert figures["settle_c_max_ns"] == pytest.approx(8.09, abs=1e-6)
    assert figures["settle_c_max_step"] == 31
    assert figures["settle_max_ns"] == pytest.approx(12.09, abs=1e-6)
    assert figures["settle_max_step"] == 13
    assert figures["truth_step_ns"] == 90
    assert figures["step_margin"] == pytest.approx(90 / 12.09, abs=1e-6)
    assert "slowest is S at step 13, from A 100%, B 0% to A 15%, B 0% of VDD" in output


@pytest.mark.parametrize("case, step", [("tha_clean.txt", 13), ("tha_swapped.txt", 29)])
def test_worst_step_in_either_order(tmp_path, case, step):
    code, figures, output = post_on(tmp_path, (CASES / case).read_text())
    assert code == 0, output
    assert figures["settle_max_ns"] == pytest.approx(12.09, abs=1e-6)
    assert figures["settle_max_step"] == step


# LIMITS

@pytest.mark.parametrize("scale, settle_ns", [(1.001, 20.0), (0.999, 12.09)])
def test_band_edge(tmp_path, scale, settle_ns):
    # S ends step 13 at 0; a sample 20 ns after the edge just outside its 0.1% band makes it settle there
    text = with_excursion(clean_text(), edge(13) + 20e-9, "s", 0.0, 0.1 * scale)
    code, figures, output = post_on(tmp_path, text)
    assert code == 0, output
    assert figures["settle_s_max_ns"] == pytest.approx(settle_ns, abs=1e-3)


@pytest.mark.parametrize("into_step_ns, code", [(49.9, 0), (49.95, 1)])
def test_settle_past_half_the_step(tmp_path, into_step_ns, code):
    # The excursion of 1% of VDD enters the band 0.09 ns after its sample; half the step is 50 ns
    text = with_excursion(clean_text(), 12 * STEP_S + into_step_ns * 1e-9, "s", 0.0, 1.0)
    done, figures, output = post_on(tmp_path, text)
    assert done == code, output
    if code:
        assert "step 13: S settles 50.0 ns into its 100 ns" in output and not figures
    else:
        assert figures["settle_max_ns"] == pytest.approx(into_step_ns - 0.01, abs=1e-6)


@pytest.mark.parametrize("shift_pct, code", [(1.01, 1), (0.99, 0)])
def test_input_off_its_level(tmp_path, shift_pct, code):
    # A ends step 13 at 15% of VDD; the limit is 1% of VDD
    assert post_on(tmp_path, with_sample(clean_text(), 13 * STEP_S, "a", 15.0 + shift_pct))[0] == code


@pytest.mark.parametrize("vdd, code", [("1.8011", 1), ("1.8009", 0), ("1.6", 1)])
def test_deck_vdd_against_the_corner(tmp_path, vdd, code):
    assert post_on(tmp_path, clean_text(), vdd=vdd)[0] == code


# BROKEN RUNS

def test_missing_output_fails(tmp_path):
    code, figures, output = run_post(tmp_path)
    assert code == 1 and "ngspice wrote no tha_settle.txt" in output and not figures


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("1.800000000000e+00", "1.8x", 1), "cannot read"),
    (lambda text: text.replace(" 0.000000000000e+00\n", " nan\n", 1), "not finite"),
    (lambda text: text.replace("v(c)", "v(y)"), "has no column v\\(c\\)"),
    (lambda text: "".join(text.splitlines(keepends=True)[:100]), "runs from 0 to"),
    (lambda text: "", "is empty"),
])
def test_garbled_output_fails(tmp_path, change, words):
    code, figures, output = post_on(tmp_path, change(clean_text()))
    assert code == 1 and re.search(words, output) and not figures


def test_run_folder_unset_fails():
    code, figures, output = run_post(CASES, unset=["SIGNOFF_DIR"])
    assert code == 1 and "SIGNOFF_DIR" in output and not figures


# STEP OF THE TRUTH DECK

def test_truth_step_is_the_committed_decks():
    assert settle_post.truth_step_ns("tha") == make_truth_deck.step_ns("tha")


@pytest.mark.parametrize("change, words", [
    (lambda text: text.replace("meas tran a_1 ", "meas tran a_one "), "does not sample a_1"),
    (lambda text: re.sub(r"at=(\d+)n ", r"at=\1 ", text, count=1), "does not sample a_1"),
    (None, "no truth deck"),
])
def test_unreadable_truth_deck_fails(tmp_path, monkeypatch, change, words):
    if change is not None:
        (tmp_path / "tha_truth.sp").write_text(change((ROOT / "benches" / "tha_truth.sp").read_text()))
    monkeypatch.setattr(settle_post, "BENCHES", tmp_path)
    with pytest.raises(settle_post.BenchError, match=words):
        settle_post.truth_step_ns("tha")


# DECK

def test_committed_deck_is_the_generated_one():
    deck = (ROOT / "benches" / "tha_settle.sp").read_text()
    assert deck == make_settle_deck.deck("tha")


def test_deck_walks_the_truth_vectors():
    # The settle deck differs from the truth deck in its step and its analysis, not in its circuit
    walk = make_truth_deck.vectors("tha")
    settle = make_settle_deck.deck("tha")
    truth = make_truth_deck.deck("tha")
    assert "\n".join(make_truth_deck.circuit("tha", walk, make_settle_deck.STEP_NS)) in settle
    assert "\n".join(make_truth_deck.circuit("tha", walk, make_truth_deck.step_ns("tha"))) in truth
    assert re.search(rf"(?m)^tran 10p {len(walk) * make_settle_deck.STEP_NS}.2n 0 20p$", settle)


# AGAINST AN RC

# Cells that low-pass A to S and B to C through 10 kOhm, into 200 fF and 300 fF with the loads' 10 fF each
RC_CELLS = """.subckt tha a b s c vdd vss vmid vpb vnb
rsum a s 10k
csum s vss 180f
rcarry b c 10k
ccarry c vss 280f
.ends
.subckt sti a y vdd vss vmid vpb vnb
cin a vss 10f
rout y vss 1k
.ends
"""


def rc_settle_ns(tau_ns, swing_pct):
    """From the middle of a linear ramp of RAMP_PS into an RC until the output is within 0.1% of VDD."""
    ramp = make_truth_deck.RAMP_PS / 1000
    left = swing_pct / 0.1 * tau_ns / ramp * (1 - math.exp(-ramp / tau_ns))
    return ramp / 2 + tau_ns * math.log(left)


def test_full_swing_into_an_rc(tmp_path):
    body = make_settle_deck.deck("tha")
    (tmp_path / "rc.sp").write_text(f"rc settle\n.param vdd={VDD}\n{RC_CELLS}{body}")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    ran = subprocess.run(["ngspice", "-b", "rc.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert ran.returncode == 0, ran.stdout[-2000:] + ran.stderr[-2000:]
    code, figures, output = run_post(tmp_path)
    assert code == 0, output

    # S and C settle slowest on a swing across the whole of VDD, in nearly ln(1000) time constants
    walk = make_truth_deck.vectors("tha")
    full = [number for number in range(2, len(walk) + 1) if abs(walk[number - 1][1] - walk[number - 2][1]) == 100]
    assert figures["settle_s_max_ns"] == pytest.approx(rc_settle_ns(2.0, 100), rel=1e-3)
    assert figures["settle_c_max_ns"] == pytest.approx(rc_settle_ns(3.0, 100), rel=1e-3)
    assert figures["settle_max_ns"] == figures["settle_c_max_ns"]
    assert figures["settle_max_step"] in full
