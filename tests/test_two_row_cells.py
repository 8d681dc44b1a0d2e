import re

import gdstk
import klayout.db as kdb
import pytest

from conftest import ROOT

SITE = 460
HEIGHT = 5440
RAIL_HALF = 240
BOUNDARY = (235, 4)
MET1 = (68, 20)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
NWELL = (64, 20)
TWO_ROW_CELLS = ["tha", "tdffrs"]
# VMID stub of each half: centred 0.23 um from the left side, stopping 0.38 um short of each rail centre
STUBS = [(380, 2340), (3100, 5060)]


def region(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def lef_size_and_site(lef):
    text = lef.read_text()
    size = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", text, re.M)
    site = re.search(r"^\s*SITE\s+(\S+)\s*;", text, re.M)
    if not size or not site:
        raise ValueError(f"{lef} has no SIZE or no SITE")
    return round(float(size.group(1)) * 1000), round(float(size.group(2)) * 1000), site.group(1)


def problems(gds, lef):
    """Every way the drawn cell departs from the two-row template, as sentences."""
    found = []

    # TOP CELL AND BOUNDARY
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    if len(tops) != 1:
        return [f"{len(tops)} top cells"]
    boundary = [p for p in tops[0].polygons if (p.layer, p.datatype) == BOUNDARY]
    if len(boundary) != 1:
        return [f"{len(boundary)} prBoundary shapes"]
    (x0, y0), (x1, y1) = (tuple(round(v * 1000) for v in corner) for corner in boundary[0].bounding_box())
    width = x1 - x0
    if (x0, y0, y1) != (0, 0, HEIGHT):
        found.append(f"boundary from ({x0}, {y0}) to ({x1}, {y1}) nm, not 0, 0 to width, {HEIGHT}")
    if width <= 0 or width % SITE:
        found.append(f"boundary {width} nm wide, not whole sites")

    # GRID
    for polygon in tops[0].polygons:
        for x, y in polygon.points:
            for value in (x, y):
                nm = value * 1000
                if abs(nm - round(nm)) > 1e-6 or round(nm) % 5:
                    found.append(f"vertex ({x}, {y}) on {polygon.layer}/{polygon.datatype} off the 5 nm grid")

    # RAILS AND WELL
    layout = kdb.Layout()
    layout.read(str(gds))
    met1 = region(layout, MET1)
    for name, centre in (("VSS", 0), ("VDD", HEIGHT // 2), ("VSS", HEIGHT)):
        rail = kdb.Region(kdb.Box(0, centre - RAIL_HALF, width, centre + RAIL_HALF))
        if not (rail - met1).is_empty():
            found.append(f"no whole {name} rail on met1 centred on y {centre} nm")
    nwell = region(layout, NWELL)
    boxes = [p.bbox() for p in nwell.each()]
    if len(boxes) != 1 or (boxes[0].bottom, boxes[0].top) != (1305, 4135):
        found.append(f"nwell {[(b.bottom, b.top) for b in boxes]}, not one region from y 1305 to 4135 nm")

    # VMID STUBS
    labels = [s.text for s in layout.top_cell().shapes(layout.find_layer(*MET2_LABEL)).each() if s.is_text()] \
        if layout.find_layer(*MET2_LABEL) is not None else []
    met2 = region(layout, MET2)
    spans = []
    for label in labels:
        if label.string != "VMID":
            continue
        point = label.trans.disp
        pieces = [p.bbox() for p in met2.each() if p.bbox().contains(point)]
        if len(pieces) == 1 and (pieces[0].left + pieces[0].right) // 2 == SITE // 2:
            spans.append((pieces[0].bottom, pieces[0].top))
    if sorted(spans) != STUBS:
        found.append(f"VMID stubs labelled at x {SITE // 2} nm span {sorted(spans)}, not {STUBS}")

    # LEF
    lef_width, lef_height, site = lef_size_and_site(lef)
    if (lef_width, lef_height) != (width, y1 - y0):
        found.append(f"LEF SIZE {lef_width} by {lef_height} nm, GDS {width} by {y1 - y0} nm")
    if site != "unithddbl":
        found.append(f"LEF SITE {site}, not unithddbl")
    return found


# BUILT CELLS
@pytest.mark.parametrize("name", TWO_ROW_CELLS)
def test_two_row_cell_keeps_the_template(name, built_cells):
    gds = built_cells / f"{name}.gds"
    assert gds.is_file(), f"{gds} is missing; run make first"
    assert problems(gds, built_cells / f"{name}.lef") == []


@pytest.mark.parametrize("name", TWO_ROW_CELLS)
def test_committed_lef_names_the_double_site(name):
    assert lef_size_and_site(ROOT / "lef" / f"{name}.lef")[2] == "unithddbl"


# PLANTED FAULTS, each on a copy of THA's built views
@pytest.fixture
def copy(built_cells, tmp_path):
    library = gdstk.read_gds(str(built_cells / "tha.gds"))
    lef = tmp_path / "tha.lef"
    lef.write_text((built_cells / "tha.lef").read_text())
    return library, tmp_path / "tha.gds", lef


def write(library, path):
    library.write_gds(str(path))
    return path


def test_a_boundary_one_row_tall_fails(copy):
    library, gds, lef = copy
    top = library.top_level()[0]
    for polygon in [p for p in top.polygons if (p.layer, p.datatype) == BOUNDARY]:
        (x0, _), (x1, _) = polygon.bounding_box()
        top.remove(polygon)
        top.add(gdstk.rectangle((x0, 0), (x1, 2.72), layer=BOUNDARY[0], datatype=BOUNDARY[1]))
    found = problems(write(library, gds), lef)
    assert any("boundary" in p for p in found) and any("LEF SIZE" in p for p in found)


def test_a_missing_upper_rail_fails(copy):
    library, gds, lef = copy
    top = library.top_level()[0]
    for polygon in [p for p in top.polygons if (p.layer, p.datatype) == MET1 and p.bounding_box()[1][1] > 5.6]:
        top.remove(polygon)
    assert any("VSS rail" in p and "5440" in p for p in problems(write(library, gds), lef))


def test_a_stub_that_reaches_the_vdd_rail_fails(copy):
    library, gds, lef = copy
    top = library.top_level()[0]
    top.add(gdstk.rectangle((0.16, 2.3), (0.30, 2.6), layer=MET2[0], datatype=MET2[1]))
    assert any("VMID stubs" in p for p in problems(write(library, gds), lef))


def test_a_vertex_off_the_grid_fails(copy):
    library, gds, lef = copy
    library.top_level()[0].add(gdstk.rectangle((1.0, 1.0), (1.502, 1.2), layer=MET1[0], datatype=MET1[1]))
    assert any("off the 5 nm grid" in p for p in problems(write(library, gds), lef))


def test_a_single_row_site_in_the_lef_fails(copy):
    library, gds, lef = copy
    lef.write_text(lef.read_text().replace("SITE unithddbl ;", "SITE unithd ;"))
    assert problems(write(library, gds), lef) == ["LEF SITE unithd, not unithddbl"]


def test_a_lef_without_size_fails(copy):
    library, gds, lef = copy
    lef.write_text(re.sub(r"^\s*SIZE.*$", "", lef.read_text(), flags=re.M))
    with pytest.raises(ValueError, match="no SIZE"):
        problems(write(library, gds), lef)


def test_a_garbled_gds_fails(copy, tmp_path):
    _, _, lef = copy
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a stream" * 8)
    with pytest.raises(OSError):
        problems(path, lef)


@pytest.mark.parametrize("name", TWO_ROW_CELLS)
def test_every_port_is_labelled_in_the_top_cell(name, built_cells):
    ports = re.search(rf"^\.subckt {name} (.*)$", (ROOT / "cells" / f"{name}.cdl").read_text(), re.M).group(1).split()
    top = gdstk.read_gds(str(built_cells / f"{name}.gds")).top_level()[0]
    assert sorted({label.text for label in top.labels} & set(ports)) == sorted(ports)


def test_storage_nodes_are_labelled_in_the_top_cell(built_cells):
    top = gdstk.read_gds(str(built_cells / "tdffrs.gds")).top_level()[0]
    labels = {label.text for label in top.labels}
    assert {"master_store", "slave_store"} <= labels
