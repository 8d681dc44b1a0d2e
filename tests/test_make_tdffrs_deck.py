import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))

import make_tdffrs_deck  # noqa: E402
import ternary  # noqa: E402

STEPS = make_tdffrs_deck.vectors()
LEVELS = make_tdffrs_deck.expected(STEPS)
LOW, HIGH = 0.0, 100.0


def numbered():
    """(number, step, Q before the step, Q after it, the step before), from the second step on."""
    return [(number, step, LEVELS[number - 2], LEVELS[number - 1], STEPS[number - 2])
            for number, step in enumerate(STEPS, start=1) if number > 1]


def rising(step, before):
    return before.clk == LOW and step.clk == HIGH


# CAPTURES

def test_every_level_to_every_level():
    captured = {(before, after) for _, step, before, after, previous in numbered()
                if rising(step, previous) and step.set_b == step.reset_b == HIGH
                and step.d in ternary.NOMINAL_PCT.values()}
    assert captured == {(before, after) for before in ternary.TRITS for after in ternary.TRITS}


def test_nine_captures_are_timed_where_q_moves():
    timed = make_tdffrs_deck.timed_transitions(STEPS)
    assert sorted(timed.values()) == [(before, after) for before in ternary.TRITS for after in ternary.TRITS
                                      if before != after]
    assert sum(step.timed for step in STEPS) == 9


@pytest.mark.parametrize("edge", ternary.INPUT_EDGES_PCT)
def test_band_edge_captured_after_its_approach(edge):
    # D sat at the nominal level across the edge's switching gap until the falling edge before the capture.
    found = [number for number, step, _, _, previous in numbered() if rising(step, previous) and step.d == edge]
    assert found
    number = found[0]
    approach = {15.0: 100.0, 35.0: 0.0, 65.0: 100.0, 85.0: 0.0}[edge]
    assert [step.d for step in STEPS[number - 4:number]] == [approach, edge, edge, edge]
    assert LEVELS[number - 2] == ternary.read_input(approach)
    assert LEVELS[number - 1] == ternary.read_input(edge)


def test_d_never_moves_with_a_clock_edge():
    for number, step, _, _, previous in numbered():
        assert step.d == previous.d or step.clk == previous.clk, number


# SET AND RESET

@pytest.mark.parametrize("control, forced", [("set_b", 2), ("reset_b", 0)])
@pytest.mark.parametrize("clock", [LOW, HIGH])
def test_control_from_every_level_in_each_phase(control, forced, clock):
    found = set()
    for number, step, before, after, previous in numbered():
        others = {"set_b", "reset_b"} - {control}
        alone = all(getattr(step, other) == HIGH for other in others)
        if getattr(previous, control) == HIGH and getattr(step, control) == LOW and alone and step.clk == clock:
            assert previous.clk == clock and after == forced, number
            found.add(before)
    assert found == set(ternary.TRITS)


def test_releases_come_away_from_clock_edges():
    releases = [number for number, step, _, _, previous in numbered()
                if (previous.set_b, previous.reset_b) != (step.set_b, step.reset_b)]
    assert releases
    for number in releases:
        assert STEPS[number - 1].clk == STEPS[number - 2].clk, number


def test_both_low_in_each_phase_and_each_release_order():
    together = [step.clk for _, step, _, after, previous in numbered()
                if previous.set_b == previous.reset_b == HIGH and step.set_b == step.reset_b == LOW and after == 0]
    assert sorted(together) == [LOW, HIGH]
    released_first = set()
    for _, step, _, after, previous in numbered():
        if previous.set_b == previous.reset_b == LOW and HIGH in (step.set_b, step.reset_b):
            released = "set_b" if step.set_b == HIGH else "reset_b"
            released_first.add((released, after))
    assert released_first == {("set_b", 0), ("reset_b", 2)}


def test_edge_while_both_low_keeps_zero():
    assert any(rising(step, previous) and step.set_b == step.reset_b == LOW and after == 0 and step.d != LOW
               for _, step, _, after, previous in numbered())


# DISTURBANCE

