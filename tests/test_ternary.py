import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import ternary  # noqa: E402


# TRUTH TABLES

def test_sti_table():
    assert ternary.truth_table("sti") == {(0,): {"Y": 2}, (1,): {"Y": 1}, (2,): {"Y": 0}}


def test_two_input_tables():
    tmin = ternary.truth_table("tmin")
    tmax = ternary.truth_table("tmax")
    tha = ternary.truth_table("tha")
    assert len(tmin) == len(tmax) == len(tha) == 9
    assert tmin[(2, 1)] == {"Y": 1} and tmin[(0, 2)] == {"Y": 0}
    assert tmax[(2, 1)] == {"Y": 2} and tmax[(0, 1)] == {"Y": 1}
    assert tha[(1, 1)] == {"S": 2, "C": 0}
    assert tha[(2, 1)] == {"S": 0, "C": 1}
    assert tha[(2, 2)] == {"S": 1, "C": 1}


def test_unknown_cell_fails():
    with pytest.raises(ValueError, match="nocell"):
        ternary.truth_table("nocell")


def test_function_that_gives_no_trit_fails(monkeypatch):
    monkeypatch.setitem(ternary.CELLS, "broken", ternary.Cell(("A",), {"Y": lambda a: a + 1}))
    with pytest.raises(ValueError, match="no trit"):
        ternary.truth_table("broken")


# BANDS

@pytest.mark.parametrize("percent, inside, outside", [
    (15.0, 0, None), (35.0, 1, None), (65.0, 1, None), (85.0, 2, None),
])
def test_input_band_edges(percent, inside, outside):
    step = 0.001 if percent in (15.0, 65.0) else -0.001
    assert ternary.read_input(percent) == inside
    assert ternary.read_input(percent + step) is outside


@pytest.mark.parametrize("percent, inside", [(5.0, 0), (45.0, 1), (55.0, 1), (95.0, 2)])
def test_output_band_edges(percent, inside):
    step = 0.001 if percent in (5.0, 55.0) else -0.001
    assert ternary.read_output(percent) == inside
    assert ternary.read_output(percent + step) is None


def test_levels_beyond_the_rails():
    assert ternary.read_input(-3.0) == 0
    assert ternary.read_output(104.0) == 2
    assert ternary.read_input(float("nan")) is None


def test_percent_and_volts():
    assert ternary.percent_of(0.27, 1.8) == pytest.approx(15.0)
    assert ternary.volts_of(85.0, 1.6) == pytest.approx(1.36)


# CODES

def test_codes():
    assert [ternary.to_code(trit) for trit in ternary.TRITS] == ["00", "01", "10"]
    assert [ternary.from_code(bits) for bits in ("00", "01", "10")] == [0, 1, 2]
    for bits in ("11", "xx", "0x", "z1", "1"):
        assert ternary.from_code(bits) is None


# OUTPUT LEVELS AND DEPENDENCES

def test_half_adder_carry_is_reduced_swing():
    assert ternary.output_levels("tha") == {"S": (0, 1, 2), "C": (0, 1)}
    assert ternary.output_levels("tmin") == {"Y": (0, 1, 2)}


def test_inputs_of_each_output(monkeypatch):
    monkeypatch.setitem(ternary.CELLS, "probe", ternary.Cell(("A", "B"), {"Y": lambda a, b: a, "Z": lambda a, b: 1}))
    assert ternary.inputs_of("probe") == {"Y": ("A",), "Z": ()}
    assert ternary.inputs_of("tha") == {"S": ("A", "B"), "C": ("A", "B")}


# MODEL CODES

def test_model_codes_of_known_inputs():
    assert ternary.model_codes("tha", {"A": "10", "B": "01"}) == {"S": "00", "C": "01"}
    assert ternary.model_codes("tmin", {"A": "01", "B": "10"}) == {"Y": "01"}


@pytest.mark.parametrize("bad", ["11", "xx", "0x", "z1", "zz"])
def test_unknown_code_reaches_only_the_outputs_it_can_change(monkeypatch, bad):
    monkeypatch.setitem(ternary.CELLS, "probe", ternary.Cell(("A", "B"), {"Y": lambda a, b: a, "Z": lambda a, b: b}))
    assert ternary.model_codes("probe", {"A": bad, "B": "10"}) == {"Y": "xx", "Z": "10"}
    assert ternary.model_codes("probe", {"A": "01", "B": bad}) == {"Y": "01", "Z": "xx"}
    assert ternary.model_codes("tha", {"A": "00", "B": bad}) == {"S": "xx", "C": "xx"}


# FLIP-FLOP

def test_flip_flop_table_covers_every_case():
    table = ternary.tdffrs_table()
    assert len(table) == 3 * 3 * 2 * 2 * 2
    assert set(table.values()) == set(ternary.TRITS)


@pytest.mark.parametrize("rising", [False, True])
@pytest.mark.parametrize("stored", ternary.TRITS)
@pytest.mark.parametrize("d", ternary.TRITS)
def test_flip_flop_controls_win_over_the_clock(rising, stored, d):
    table = ternary.tdffrs_table()
    assert table[(stored, d, rising, 1, 0)] == 0
    assert table[(stored, d, rising, 0, 0)] == 0
    assert table[(stored, d, rising, 0, 1)] == 2
    assert table[(stored, d, rising, 1, 1)] == (d if rising else stored)


@pytest.mark.parametrize("percent, level", [(0.0, 0), (15.0, 0), (85.0, 1), (100.0, 1), (104.0, 1)])
def test_binary_levels(percent, level):
    assert ternary.read_binary(percent) == level


@pytest.mark.parametrize("percent", [15.001, 35.0, 50.0, 84.999])
def test_binary_level_between_the_rails_fails(percent):
    with pytest.raises(ValueError, match="no binary level"):
        ternary.read_binary(percent)
