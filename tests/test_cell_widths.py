import tomllib

import gdstk
import pytest

from conftest import ROOT

SITE_NM = 460
MOST_SITES = 59
BOUNDARY = (235, 4)


def sites(gds):
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    assert len(tops) == 1, f"{gds} has {len(tops)} top cells"
    boundary = [p for p in tops[0].polygons if (p.layer, p.datatype) == BOUNDARY]
    assert len(boundary) == 1, f"{gds} has {len(boundary)} prBoundary shapes"
    (x0, _), (x1, _) = boundary[0].bounding_box()
    width_nm = round((x1 - x0) * 1000)
    assert width_nm > 0 and width_nm % SITE_NM == 0, f"{gds} is {width_nm} nm wide, not whole sites"
    return width_nm // SITE_NM


def check_width(gds):
    count = sites(gds)
    assert count <= MOST_SITES, f"{gds} is {count} sites wide, more than {MOST_SITES}"
    return count


def drawn(folder, name, width_um, height_um=2.72):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    cell.add(gdstk.rectangle((0, 0), (width_um, height_um), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    path = folder / f"{name}.gds"
    library.write_gds(str(path))
    return path


# BUILT CELLS
def test_every_built_cell_fits_between_tap_columns(built_cells):
    listed = tomllib.loads((ROOT / "signoff" / "optern.toml").read_text())["library"]["cells"]
    for name in listed:
        assert (built_cells / f"{name}.gds").is_file(), f"{name}.gds is missing; run make first"

    built = sorted(built_cells.glob("*.gds"))
    assert built
    for gds in built:
        check_width(gds)


# LIMIT
def test_a_cell_of_exactly_59_sites_fits(tmp_path):
    assert check_width(drawn(tmp_path, "widest", 27.14)) == 59


def test_one_site_past_the_limit_fails(tmp_path):
    with pytest.raises(AssertionError, match="60 sites wide"):
        check_width(drawn(tmp_path, "too_wide", 27.60))


def test_a_two_row_cell_is_held_to_the_same_width(tmp_path):
    with pytest.raises(AssertionError, match="60 sites wide"):
        check_width(drawn(tmp_path, "too_wide_double", 27.60, 5.44))


def test_a_width_off_the_site_grid_fails(tmp_path):
    with pytest.raises(AssertionError, match="not whole sites"):
        check_width(drawn(tmp_path, "off_grid", 27.15))


# BAD INPUT
def test_a_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        check_width(tmp_path / "absent.gds")


def test_a_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(OSError):
        check_width(path)


def test_a_cell_without_a_boundary_fails(tmp_path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.new_cell("bare").add(gdstk.rectangle((0, 0), (1.38, 2.72), layer=68, datatype=20))
    path = tmp_path / "bare.gds"
    library.write_gds(str(path))
    with pytest.raises(AssertionError, match="0 prBoundary shapes"):
        check_width(path)
