import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))

import latch_compare  # noqa: E402
from latch_compare import CompareError  # noqa: E402

# Devices of the TDFFRS latch that set and reset add, left out of the comparison latch
SET_AND_RESET = {"XMfooter1", "XMfooter2", "XMfooter3", "XMheader", "XMreset_nti", "XMreset_pti", "XMset_nti", "XMset_pti"}
# TDFFRS draws the NTI pull-down as three fingers, each in series with a footer
NTI_FINGERS = ["XMnti_n1", "XMnti_n2", "XMnti_n3"]


# HELPERS

def clean_figures():
    figures = {}
    for short, _, _ in latch_compare.LATCHES:
        for level in latch_compare.LEVELS:
            figures[f"q_{short}_q{level}_pct"] = 50.0 * level
            figures[f"vdd_current_{short}_q{level}_ua"] = 1.4 if level == 1 else 0.005
            figures[f"vmid_current_{short}_q{level}_ua"] = -0.002
    return figures


def log_of(figures):
    lines = ["Circuit: latch comparison", "", "q_buffer_q1                        0.900031", ""]
    lines += [f"{name:<20}=  {value:e}" for name, value in figures.items()]
    return "\n".join(lines) + "\n"


def netlist(tmp_path, text):
    path = tmp_path / "latches.cdl"
    path.write_text(text)
    return path


def sizes(words):
    return (words[5], *sorted(word for word in words[6:] if "=" in word))


# DEVICE COUNT

def test_counts_of_the_committed_latches():
    found = latch_compare.subcircuits(latch_compare.NETLISTS)
    assert latch_compare.device_count("sti", found) == 14
    assert latch_compare.device_count("buffer_latch", found) == 18
    assert latch_compare.device_count("sti_pair_latch", found) == 32


def test_buffer_latch_is_the_slave_of_tdffrs_without_set_and_reset():
    found = latch_compare.subcircuits([ROOT / "cells" / "tdffrs.cdl", latch_compare.NETLISTS[1]])
    slave = {words[0][:-len("_slave")]: words for words in found["tdffrs"] if words[0].endswith("_slave")}
    fingers = [slave.pop(name) for name in NTI_FINGERS]
    assert {sizes(words) for words in fingers} == {sizes(fingers[0])}
    slave["XMnti_n"] = fingers[0][:-1] + ["m=3"]
    assert set(slave) - {words[0] for words in found["buffer_latch"]} == SET_AND_RESET
    for words in found["buffer_latch"]:
        assert sizes(words) == sizes(slave[words[0]]), words[0]


def test_sti_pair_latch_instantiates_sti_twice():
    found = latch_compare.subcircuits(latch_compare.NETLISTS)
    assert [words[-1] for words in found["sti_pair_latch"] if not words[0].startswith("XM")] == ["sti", "sti"]


def test_fingers_count_once(tmp_path):
    path = netlist(tmp_path, ".subckt one A VSS\nXM1 A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=4\n.ends\n")
    assert latch_compare.device_count("one", latch_compare.subcircuits([path])) == 1


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nXM1 X X X X sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "has no .ends"),
    ("XM1 X X X X sky130_fd_pr__nfet_01v8 w=1 l=0.15\n", "outside a subcircuit"),
    (".subckt a X\n.subckt b X\n.ends\n.ends\n", ".subckt inside a"),
    (".subckt a X\n.ends\n.subckt a X\n.ends\n", "defined twice"),
    (".subckt a X\nR1 X 0 1k\n.ends\n", "is not an instance"),
    (".ends\n", ".ends outside"),
])
def test_garbled_netlists_fail(tmp_path, text, message):
    with pytest.raises(CompareError, match=message):
        latch_compare.subcircuits([netlist(tmp_path, text)])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CompareError, match="No such file"):
        latch_compare.subcircuits([tmp_path / "none.cdl"])


@pytest.mark.parametrize("text, message", [
    (".subckt a X\nXb X b\n.ends\n.subckt b X\nXa X a\n.ends\n", "instantiates itself"),
    (".subckt a X\nXc X c\n.ends\n", "no subcircuit c"),
    (".subckt a X\nXlone w=1\n.ends\n", "names no model"),
])
def test_bad_hierarchy_fails(tmp_path, text, message):
    with pytest.raises(CompareError, match=message):
        latch_compare.device_count("a", latch_compare.subcircuits([netlist(tmp_path, text)]))


# FIGURES

def test_clean_log_reads_every_figure():
    figures = clean_figures()
    assert latch_compare.read_figures(log_of(figures)) == figures
    latch_compare.check(figures)


def test_missing_figure_fails():
    figures = clean_figures()
    del figures["vmid_current_pair_q2_ua"]
    with pytest.raises(CompareError, match="printed no vmid_current_pair_q2_ua"):
        latch_compare.read_figures(log_of(figures))


