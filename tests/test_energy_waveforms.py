import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))

import waveform  # noqa: E402


# HELPERS
# Times in ns

def read(times, values, start, final):
    return waveform.transition(times, values, start, final, times[0], times[-1])


def falling(values):
    return [100 - value for value in values]


# SWEEP THROUGH THE MIDDLE BAND

def test_sweep_is_timed_at_half_swing():
    moved = read([0, 1, 2, 3], [0, 0, 100, 100], 0, 2)
    assert not moved.passes_third and not moved.reversed
    assert moved.threshold_pct == 50
    assert moved.crossed_at == pytest.approx(1.5)
    assert moved.settled_at == pytest.approx(1.95)
    assert moved.slew == pytest.approx(0.6)


def test_falling_sweep_is_timed_at_half_swing():
    moved = read([0, 1, 2, 3], [100, 100, 0, 0], 2, 0)
    assert not moved.passes_third
    assert moved.threshold_pct == 50
    assert moved.crossed_at == pytest.approx(1.5)
    assert moved.settled_at == pytest.approx(1.95)
    assert moved.slew == pytest.approx(0.6)


# PAUSE IN THE MIDDLE BAND

@pytest.mark.parametrize("start, final, values, threshold", [
    (0, 2, [0, 0, 50, 50, 100, 100], 75),
    (2, 0, [100, 100, 50, 50, 0, 0], 25),
])
def test_pause_is_timed_next_to_the_final_level(start, final, values, threshold):
    moved = read([0, 1, 1.5, 2.5, 3, 4], values, start, final)
    assert moved.passes_third and not moved.reversed
    assert moved.threshold_pct == threshold
    assert moved.crossed_at == pytest.approx(2.75)
    assert moved.settled_at == pytest.approx(2.95)

    # 20% of the swing at 1.2 and 80% at 2.8; inside 45 to 55% from 1.45 to 2.55
    assert moved.slew == pytest.approx(1.6)
    assert moved.dwell == pytest.approx(1.1)


@pytest.mark.parametrize("pause, passes", [(0.39, False), (0.41, True)])
@pytest.mark.parametrize("start, final, values", [
    (0, 2, [0, 0, 50, 50, 100, 100]),
    (2, 0, [100, 100, 50, 50, 0, 0]),
])
def test_pause_against_the_rest_of_the_edge(pause, passes, start, final, values):
    # Both ramps move 100% of VDD per ns, so 0.5 ns of the 20 to 80% edge lies outside 45 to 55%. The output
    # stays inside that band for the pause and 0.05 ns of each ramp, 0.49 and 0.51 ns here.
    times = [0, 1, 1.5, 1.5 + pause, 2 + pause, 3 + pause]
    moved = read(times, values, start, final)
    assert moved.dwell == pytest.approx(pause + 0.1)
    assert moved.passes_third is passes
    assert moved.threshold_pct == (50 if not passes else 75 if final == 2 else 25)


# TURNING BACK

def test_turning_back_passes_the_third_level():
    moved = read([0, 1, 1.7, 1.8, 2.18, 3], [0, 0, 70, 62, 100, 100], 0, 2)
    assert moved.reversed and moved.passes_third
    assert moved.threshold_pct == 75

    assert moved.crossed_at == pytest.approx(1.93)
    assert moved.settled_at == pytest.approx(2.13)
    assert moved.slew == pytest.approx(1.98 - 1.2)


@pytest.mark.parametrize("retreat, turned", [(4.9, False), (5.1, True)])
@pytest.mark.parametrize("direction", [list, falling])
def test_retreat_against_the_band_half_width(retreat, turned, direction):
    values = direction([0, 0, 70, 70 - retreat, 100, 100])
    start, final = (0, 2) if values[0] == 0 else (2, 0)
    moved = read([0, 1, 1.7, 1.8, 2.1, 3], values, start, final)
    assert moved.reversed is turned
    assert moved.passes_third is turned
    assert moved.threshold_pct == (50 if not turned else 75 if final == 2 else 25)


# LEVEL 1 AFTER AN OVERSHOOT

@pytest.mark.parametrize("start, values, threshold", [
    (0, [0, 0, 100, 50, 50], 75),
    (2, [100, 100, 0, 50, 50], 25),
])
def test_overshoot_is_timed_at_the_later_midpoint(start, values, threshold):
    moved = read([0, 1, 2, 3, 4], values, start, 1)
    assert moved.reversed and moved.passes_third
    assert moved.threshold_pct == threshold

    # The overshoot crosses the nearer midpoint at 1.25 and the other one at 2.5 on its way back
    assert moved.crossed_at == pytest.approx(2.5)
    assert moved.settled_at == pytest.approx(2.9)
    assert moved.slew == pytest.approx(0.3)


