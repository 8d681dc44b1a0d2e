import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import klayout.db as kdb
import pytest

from conftest import CASES, run

SMALL = CASES / "views" / "small.cell"
LAYERS = {"nwell": (64, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "met2": (69, 20)}
LABEL_PURPOSE = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "nwell": (64, 5), "pwell": (64, 59)}
PIN_PURPOSE = {"li1": (67, 16), "met1": (68, 16), "met2": (69, 16), "nwell": (64, 16), "pwell": (122, 16)}


def read_case(path):
    shapes, pins = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "shape":
            shapes.append((words[1], tuple(int(w) for w in words[2:6]), words[6] if len(words) > 6 else ""))
        elif words[0] == "pin":
            pins.append((words[1], words[2], words[3], words[4], tuple(int(w) for w in words[5:9])))
    return shapes, pins


def region_of(rects):
    region = kdb.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(kdb.Box(x0, y0, x1, y1))
    return region.merged()


def gds_region(path, layer, datatype):
    layout = kdb.Layout()
    layout.read(str(path))
    index = layout.find_layer(layer, datatype)
    if index is None:
        return kdb.Region()
    return kdb.Region(layout.top_cell().begin_shapes_rec(index)).merged()


@pytest.fixture(scope="module")
def small_views(optern, tmp_path_factory):
    out = tmp_path_factory.mktemp("small")
    result = run([optern, "shapes", SMALL, "--out", out])
    assert result.returncode == 0, result.stderr
    return out


# GDS WRITER
def test_gds_holds_every_shape_of_the_case(small_views):
    shapes, _ = read_case(SMALL)
    library = gdstk.read_gds(str(small_views / "small.gds"))
    assert library.unit == pytest.approx(1e-6) and library.precision == pytest.approx(1e-9)
    assert [c.name for c in library.top_level()] == ["small"]
    for name, (layer, datatype) in LAYERS.items():
        wanted = region_of(r for l, r, _ in shapes if l == name)
        drawn = gds_region(small_views / "small.gds", layer, datatype)
        assert (wanted ^ drawn).is_empty(), name


def test_gds_labels_each_pin_on_its_purpose(small_views):
    _, pins = read_case(SMALL)
    top = gdstk.read_gds(str(small_views / "small.gds")).top_level()[0]
    labels = {(l.text, l.layer, l.texttype): l.origin for l in top.labels}
    for name, _, _, layer, (x0, y0, x1, y1) in pins:
        text_layer = LABEL_PURPOSE[layer]
        assert labels[(name, *text_layer)] == pytest.approx(((x0 + x1) / 2000, (y0 + y1) / 2000)), name
        pin_layer = PIN_PURPOSE[layer]
        boxes = [tuple(round(v * 1000) for corner in p.bounding_box() for v in corner)
                 for p in top.polygons if (p.layer, p.datatype) == pin_layer]
        assert (x0, y0, x1, y1) in boxes, name


# LEF WRITER
def parse_lef(text):
    macro = re.search(r"MACRO (\S+)", text).group(1)
    size = tuple(float(v) for v in re.search(r"SIZE (\S+) BY (\S+) ;", text).groups())
    pins = {}
    for block in re.finditer(r"  PIN (\S+)\n(.*?)  END \1\n", text, re.S):
        name, body = block.groups()
        rects, layer = [], None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                rects.append((layer, tuple(round(float(v) * 1000) for v in words[1:5])))
        pins[name] = {"direction": re.search(r"DIRECTION (\S+)", body).group(1),
                      "use": re.search(r"USE (\S+)", body).group(1), "rects": rects}
    obs = re.search(r"  OBS\n(.*?)  END\n", text, re.S)
    obstructions, layer = [], None
    for line in (obs.group(1) if obs else "").splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"]:
            obstructions.append((layer, tuple(round(float(v) * 1000) for v in words[1:5])))
    return macro, size, list(pins), pins, obstructions


def test_lef_gives_size_pins_in_port_order_and_every_piece_of_metal(small_views):
    shapes, pins = read_case(SMALL)
    macro, size, order, lef_pins, obstructions = parse_lef((small_views / "small.lef").read_text())
    assert macro == "small" and size == (0.92, 2.72)
    assert order == ["A", "Y", "VDD", "VSS", "VMID", "VPB", "VNB"]
    assert lef_pins["A"]["direction"] == "INPUT" and lef_pins["Y"]["direction"] == "OUTPUT"
    assert lef_pins["VSS"]["use"] == "GROUND" and lef_pins["VMID"]["use"] == "POWER"

    # A signal pin carries all metal of its net, a supply only its designated place
    for layer in ("li1", "met1"):
        wanted = region_of(r for l, r, net in shapes if l == layer and net == "Y")
        got = region_of(r for l, r in lef_pins["Y"]["rects"] if l == layer)
        assert (wanted ^ got).is_empty(), layer
    assert lef_pins["VMID"]["rects"] == [("met2", (160, 380, 300, 2340))]

    # A signal's met2 is an obstruction, so the VMID stub is the only met2 pin
    assert [name for name, pin in lef_pins.items() if any(l == "met2" for l, _ in pin["rects"])] == ["VMID"]
    y_met2 = region_of(r for l, r, net in shapes if l == "met2" and net == "Y")
    assert not y_met2.is_empty()
    assert (y_met2 - region_of(r for l, r in obstructions if l == "met2")).is_empty()

    # Everything else on li1 and met1 is an obstruction, and nothing is both
    for layer in ("li1", "met1"):
        metal = region_of(r for l, r, _ in shapes if l == layer)
        pin_metal = region_of(r for p in lef_pins.values() for l, r in p["rects"] if l == layer)
        obstruction = region_of(r for l, r in obstructions if l == layer)
        assert (metal - pin_metal - obstruction).is_empty(), layer
        assert (obstruction & region_of(r for l, r, net in shapes if l == layer and net in ("A", "Y"))).is_empty()


# MAG WRITER
def test_mag_reads_back_into_the_same_conductors(small_views, tmp_path):
    assert shutil.which("magic"), "magic is missing"
    shutil.copy(small_views / "small.mag", tmp_path)
    script = tmp_path / "back.tcl"
    script.write_text("load small\ngds write back.gds\nquit -noprompt\n")
    rc = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/magic/sky130A.magicrc"
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)], cwd=tmp_path,
                   stdin=subprocess.DEVNULL, capture_output=True, text=True, check=True)
    assert (tmp_path / "back.gds").is_file()
    for name, (layer, datatype) in LAYERS.items():
        ours = gds_region(small_views / "small.gds", layer, datatype)
        magic = gds_region(tmp_path / "back.gds", layer, datatype)
        assert (ours ^ magic).is_empty(), name
