import os

from conftest import ROOT, run

SIZES = ROOT / "build" / "sizes.tsv"


def cell(optern, out, *extra, env=None):
    return run([optern, "cell", *extra, "--out", out, "--sizes", SIZES], env=env)


def leftovers(folder):
    return sorted(p.name for p in folder.iterdir()) if folder.exists() else []


def test_sti_writes_four_views_and_no_temporary_file(optern, tmp_path):
    assert SIZES.is_file(), "build/sizes.tsv is missing; run make first"
    result = cell(optern, tmp_path, "sti")
    assert result.returncode == 0, result.stderr
    assert leftovers(tmp_path) == ["sti.cdl", "sti.gds", "sti.lef", "sti.mag"]
    assert (tmp_path / "sti.cdl").read_text() == (ROOT / "cells" / "sti.cdl").read_text()


def test_unknown_cell_is_named(optern, tmp_path):
    result = cell(optern, tmp_path / "out", "nokit")
    assert result.returncode == 1
    assert "unknown cell 'nokit'" in result.stderr and "sti" in result.stderr
    assert leftovers(tmp_path / "out") == []


def test_missing_pdk_root(optern, tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    result = cell(optern, tmp_path / "out", "sti", env=env)
    assert result.returncode == 1
    assert "PDK_ROOT is not set" in result.stderr
    assert leftovers(tmp_path / "out") == []


def test_wrong_pdk_root(optern, tmp_path):
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = cell(optern, tmp_path / "out", "sti", env=env)
    assert result.returncode == 1
    assert "has no sky130A" in result.stderr
    assert leftovers(tmp_path / "out") == []


def test_unwritable_folder(optern, tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    result = cell(optern, blocker / "out", "sti")
    assert result.returncode == 1
    assert "cannot make output folder" in result.stderr


def test_output_that_is_a_file(optern, tmp_path):
    target = tmp_path / "views"
    target.write_text("")
    result = cell(optern, target, "sti")
    assert result.returncode == 1
    assert "is not a folder" in result.stderr


def test_missing_schematic(optern, tmp_path):
    result = cell(optern, tmp_path / "out", "sti", "--cells", tmp_path)
    assert result.returncode == 1
    assert "no schematic" in result.stderr
    assert leftovers(tmp_path / "out") == []


def test_garbled_schematic_names_the_line(optern, tmp_path):
    text = (ROOT / "cells" / "sti.cdl").read_text().replace("w=0.42 l=4 m=1", "w=0.42 l=four m=1")
    (tmp_path / "sti.cdl").write_text(text)
    result = cell(optern, tmp_path / "out", "sti", "--cells", tmp_path)
    assert result.returncode == 1
    assert "sti.cdl:" in result.stderr and "four" in result.stderr
    assert leftovers(tmp_path / "out") == []


def test_schematic_that_differs_from_the_drawn_wiring(optern, tmp_path):
    text = (ROOT / "cells" / "sti.cdl").read_text().replace("XMdown Y pti_b VSS", "XMdown Y nti_b VSS")
    (tmp_path / "sti.cdl").write_text(text)
    result = cell(optern, tmp_path / "out", "sti", "--cells", tmp_path)
    assert result.returncode == 1
    assert "between Y and VSS on pti_b" in result.stderr
    assert leftovers(tmp_path / "out") == []


def test_size_without_a_clean_model_is_refused(optern, tmp_path):
    table = SIZES.read_text().splitlines()
    marked = [line.replace("\tok\tok", "\tok\tBSIM parameter check failed")
              if line.startswith("sky130_fd_pr__nfet_01v8\t0.42\t4") else line for line in table]
    assert marked != table
    bad = tmp_path / "sizes.tsv"
    bad.write_text("\n".join(marked) + "\n")
    result = run([optern, "cell", "sti", "--out", tmp_path / "out", "--sizes", bad])
    assert result.returncode == 1
    assert "no valid model" in result.stderr and "ss" in result.stderr
    assert leftovers(tmp_path / "out") == []


def test_size_never_simulated_is_refused(optern, tmp_path):
    table = [line for line in SIZES.read_text().splitlines() if not line.startswith("sky130_fd_pr__nfet_01v8\t0.42\t4")]
    bad = tmp_path / "sizes.tsv"
    bad.write_text("\n".join(table) + "\n")
    result = run([optern, "cell", "sti", "--out", tmp_path / "out", "--sizes", bad])
    assert result.returncode == 1
    assert "was not simulated" in result.stderr


def test_missing_size_table(optern, tmp_path):
    result = run([optern, "cell", "sti", "--out", tmp_path / "out", "--sizes", tmp_path / "absent.tsv"])
    assert result.returncode == 1
    assert "no size table" in result.stderr


def test_usage_errors(optern):
    assert run([optern]).returncode == 2
    assert run([optern, "cell", "sti"]).returncode == 2
    assert run([optern, "cell", "sti", "--out"]).returncode == 2
    assert run([optern, "frobnicate"]).returncode == 2