@pytest.mark.parametrize("start, values, threshold", [(0, [0, 0, 50, 50], 25), (2, [100, 100, 50, 50], 75)])
def test_plain_step_to_level_one(start, values, threshold):
    moved = read([0, 1, 2, 3], values, start, 1)
    assert not moved.passes_third
    assert moved.threshold_pct == threshold
    assert moved.crossed_at == pytest.approx(1.5)
    assert moved.settled_at == pytest.approx(1.9)
    assert moved.slew == pytest.approx(0.6)


# LAST CROSSINGS

def test_last_of_three_crossings():
    times, values = [0, 1, 2, 3], [0, 60, 40, 100]
    assert [round(t, 9) for t, _ in waveform.crossings(times, values, 50)] == [round(50 / 60, 9), 1.5,
                                                                               round(2 + 10 / 60, 9)]
    assert [sense for _, sense in waveform.crossings(times, values, 50)] == [1, -1, 1]
    assert waveform.last_crossing(times, values, 50) == pytest.approx(2 + 10 / 60)
    assert waveform.input_edge(times, values, 0, 2, 0, 3) == pytest.approx(2 + 10 / 60)


def test_output_timed_at_its_last_half_swing_crossing():
    moved = read([0, 1, 1.52, 1.56, 2.08, 3], [0, 0, 52, 48, 100, 100], 0, 2)
    assert not moved.passes_third and not moved.reversed
    assert moved.threshold_pct == 50

    # Crossings at 1.5, 1.54, 1.58
    assert moved.crossed_at == pytest.approx(1.58)
    assert moved.settled_at == pytest.approx(2.03)
    assert moved.slew == pytest.approx(1.88 - 1.2)


def test_level_never_crossed():
    assert waveform.last_crossing([0, 1, 2], [0, 40, 10], 50) is None
    with pytest.raises(waveform.WaveformError, match="never crosses 50"):
        waveform.input_edge([0, 1, 2], [0, 40, 10], 0, 2, 0, 2)


# OUTPUTS OFF THEIR BANDS

@pytest.mark.parametrize("values, error", [
    ([4.9, 4.9, 100, 100], None),
    ([5.1, 5.1, 100, 100], "outside the band of 0"),
    ([0, 0, 95.1, 95.1], None),
    ([0, 0, 94.9, 94.9], "has not settled in the band of 2"),
])
def test_start_and_final_bands(values, error):
    if error is None:
        assert read([0, 1, 2, 3], values, 0, 2).threshold_pct == 50
    else:
        with pytest.raises(waveform.WaveformError, match=error):
            read([0, 1, 2, 3], values, 0, 2)


def test_level_one_that_never_settles_fails():
    with pytest.raises(waveform.WaveformError, match="band of 1"):
        read([0, 1, 2, 3], [0, 0, 56, 56], 0, 1)


# GARBLED CALLS

@pytest.mark.parametrize("begin, end", [(-1, 3), (0, 4), (2, 1)])
def test_window_outside_the_samples_fails(begin, end):
    with pytest.raises(waveform.WaveformError, match="do not cover"):
        waveform.transition([0, 1, 2, 3], [0, 0, 100, 100], 0, 2, begin, end)


def test_same_level_twice_fails():
    with pytest.raises(waveform.WaveformError, match="two different levels"):
        read([0, 1, 2, 3], [0, 0, 0, 0], 0, 0)


def test_no_samples_fails():
    with pytest.raises(waveform.WaveformError):
        waveform.window([], [], 0, 1)


# SETTLING AFTER A BAND-EDGE STEP

def test_settle_time_is_the_last_entry_into_the_band():
    # Y enters the level-1 band at 45% (0.9 ns), leaves it again and comes back at 55% (2.5 ns)
    settled = waveform.settle_time([0, 1, 2, 3, 4], [0, 50, 60, 50, 50], 1, 0, 4)
    assert settled == pytest.approx(2.5)


def test_settle_time_fails_where_the_output_ends_outside_the_band():
    with pytest.raises(waveform.WaveformError):
        waveform.settle_time([0, 1, 2, 3, 4], [0, 50, 60, 56, 56], 1, 0, 4)
