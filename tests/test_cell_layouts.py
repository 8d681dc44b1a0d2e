import gdstk
import klayout.db as kdb
import pytest

SITE = 460
HEIGHT = 2720
SUPPLIES = ["VDD", "VSS", "VMID", "VPB", "VNB"]
CELLS = {"sti": ["A", "Y"], "tmin": ["A", "B", "Y"]}


@pytest.fixture(scope="module", params=sorted(CELLS))
def cell(request, built_cells):
    gds = built_cells / f"{request.param}.gds"
    assert gds.is_file(), f"{gds} is missing; run make first"
    return request.param, gds


@pytest.fixture(scope="module")
def layout(cell):
    layout = kdb.Layout()
    layout.read(str(cell[1]))
    return layout


def region(layout, layer, datatype):
    index = layout.find_layer(layer, datatype)
    assert index is not None, f"no shapes on {layer}/{datatype}"
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def test_one_top_cell_on_whole_sites(cell):
    name, gds = cell
    library = gdstk.read_gds(str(gds))
    tops = library.top_level()
    assert [c.name for c in tops] == [name]
    boundary = [p for p in tops[0].polygons if (p.layer, p.datatype) == (235, 4)]
    assert len(boundary) == 1
    (x0, y0), (x1, y1) = (tuple(round(v * 1000) for v in corner) for corner in boundary[0].bounding_box())
    assert (x0, y0, y1) == (0, 0, HEIGHT)
    assert x1 % SITE == 0 and x1 > 0


def test_rails_span_the_cell(layout):
    met1 = region(layout, 68, 20)
    boundary = region(layout, 235, 4).bbox()
    for y0, y1 in ((-240, 240), (2480, 2960)):
        rail = kdb.Region(kdb.Box(boundary.left, y0, boundary.right, y1))
        assert (rail - met1).is_empty(), (y0, y1)


def test_every_port_is_labelled_in_the_top_cell(cell):
    name, gds = cell
    ports = CELLS[name] + SUPPLIES
    top = gdstk.read_gds(str(gds)).top_level()[0]
    assert sorted({label.text for label in top.labels} & set(ports)) == sorted(ports)


def test_vmid_stub_stops_short_of_both_rails(layout):
    # The stub must leave pdngen's via pads on the rails 0.38 um of met2 spacing
    top = layout.top_cell()
    labels = [s.text for s in top.shapes(layout.find_layer(69, 5)).each() if s.is_text()]
    assert [t.string for t in labels] == ["VMID"]
    point = labels[0].trans.disp
    stub = [p for p in region(layout, 69, 20).each() if p.bbox().contains(point)]
    assert len(stub) == 1
    box = stub[0].bbox()
    assert (box.left + box.right) // 2 == SITE // 2
    assert box.bottom == 380 and box.top == 2340


def test_every_vertex_on_the_manufacturing_grid(cell):
    library = gdstk.read_gds(str(cell[1]))
    for polygon in library.top_level()[0].polygons:
        for x, y in polygon.points:
            for value in (x, y):
                nm = value * 1000
                assert abs(nm - round(nm)) < 1e-6 and round(nm) % 5 == 0, (polygon.layer, polygon.datatype, x, y)
