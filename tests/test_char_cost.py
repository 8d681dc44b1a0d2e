import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cost"
LOG = CASES / "sti_tt_ngspice.txt"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import char_cost  # noqa: E402
import check_sizes  # noqa: E402


# ARC COUNTS

# Literal values, labelled by reading each truth table: STI's Y moves on every move of A; TMIN's Y moves on 16
# (input, move, output move) kinds; THA's S moves on every move of either input for each other level (36
# kinds), and C on 16 moves of 12 kinds.
@pytest.mark.parametrize("cell, every, merged", [
    ("sti", 6, 6),
    ("tmin", 20, 16),
    ("tha", 52, 48),
])
def test_combinational_arcs(cell, every, merged):
    arcs, kinds = char_cost.combinational_arcs(cell)
    assert (len(arcs), len(kinds)) == (every, merged)


def test_tha_carry_arcs():
    _, kinds = char_cost.combinational_arcs("tha")
    carry = sorted((pin, start, end, was, becomes) for pin, start, end, output, was, becomes in kinds
                   if output == "C")
    assert len(carry) == 12
    assert ("A", 0, 2, 0, 1) in carry and ("B", 1, 0, 1, 0) in carry
    assert ("A", 0, 1, 0, 1) in carry
    assert not any(was == 2 or becomes == 2 for *_, was, becomes in carry)


def test_flip_flop_arcs():
    arcs, searches = char_cost.flip_flop_arcs()
    assert sorted(arc for arc in arcs if arc[0] == "CLK") == [
        ("CLK", 0, 1), ("CLK", 0, 2), ("CLK", 1, 0), ("CLK", 1, 2), ("CLK", 2, 0), ("CLK", 2, 1)]
    assert sorted(arc for arc in arcs if arc[0] != "CLK") == [
        ("RESET_B", 1, 0), ("RESET_B", 2, 0), ("SET_B", 0, 2), ("SET_B", 1, 2)]
    assert searches == 16


@pytest.mark.parametrize("cell, count", [("sti", 54), ("tmin", 144), ("tha", 432), ("tdffrs", 186)])
def test_transients(cell, count):
    assert char_cost.transients(cell) == count


# STAGE ESTIMATE

@pytest.mark.parametrize("jobs, seconds", [
    ([30.0, 10.0, 10.0], 30.0),
    ([10.0, 10.0, 30.0], 30.0),
    ([10.0, 30.0, 10.0], 30.0),
    ([20.0, 20.0, 20.0], 40.0),
    ([5.0], 5.0),
])
def test_stage_seconds(jobs, seconds):
    assert char_cost.stage_seconds(jobs) == pytest.approx(seconds)


# RUN LOG

def test_clean_log():
    cost = char_cost.read_log(LOG.read_text(), 9)
    assert cost.load_s == pytest.approx(6.29122)
    assert len(cost.transient_s) == 9
    assert cost.transient_s[0] == pytest.approx(0.532055)
    assert cost.transient_s[-1] == pytest.approx(0.77319)
    assert cost.timepoints == [2013] * 3 + [2014] * 6
    assert cost.elapsed_s == pytest.approx(13.492)
    assert cost.mean_transient_s() == pytest.approx(sum(cost.transient_s) / 9)


def test_missing_log_section_fails():
    text = LOG.read_text().replace("Total elapsed time", "Elapsed")
    with pytest.raises(char_cost.CostError, match="missing"):
        char_cost.read_log(text, 9)


def test_fewer_transients_fail():
    with pytest.raises(char_cost.CostError, match="expected 10 transients"):
        char_cost.read_log(LOG.read_text(), 10)


def test_garbled_value_fails():
    text = LOG.read_text().replace("= 0.532055", "= 0.53x055")
    with pytest.raises(char_cost.CostError, match="unreadable"):
        char_cost.read_log(text, 9)


def test_error_in_run_fails():
    text = LOG.read_text() + "Error: no such vector q\n"
    with pytest.raises(char_cost.CostError, match="error"):
        char_cost.read_log(text, 9)


def test_transient_cut_short_fails():
    text = LOG.read_text().replace("Transient timepoints = 2013", "Transient timepoints = 1999", 1)
    with pytest.raises(char_cost.CostError, match="fewer time points"):
        char_cost.read_log(text, 9)


