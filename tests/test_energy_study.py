import dataclasses
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "energy"

sys.path.insert(0, str(ROOT / "benches"))

import energy_bench  # noqa: E402
import energy_study  # noqa: E402
from energy_study import Device  # noqa: E402


# HELPERS

def clean():
    sizings, chosen = energy_study.read_sizings(CASES / "sizings_clean.toml")
    return {sizing.name: sizing for sizing in sizings}, chosen


def with_device(sizing, role, device):
    return dataclasses.replace(sizing, roles={**sizing.roles, role: device})


def with_ratioed(tmp_path, count):
    """The clean list with ratioed sizings added until the family holds count."""
    text = (CASES / "sizings_clean.toml").read_text()
    for number in range(count - 2):
        text += (f'\n[[sizing]]\nname = "ratioed_extra_{number}"\nfamily = "ratioed"\n'
                 f'nti_pull_up = {{l = {2 + number}}}\n')
    path = tmp_path / "sizings.toml"
    path.write_text(text)
    return path


# CLEAN LIST

def test_clean_list():
    sizings, chosen = clean()
    assert list(sizings) == ["ratioed_drawn", "ratioed_long_pull_up", "plain_long_keepers", "limited_wide",
                             "buffered_base"]
    assert chosen == "limited_wide"
    assert [sizing.form for sizing in sizings.values()] == [None, None, "plain", "limited", "buffered"]

    # Roles from the defaults
    assert sizings["ratioed_drawn"].roles["nti_pull_down"] == Device("nfet_01v8_lvt", 0.5, 0.25, 3)
    assert sizings["ratioed_long_pull_up"].roles["nti_pull_up"] == Device("pfet_01v8_hvt", 0.42, 4.0, 1)
    assert sizings["plain_long_keepers"].roles["pti_keep"] == Device("nfet_01v8", 0.42, 1.0, 1)
    assert sizings["limited_wide"].roles["nti_shift"] == Device("nfet_01v8_lvt", 0.5, 0.15, 3)
    assert len(sizings["buffered_base"].roles) == 16
    assert set(sizings["plain_long_keepers"].roles) == set(energy_study.roles_of("half_rail", "plain"))


def test_clean_list_draws_and_names_every_role():
    sizings, _ = clean()
    for sizing in sizings.values():
        assert energy_study.undrawable(sizing) is None
        lines = sizing.subcircuit("sti_trial").splitlines()
        assert lines[0] == ".subckt sti_trial A Y VDD VSS VMID VPB VNB" and lines[-1] == ".ends"
        assert len(lines) == 2 + len(energy_study.decoder_lines(sizing.family, sizing.form)) + 6


# LIMIT OF SIZINGS PER FAMILY

def test_twenty_four_of_one_family_pass(tmp_path):
    sizings, _ = energy_study.read_sizings(with_ratioed(tmp_path, 24))
    assert sum(sizing.family == "ratioed" for sizing in sizings) == 24
    assert len(sizings) == 27


def test_twenty_five_of_one_family_fail(tmp_path):
    with pytest.raises(energy_study.StudyError, match="25 sizings of the ratioed family, more than 24"):
        energy_study.read_sizings(with_ratioed(tmp_path, 25))


# BROKEN LISTS

@pytest.mark.parametrize("case, words", [
    ("sizings_unknown_role.toml", "nti_pull is no device role of ratioed"),
    ("sizings_other_form.toml", "nti_limit is no device role of half_rail plain"),
    ("sizings_no_default.toml", "sizing buffered_base: no size for nti_buffer_n"),
    ("sizings_garbled.toml", "sizings_garbled.toml: "),
    ("sizings_duplicate.toml", "sizing ratioed_drawn is given twice"),
    ("sizings_chosen_missing.toml", "the chosen sizing ratioed_short is not listed"),
    ("sizings_fractional_fingers.toml", "nti_pull_down: m must be a whole number of fingers"),
    ("sizings_absent.toml", "sizings_absent.toml: No such file"),
])
def test_broken_list_fails(case, words):
    with pytest.raises(energy_study.StudyError, match=words):
        energy_study.read_sizings(CASES / case)


@pytest.mark.parametrize("fingers, error", [("0", True), ("1", False), ("2.0", True)])
def test_fingers_at_the_limit(tmp_path, fingers, error):
    path = tmp_path / "sizings.toml"
    path.write_text((CASES / "sizings_fractional_fingers.toml").read_text().replace("m = 1.5", f"m = {fingers}"))
    if error:
        with pytest.raises(energy_study.StudyError, match="whole number of fingers"):
            energy_study.read_sizings(path)
    else:
        (sizing,), _ = energy_study.read_sizings(path)
        assert sizing.roles["nti_pull_down"].m == 1