def test_failed_measure_fails():
    text = log_of(clean_figures()).replace("vdd_current_buffer_q1_ua", "Error: measure  vdd_current_buffer_q1_ua")
    with pytest.raises(CompareError, match="printed no vdd_current_buffer_q1_ua"):
        latch_compare.read_figures(text)


@pytest.mark.parametrize("value, message", [("1.4e-0x", "is not a number"), ("nan", "not a finite number"),
                                            ("inf", "not a finite number")])
def test_garbled_figure_fails(value, message):
    text = log_of(clean_figures()).replace("1.400000e+00", value, 1)
    with pytest.raises(CompareError, match=message):
        latch_compare.read_figures(text)


def test_figure_printed_twice_fails():
    text = log_of(clean_figures())
    with pytest.raises(CompareError, match="printed q_pair_q0_pct 2 times"):
        latch_compare.read_figures(text + "q_pair_q0_pct = 0.0\n")


def test_empty_log_fails():
    with pytest.raises(CompareError, match="printed no"):
        latch_compare.read_figures("")


# LIMITS

@pytest.mark.parametrize("short", ["buffer", "pair"])
@pytest.mark.parametrize("level, held, holds", [
    (0, 4.99, True), (0, 5.01, False), (0, -5.01, False),
    (1, 45.01, True), (1, 44.99, False), (1, 54.99, True), (1, 55.01, False),
    (2, 95.01, True), (2, 94.99, False), (2, 105.01, False),
])
def test_q_band(short, level, held, holds):
    figures = clean_figures()
    figures[f"q_{short}_q{level}_pct"] = held
    if holds:
        latch_compare.check(figures)
    else:
        with pytest.raises(CompareError, match=f"set to level {level} holds Q"):
            latch_compare.check(figures)


@pytest.mark.parametrize("current, holds", [(1e-9, True), (0.0, False), (-1e-9, False)])
def test_vdd_current_must_be_above_zero(current, holds):
    figures = clean_figures()
    figures["vdd_current_pair_q0_ua"] = current
    if holds:
        latch_compare.check(figures)
    else:
        with pytest.raises(CompareError, match="draws"):
            latch_compare.check(figures)


# TABLES

def test_tables_put_each_corner_in_its_column():
    tt, ss = clean_figures(), clean_figures()
    ss["vdd_current_buffer_q1_ua"] = 0.6846
    ss["vmid_current_buffer_q1_ua"] = -0.005662
    text = latch_compare.tables({"buffer_latch": 18, "sti_pair_latch": 32}, {"tt": tt, "ss": ss})
    assert "| 1 | buffer_latch | 1.4 | 0.6846 | -0.002 | -0.005662 |" in text.splitlines()
    assert "| two cross-coupled STIs (Appendix A.3) | 32 |" in text.splitlines()


# RUNS

def test_ngspice_exit_fails(tmp_path, fake_ngspice):
    ngspice = fake_ngspice("echo 'Error: no such vector'\nexit 1\n")
    with pytest.raises(CompareError, match="ngspice exit 1 at tt"):
        latch_compare.run_corner(("tt", "tt", 1.8, 25), tmp_path / "tt", Path("/none.lib"), ngspice)


def test_run_without_measures_fails(tmp_path, fake_ngspice):
    ngspice = fake_ngspice("echo 'Note: no measures'\nexit 0\n")
    with pytest.raises(CompareError, match="printed no q_buffer_q0_pct"):
        latch_compare.run_corner(("tt", "tt", 1.8, 25), tmp_path / "tt", Path("/none.lib"), ngspice)


def test_deck_carries_the_corner(tmp_path):
    text = latch_compare.deck_text(("ss", "ss", 1.6, 100), Path("/kit/sky130.lib.spice"))
    lines = text.splitlines()
    assert lines[:4] == ["latch comparison: static current at each stored level at ss",
                         '.lib "/kit/sky130.lib.spice" ss', ".temp 100", ".param vdd=1.6"]
    assert ".subckt sti A Y VDD VSS VMID VPB VNB" in lines
    assert ".subckt buffer_latch D CLK CLK_B Q VDD VSS VMID VPB VNB" in lines


def test_missing_pdk_root_fails(monkeypatch, capsys):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    assert latch_compare.main(["--out", os.devnull]) == 1
    assert "PDK_ROOT is not set" in capsys.readouterr().err


def test_missing_model_file_fails(tmp_path):
    with pytest.raises(CompareError, match="model file"):
        latch_compare.model_file({"PDK_ROOT": str(tmp_path)})


def test_every_latch_holds_every_level_at_tt(tmp_path):
    # One real run, on one thread, at the typical corner
    models = latch_compare.model_file(os.environ)
    figures = latch_compare.run_corner(latch_compare.check_sizes.CORNERS[0], tmp_path, models, "ngspice")
    latch_compare.check(figures)
    assert figures["vdd_current_pair_q1_ua"] > 1.5 * figures["vdd_current_buffer_q1_ua"]