# The log's parts add up to 11.5927 s against an elapsed 13.492 s.
@pytest.mark.parametrize("elapsed, fails", [
    ("11.592", True),
    ("11.593", False),
    ("23.185", False),
    ("23.186", True),
])
def test_parts_against_elapsed(elapsed, fails):
    text = LOG.read_text().replace("Total elapsed time (seconds) = 13.492", f"Total elapsed time (seconds) = {elapsed}")
    if fails:
        with pytest.raises(char_cost.CostError, match="elapsed"):
            char_cost.read_log(text, 9)
    else:
        char_cost.read_log(text, 9)


# DECKS

def test_deck_drives_every_input(tmp_path):
    for name in ("sti", "tha"):
        (tmp_path / f"{name}.spice").write_text((ROOT / "build" / "extracted" / f"{name}.spice").read_text())
    text = char_cost.deck("tha", check_sizes.CORNERS[1], Path("models.lib"), tmp_path)
    assert "xdut a b s c vdd vss vmid vdd vss tha" in text
    assert "Va a 0 pwl(0 {0*vdd} 10n {0*vdd} '10n+slew' {1*vdd})" in text
    assert "Vb b 0 {0.5*vdd}" in text
    assert ".lib \"models.lib\" ss" in text and ".param vdd=1.6" in text
    assert text.count("tran 20p 40n") == 1
    assert "foreach slew 50p 200p 800p" in text and "foreach cl 2f 10f 50f" in text


def test_edge_a_quarter_into_the_transient(tmp_path):
    (tmp_path / "sti.spice").write_text((ROOT / "build" / "extracted" / "sti.spice").read_text())
    text = char_cost.deck("sti", check_sizes.CORNERS[0], Path("models.lib"), tmp_path, stop_ns=10)
    assert "Va a 0 pwl(0 {0*vdd} 2.5n {0*vdd} '2.5n+slew' {1*vdd})" in text
    assert "tran 20p 10n" in text


def test_undriven_port_fails(tmp_path):
    (tmp_path / "sti.spice").write_text("* sti\n.subckt sti A Y EN VDD VSS VMID VPB VNB\n.ends\n")
    with pytest.raises(char_cost.CostError, match="EN"):
        char_cost.deck("sti", check_sizes.CORNERS[0], Path("models.lib"), tmp_path)


def test_missing_subcircuit_fails(tmp_path):
    (tmp_path / "sti.spice").write_text("* empty\n")
    with pytest.raises(char_cost.CostError, match="no subcircuit"):
        char_cost.deck("sti", check_sizes.CORNERS[0], Path("models.lib"), tmp_path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(char_cost.CostError, match="sti.spice is missing"):
        char_cost.main(["--out", str(tmp_path), "--extracted", str(tmp_path / "none"), "sti"])


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(char_cost.CostError, match="no stimulus"):
        char_cost.main(["--out", str(tmp_path), "inv_9"])


def test_unset_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(char_cost.CostError, match="PDK_ROOT is not set"):
        char_cost.main(["--out", str(tmp_path), "sti"])


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(char_cost.CostError, match="model file"):
        char_cost.main(["--out", str(tmp_path), "sti"])


# RUNS

def extracted_sti(tmp_path):
    folder = tmp_path / "extracted"
    folder.mkdir()
    (folder / "sti.spice").write_text((ROOT / "build" / "extracted" / "sti.spice").read_text())
    return folder


def test_ngspice_exit_fails(tmp_path, fake_ngspice):
    ngspice = fake_ngspice("echo 'Error: no such model'\nexit 1\n")
    with pytest.raises(char_cost.CostError, match="ngspice exit 1 in"):
        char_cost.run("sti", check_sizes.CORNERS[0], Path("/none.lib"), extracted_sti(tmp_path), tmp_path / "run",
                      ngspice, char_cost.STOP_NS)


def test_run_without_resource_report_fails(tmp_path, fake_ngspice):
    ngspice = fake_ngspice("echo 'Note: nothing'\nexit 0\n")
    with pytest.raises(char_cost.CostError, match="resource report is missing"):
        char_cost.run("sti", check_sizes.CORNERS[0], Path("/none.lib"), extracted_sti(tmp_path), tmp_path / "run",
                      ngspice, char_cost.STOP_NS)


def test_ngspice_that_cannot_start_fails(tmp_path):
    with pytest.raises(char_cost.CostError, match="cannot start"):
        char_cost.run("sti", check_sizes.CORNERS[0], Path("/none.lib"), extracted_sti(tmp_path), tmp_path / "run",
                      tmp_path / "none" / "ngspice", char_cost.STOP_NS)