def test_role_without_model_fails(tmp_path):
    path = tmp_path / "sizings.toml"
    path.write_text((CASES / "sizings_no_default.toml").read_text() + "nti_buffer_n = {w = 0.42, l = 0.15, m = 1}\n")
    with pytest.raises(energy_study.StudyError, match="nti_buffer_n: no model"):
        energy_study.read_sizings(path)


# DRAWABLE SIZES

@pytest.mark.parametrize("role, device, drawable", [
    ("nti_pull_down", Device("nfet_01v8_lvt", 0.515, 0.25, 3), True),
    ("nti_pull_down", Device("nfet_01v8_lvt", 0.52, 0.25, 3), False),
    ("pti_pull_up", Device("pfet_01v8_lvt", 0.675, 0.35, 3), True),
    ("pti_pull_up", Device("pfet_01v8_lvt", 0.68, 0.35, 3), False),
    ("pti_pull_up", Device("pfet_01v8_lvt", 0.65, 0.345, 3), False),
    ("inverter_n", Device("nfet_01v8", 2.0, 0.15, 1), True),
    ("inverter_p", Device("pfet_01v8_hvt", 2.0, 0.15, 1), True),
])
def test_undrawable_at_each_limit(role, device, drawable):
    # 5 nm past each limit
    sizings, _ = clean()
    reason = energy_study.undrawable(with_device(sizings["ratioed_drawn"], role, device))
    if drawable:
        assert reason is None
    else:
        assert reason.startswith(f"{role}: ")


# JUDGEMENT

def corner(nti=(25.0, 25.0), pti=(75.0, 75.0), misses=(), settle=2e-9):
    return energy_bench.Result(1.8, nti_switch_pct=list(nti), pti_switch_pct=list(pti), band_misses=list(misses),
                               worst_settle_s=settle, worst_settle_step=((0.0,), (85.0,)))


def both(**changes):
    return {"tt": corner(), "ss": corner(), **changes}


def test_clean_result_counts():
    assert energy_study.reasons_against(both()) == []


@pytest.mark.parametrize("name", ["tt", "ss"])
@pytest.mark.parametrize("kind, point, counts", [
    ("nti", 15.01, True), ("nti", 14.99, False), ("nti", 34.99, True), ("nti", 35.01, False),
    ("pti", 65.01, True), ("pti", 64.99, False), ("pti", 84.99, True), ("pti", 85.01, False),
])
def test_switching_point_at_each_band_edge(name, kind, point, counts):
    # Point on the down sweep
    centre = 25.0 if kind == "nti" else 75.0
    reasons = energy_study.reasons_against(both(**{name: corner(**{kind: (centre, point)})}))
    if counts:
        assert reasons == []
    else:
        assert reasons == [f"{name}: {kind.upper()} switches at {point:.2f}% of VDD, outside "
                           f"{15 if kind == 'nti' else 65} to {35 if kind == 'nti' else 85}%"]


def test_missing_switching_point():
    assert energy_study.reasons_against(both(ss=corner(pti=()))) == ["ss: no PTI switching point"]


def test_band_miss():
    miss = "Y at 7.00% of VDD with the inputs at 85% (dc_up)"
    assert energy_study.reasons_against(both(tt=corner(misses=[miss]))) == [f"tt: {miss} is outside its output band"]


@pytest.mark.parametrize("settle, counts", [(9.99e-9, True), (10.01e-9, False)])
def test_settle_against_the_cycle(settle, counts):
    reasons = energy_study.reasons_against(both(ss=corner(settle=settle)))
    slow = "ss: Y takes 10.01 ns to settle in its band after A steps from 0 to 85% of VDD, longer than a 10 ns cycle"
    assert reasons == ([] if counts else [slow])


def test_step_that_never_settles():
    reasons = energy_study.reasons_against(both(tt=corner(settle=float("inf"))))
    assert reasons == ["tt: Y does not settle in its band within the step after A steps from 0 to 85% of VDD, "
                       "longer than a 10 ns cycle"]


def test_failed_corner():
    failure = "ngspice exit 1 in half_rail_ss, see its ngspice.log"
    assert energy_study.reasons_against(both(ss=failure)) == [f"ss: {failure}"]


@pytest.mark.parametrize("missing", ["tt", "ss"])
def test_missing_corner(missing):
    results = both()
    del results[missing]
    assert energy_study.reasons_against(results) == [f"{missing}: not run"]


# PICK

