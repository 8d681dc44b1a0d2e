import pytest

from conftest import CASES, run

GUARD = CASES / "guard"


def test_case_within_every_limit_is_written(optern, tmp_path):
    result = run([optern, "shapes", GUARD / "base.cell", "--out", tmp_path])
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in tmp_path.iterdir()) == ["base.gds", "base.lef", "base.mag"]


@pytest.mark.parametrize("case, rule", [
    ("met1_width.cell", "met1.1"),
    ("met1_spacing.cell", "met1.2"),
    ("mcon_enclosure.cell", "met1.4"),
])
def test_case_just_past_a_limit_is_refused(optern, tmp_path, case, rule):
    result = run([optern, "shapes", GUARD / case, "--out", tmp_path])
    assert result.returncode == 1
    assert rule in result.stderr
    assert "nothing written" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_unknown_layer_names_the_line(optern, tmp_path):
    case = tmp_path / "garbled.cell"
    case.write_text("cell garbled 920 2720\nshape metal9 0 0 100 100 x\n")
    result = run([optern, "shapes", case, "--out", tmp_path / "out"])
    assert result.returncode == 1
    assert "garbled.cell:2" in result.stderr and "metal9" in result.stderr
    assert not (tmp_path / "out").exists()


def test_number_that_is_not_one_names_the_line(optern, tmp_path):
    case = tmp_path / "garbled.cell"
    case.write_text("cell garbled 920 2720\nshape met1 0 0 1x0 100 x\n")
    result = run([optern, "shapes", case, "--out", tmp_path / "out"])
    assert result.returncode == 1
    assert "garbled.cell:2" in result.stderr


def test_missing_case_fails(optern, tmp_path):
    result = run([optern, "shapes", tmp_path / "absent.cell", "--out", tmp_path / "out"])
    assert result.returncode == 1
    assert "cannot read" in result.stderr