@pytest.mark.parametrize("node, field, clock", [("master_store", "master_na", HIGH), ("slave_store", "slave_na", LOW)])
@pytest.mark.parametrize("level", ternary.TRITS)
def test_push_into_each_node_at_each_level(node, field, clock, level):
    pushed = [(number, step) for number, step in enumerate(STEPS, start=1)
              if step.probe == node and LEVELS[number - 1] == level]
    assert [getattr(step, field) for _, step in pushed] == [10.0] * 4 + [-10.0] * 4
    assert sum(step.length_ns for _, step in pushed) == 4000
    assert all(step.clk == clock for _, step in pushed)
    assert len({step.d for _, step in pushed}) == 2 and all(step.d != ternary.NOMINAL_PCT[level] for _, step in pushed)
    numbers = [number for number, _ in pushed]
    assert numbers == list(range(numbers[0], numbers[0] + 8))


@pytest.mark.parametrize("level", ternary.TRITS)
def test_master_level_reaches_q_after_the_falling_edge(level):
    last = max(number for number, step in enumerate(STEPS, start=1)
               if step.probe == "master_store" and LEVELS[number - 1] == level)
    after = STEPS[last]
    assert after.clk == LOW and after.master_na == 0 and LEVELS[last] == level


def test_only_the_probed_node_is_pushed():
    for step in STEPS:
        currents = {"master_store": step.master_na, "slave_store": step.slave_na}
        assert all(current == 0 for node, current in currents.items() if node != step.probe)


# REFERENCE

def test_walk_starts_in_reset():
    assert STEPS[0].reset_b == LOW and LEVELS[0] == 0


def test_start_that_leaves_q_unknown_fails():
    steps = [replace(STEPS[0], reset_b=HIGH)] + STEPS[1:]
    with pytest.raises(ValueError, match="does not set Q"):
        make_tdffrs_deck.expected(steps)


def test_control_between_rails_fails():
    steps = STEPS[:3] + [replace(STEPS[3], set_b=50.0)]
    with pytest.raises(ValueError, match="no binary level"):
        make_tdffrs_deck.expected(steps)


# DECK

def test_committed_deck_is_the_generated_one():
    deck = (ROOT / "benches" / "tdffrs_truth.sp").read_text()
    assert deck == make_tdffrs_deck.deck()
    assert deck.startswith("* tdffrs_truth: generated by benches/make_tdffrs_deck.py")


def test_deck_samples_every_step():
    deck = make_tdffrs_deck.deck()
    assert len(re.findall(r"(?m)^meas tran q_\d+ find v\(q\) at=", deck)) == len(STEPS)
    probed = [step.probe for step in STEPS if step.probe]
    for node in ("master_store", "slave_store"):
        assert len(re.findall(rf"(?m)^meas tran {node}_\d+ find v\(xdut\.{node}\) at=", deck)) == probed.count(node)
    assert len(re.findall(r"(?m)^meas tran q_crossing_\d_\d when v\(q\)=", deck)) == 6
    assert re.search(r"(?m)^xdut d clk set_b reset_b q vdd vss vmid vdd vss tdffrs$", deck)
    assert re.findall(r"(?m)^xload\d q \w+ vdd vss vmid vdd vss (\w+)$", deck) == ["sti", "sti"]


def test_deck_writes_the_waveform_of_its_whole_run():
    lines = make_tdffrs_deck.deck().splitlines()
    tran = lines.index(f"tran 10p {make_tdffrs_deck.stop_ns(STEPS):.10g}n 0 {make_tdffrs_deck.MAX_STEP_PS}p")
    assert lines[tran + 1] == "wrdata tdffrs_truth_waveform.txt v(vdd) v(d) v(clk) v(set_b) v(reset_b) v(q)"
    assert {"set wr_singlescale", "set wr_vecnames"} <= set(lines[:tran])


def test_current_sources_follow_the_pushes():
    deck = make_tdffrs_deck.deck()
    starts = make_tdffrs_deck.starts_ns(STEPS)
    source = re.search(r"(?ms)^Imaster 0 xdut\.master_store pwl\((.*?)^\+ \)", deck)[1]
    points = re.findall(r"(\S+)n (-?\d+n|0)", source)
    first = next(number for number, step in enumerate(STEPS) if step.master_na)
    assert (f"{starts[first]:g}", "0") in points and (f"{starts[first] + 0.2:g}", "10n") in points


def test_writes_the_deck(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "make_tdffrs_deck.py"),
                           "--out", str(tmp_path / "tdffrs_truth.sp")], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["tdffrs_truth.sp"]