@pytest.mark.parametrize("candidates", [
    [("limited_wide", 30.0e-15, []), ("ratioed_drawn", 45.0e-15, [])],
    [("ratioed_drawn", 45.0e-15, []), ("limited_wide", 30.0e-15, [])],
])
def test_least_energy_wins_in_either_order(candidates):
    assert energy_study.pick(candidates) == "limited_wide"


@pytest.mark.parametrize("candidates", [
    [("limited_wide", 30.0e-15, ["ss: not run"]), ("ratioed_drawn", 45.0e-15, [])],
    [("ratioed_drawn", 45.0e-15, []), ("limited_wide", 30.0e-15, ["ss: not run"])],
])
def test_least_energy_that_does_not_count_loses(candidates):
    assert energy_study.pick(candidates) == "ratioed_drawn"


@pytest.mark.parametrize("candidates", [
    [("buffered_base", 30.0e-15, []), ("limited_wide", 30.0e-15, [])],
    [("limited_wide", 30.0e-15, []), ("buffered_base", 30.0e-15, [])],
])
def test_tie_goes_to_the_first_name(candidates):
    assert energy_study.pick(candidates) == "buffered_base"


@pytest.mark.parametrize("candidates", [[("ratioed_drawn", 45.0e-15, ["tt: not run"])], []])
def test_none_counting_fails(candidates):
    with pytest.raises(energy_study.StudyError, match="holds its bands at both corners"):
        energy_study.pick(candidates)


# DECODER LINES FOR A CELL SCHEMATIC

def test_ratioed_decoder_lines():
    sizings, _ = clean()
    assert energy_study.decoder_cdl(sizings["ratioed_drawn"], "_B") == [
        "XMnti_n_B nti_B A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3",
        "XMnti_p_B nti_B A VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=2 m=1",
        "XMpti_n_B pti_B A VSS VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=1",
        "XMpti_p_B pti_B A VDD VPB sky130_fd_pr__pfet_01v8_lvt w=0.65 l=0.35 m=3",
        "XMnti_b_n_B nti_b_B nti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1",
        "XMnti_b_p_B nti_b_B nti_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1",
        "XMpti_b_n_B pti_b_B pti_B VSS VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=1",
        "XMpti_b_p_B pti_b_B pti_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 m=1",
    ]


def test_half_rail_decoder_keeps_vmid():
    sizings, _ = clean()
    lines = energy_study.decoder_cdl(sizings["plain_long_keepers"], "_B")
    assert lines[:2] == [
        "XMnti_half_n_B nti_half_B A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 m=1",
        "XMnti_half_p_B nti_half_B A VMID VPB sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 m=1",
    ]
    assert "XMnti_b_keep_B nti_b_B nti_B VDD VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 m=1" in lines
    kept = {"A", "VDD", "VSS", "VMID", "VPB", "VNB"}
    for line in lines:
        instance, drain, gate, source, body = line.split()[:5]
        assert instance.endswith("_B") and body in ("VPB", "VNB")
        for net in (drain, gate, source):
            assert net in kept or net.endswith("_B")


def test_no_suffix_gives_the_schematic_names():
    sizings, _ = clean()
    lines = energy_study.decoder_cdl(sizings["ratioed_drawn"])
    assert lines[0] == "XMnti_n nti A VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3"


def test_decoder_reads_the_pin_it_is_given():
    sizings, _ = clean()
    lines = energy_study.decoder_cdl(sizings["ratioed_drawn"], "_B", "B")
    assert lines[0] == "XMnti_n_B nti_B B VSS VNB sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.25 m=3"
    assert not [line for line in lines if " A " in line]


# OUTPUT STAGE FROM STI'S SCHEMATIC

def test_output_stage_is_read_from_the_schematic(tmp_path):
    path = tmp_path / "sti.cdl"
    path.write_text(".subckt sti A Y VDD VSS VMID VPB VNB\n* OUTPUT STAGE\nXMup Y  nti_b VDD VPB m\n.ends\n")
    assert energy_study.output_stage(path) == ["XMup Y nti_b VDD VPB m"]


@pytest.mark.parametrize("text, words", [
    (None, "No such file"),
    (".subckt sti A Y\nXMup Y nti_b VDD VPB m\n.ends\n", "0 OUTPUT STAGE headings"),
    (".subckt sti A Y\n* OUTPUT STAGE\n.ends\n", "no device under"),
])
def test_broken_output_stage_fails(tmp_path, text, words):
    path = tmp_path / "sti.cdl"
    if text is not None:
        path.write_text(text)
    with pytest.raises(energy_study.StudyError, match=words):
        energy_study.output_stage(path)
