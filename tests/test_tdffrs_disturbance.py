import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCH = Path("tests") / "faults" / "tdffrs_master_feedback_cut.patch"
DECK = Path("tests") / "cases" / "disturbance" / "tdffrs_disturbance.sp"
NETLIST = Path("build") / "extracted" / "tdffrs.spice"
BENCH = "tdffrs_disturbance"
CONFIG = "signoff/optern.toml"
NODE = "master_store"
LEVELS = (0, 1)

PUSH_AMPS = 10e-9
PUSH_SECONDS = 2e-6
AGREEMENT = 1.5

ENVIRONMENT = dict(os.environ, OMP_NUM_THREADS="1")


class NetlistError(Exception):
    pass


# THIN OXIDE
# Cox = epsrox * eps0 / toxe. Every bin of each model in the kit's combined continuous FET models
# carries the same oxide:
#   nfet_01v8, nfet_01v8_lvt   "+ rgatemod = 0 epsrox = 3.9 toxe = 4.148E-9"
#   pfet_01v8_hvt, pfet_01v8_lvt   "+ rgatemod = 0 epsrox = 3.9 toxe = 4.23E-9"
EPSROX = 3.9
VACUUM_F_PER_M = 8.8541878128e-12
TOXE_M = {
    "sky130_fd_pr__nfet_01v8": 4.148e-9,
    "sky130_fd_pr__nfet_01v8_lvt": 4.148e-9,
    "sky130_fd_pr__pfet_01v8_hvt": 4.23e-9,
    "sky130_fd_pr__pfet_01v8_lvt": 4.23e-9,
}


def oxide_f_per_um2(model):
    if model not in TOXE_M:
        raise NetlistError(f"no oxide thickness for {model}")
    return EPSROX * VACUUM_F_PER_M / TOXE_M[model] * 1e-12


# JUNCTIONS AT TT
# Each diffusion has a bottom, a sidewall away from the gate and a sidewall along the gate edge, each
# with its zero-bias capacitance, grading and built-in voltage. From every bin of the same models:
#   nfet_01v8
#     "+ jsws = 6E-10 cjs = {sw_nsd_pw_cj} mjs = 0.44"
#     "+ mjsws = 9E-4 cjsws = {3.67354204E-11*sw_func_nsd_pw_cj} cjswgs = {2.38232788E-10*sw_func_nsd_pw_cj}"
#     "+ mjswgs = 0.8 pbs = 0.729 pbsws = 0.2"
#     "+ pbswgs = 0.95578 xrcrg1 = 12 xrcrg2 = 1"
#   pfet_01v8_hvt
#     "+ jsws = 8.200000000000001E-10 cjs = {7.433E-04*sw_func_psd_nw_cj} mjs = 0.34629"
#     "+ mjsws = 0.26859 cjsws = {9.2435E-11*sw_func_psd_nw_cj} cjswgs = {2.4701E-10*sw_func_psd_nw_cj}"
#     "+ mjswgs = 0.70393 pbs = 0.6587 pbsws = 0.7418"
#     "+ pbswgs = 1.3925 xrcrg1 = 12 xrcrg2 = 1"
# The scale factors at tt follow from the kit's tt FET parameters and its global models:
#   ".param sw_nsd_pw_cj = {0.00135+corner_factor*0.0} + ..."  "+ sw_func_nsd_pw_cj = {sw_nsd_pw_cj/1.35E-03}"
#   ".param sw_psd_nw_cj = {0.0007408+corner_factor*0.0} + ..."  "+ sw_func_psd_nw_cj = {sw_psd_nw_cj/7.3802e-4}"
NSD_SCALE = 0.00135 / 1.35e-3
PSD_SCALE = 0.0007408 / 7.3802e-4


@dataclass(frozen=True)
class Part:
    farads: float
    grading: float
    built_in_v: float

    def at(self, reverse_v):
        return self.farads * (1 + reverse_v / self.built_in_v) ** -self.grading


@dataclass(frozen=True)
class Junction:
    body: str
    bottom: Part
    sidewall: Part
    gate_edge: Part


JUNCTIONS = {
    "sky130_fd_pr__nfet_01v8": Junction("n", Part(0.00135 * NSD_SCALE, 0.44, 0.729),
                                        Part(3.67354204e-11 * NSD_SCALE, 9e-4, 0.2),
                                        Part(2.38232788e-10 * NSD_SCALE, 0.8, 0.95578)),
    "sky130_fd_pr__pfet_01v8_hvt": Junction("p", Part(7.433e-4 * PSD_SCALE, 0.34629, 0.6587),
                                            Part(9.2435e-11 * PSD_SCALE, 0.26859, 0.7418),
                                            Part(2.4701e-10 * PSD_SCALE, 0.70393, 1.3925)),
}


# EXTRACTED NETLIST

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    sizes: dict


def read_netlist(path):
    """([Device], [(capacitor, net, net, farads)]) of the flat subcircuit that signoff extracts."""
    if not path.is_file():
        raise NetlistError(f"{path} is missing")
    devices, capacitors = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*") or words[0].lower() in (".subckt", ".ends"):
            continue
        try:
            if words[0].startswith("X") and len(words) == 12:
                sizes = dict(word.split("=") for word in words[6:])
                if set(sizes) != {"w", "l", "ad", "as", "pd", "ps"}:
                    raise ValueError(sorted(sizes))
                devices.append(Device(*words[:6], {key: float(value) for key, value in sizes.items()}))
                continue
            if words[0].startswith("Cw") and len(words) == 4:
                capacitors.append((words[0], words[1], words[2], float(words[3])))
                continue
        except ValueError as error:
            raise NetlistError(f"{path}:{number}: cannot read {line!r}: {error}") from None
        raise NetlistError(f"{path}:{number}: cannot read {line!r}")
    return devices, capacitors


# HAND CALCULATION

@dataclass(frozen=True)
class Capacitance:
    wiring: float
    gate: float
    junction: float

    @property
    def total(self):
        return self.wiring + self.gate + self.junction


def diffusion(device, side, node_v, vdd):
    """Junction capacitance of one diffusion, with its reverse bias at the node's stored level."""
    if device.model not in JUNCTIONS:
        raise NetlistError(f"{device.name}: no junction figures for {device.model}")
    junction = JUNCTIONS[device.model]
    bodies = {"n": ("VNB", node_v), "p": ("VPB", vdd - node_v)}
    body, reverse_v = bodies[junction.body]
    if device.body != body:
        raise NetlistError(f"{device.name}: body on {device.body}, not {body}")

    # The models take the perimeter with the gate edge in it (permod = 1), so the sidewall away from
    # the gate is the perimeter less the drawn width.
    width = device.sizes["w"]
    area, perimeter = device.sizes["a" + side], device.sizes["p" + side]
    bottom = junction.bottom.at(reverse_v) * area * 1e-12
    sidewall = junction.sidewall.at(reverse_v) * (perimeter - width) * 1e-6
    gate_edge = junction.gate_edge.at(reverse_v) * width * 1e-6
    return bottom + sidewall + gate_edge


def capacitance(path, node_v, vdd, node=NODE):
    devices, capacitors = read_netlist(path)
    wiring = [farads for _, first, second, farads in capacitors if node in (first, second)]
    gates = [device for device in devices if device.gate == node]
    diffusions = [(device, side) for device in devices
                  for side, net in (("d", device.drain), ("s", device.source)) if net == node]
    if not (wiring and gates and diffusions):
        raise NetlistError(f"{path}: {node} has {len(wiring)} wiring capacitors, {len(gates)} gates and "
                           f"{len(diffusions)} diffusions")

    gate = sum(device.sizes["w"] * device.sizes["l"] * oxide_f_per_um2(device.model) for device in gates)

    # Magic splits a diffusion that two devices share between them, so the shares add up to the whole
    junction = sum(diffusion(device, side, node_v, vdd) for device, side in diffusions)
    return Capacitance(sum(wiring), gate, junction)


def movement(farads, amps=PUSH_AMPS, seconds=PUSH_SECONDS):
    return amps * seconds / farads


def agrees(measured, calculated):
    return 1 / AGREEMENT <= measured / calculated <= AGREEMENT


# FAULTED COPY

def run(command, folder):
    done = subprocess.run([str(word) for word in command], cwd=folder, capture_output=True, text=True,
                          env=ENVIRONMENT)
    assert done.returncode == 0, (f"{' '.join(map(str, command))} exited with {done.returncode}\n"
                                  f"{done.stdout[-3000:]}\n{done.stderr[-3000:]}")
    return done.stdout


@pytest.fixture(scope="module")
def faulted(tmp_path_factory):
    sizes = ROOT / "build" / "sizes.tsv"
    assert sizes.is_file(), f"{sizes} is missing; run make first"
    copy = tmp_path_factory.mktemp("faulted")

    # Tracked files only
    for name in run(["git", "ls-files", "-z"], ROOT).split("\0"):
        if name:
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, copy / name)
    (copy / "build").mkdir()
    shutil.copy2(sizes, copy / "build" / "sizes.tsv")
    (copy / DECK).parent.mkdir(parents=True, exist_ok=True)
    shutil.copy2(ROOT / DECK, copy / DECK)

    # Fault, generator, layout, extraction
    run(["patch", "-p1", "--batch", "--forward", "-i", PATCH], copy)
    run(["cmake", "-S", ".", "-B", "build/fault", "-DCMAKE_BUILD_TYPE=Release"], copy)
    run(["cmake", "--build", "build/fault", "-j", "2"], copy)
    run(["build/fault/optern", "cell", "tdffrs", "--out", "build/cells", "--sizes", "build/sizes.tsv"], copy)
    run(["signoff", "extract", CONFIG, "tdffrs"], copy)

    # The bench goes into the copy's configuration alone, whose [spice] init gives ngspice one thread
    spice = tomllib.loads((copy / CONFIG).read_text()).get("spice", {})
    assert "set num_threads=1" in spice.get("init", []), f"{CONFIG} leaves ngspice's thread count open"
    with open(copy / CONFIG, "a") as config:
        config.write(f'\n[[bench]]\nname = "{BENCH}"\ndeck = "{DECK.as_posix()}"\n')
    return copy


@pytest.fixture(scope="module")
def figures(faulted):
    output = run(["signoff", "sim", CONFIG, BENCH, "--corner", "tt"], faulted)
    line = re.search(rf"(?m)^{BENCH} tt: (.*)$", output)
    assert line, f"no figures of {BENCH} in\n{output}"
    found = {}
    for item in line[1].split(", "):
        name, _, number = item.partition("=")
        found[name] = float(number)
    expected = {"supply_v"} | {f"{kind}_level{level}_v" for kind in ("start", "end", "moved") for level in LEVELS}
    assert set(found) == expected, line[0]
    return found


@pytest.fixture(scope="module")
def calculated(faulted, figures):
    vdd = figures["supply_v"]
    return {level: capacitance(faulted / NETLIST, level * vdd / 2, vdd) for level in LEVELS}


# MEASURED AGAINST CALCULATED

@pytest.mark.parametrize("level", LEVELS)
def test_movement_follows_charge_over_capacitance(level, figures, calculated):
    parts = calculated[level]
    measured = figures[f"moved_level{level}_v"]
    expected = movement(parts.total)
    print(f"level {level}: from {figures[f'start_level{level}_v']:.4f} V to {figures[f'end_level{level}_v']:.4f} V, "
          f"moved {measured:.4f} V; C = {parts.wiring * 1e15:.2f} wiring + {parts.gate * 1e15:.2f} gate + "
          f"{parts.junction * 1e15:.2f} junction = {parts.total * 1e15:.2f} fF, I*t/C = {expected:.4f} V, "
          f"ratio {measured / expected:.3f}")
    assert agrees(measured, expected), f"moved {measured:.4f} V against {expected:.4f} V calculated"


# PLANTED ERRORS
# Each is planted in the calculation only and judged against the one simulation above.

@pytest.mark.parametrize("level", LEVELS)
@pytest.mark.parametrize("planted", [
    lambda parts: movement(2 * parts.total),
    lambda parts: movement(parts.total / 2),
    lambda parts: movement(parts.total, amps=20e-9),
], ids=["capacitance_doubled", "capacitance_halved", "push_of_20_na"])
def test_planted_error_fails_the_comparison(level, planted, figures, calculated):
    assert not agrees(figures[f"moved_level{level}_v"], planted(calculated[level]))


# UNREADABLE NETLISTS

def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="is missing"):
        capacitance(tmp_path / "tdffrs.spice", 0.0, 1.8)


@pytest.mark.parametrize("line", [
    "R1 master_store nti_master 12.5",
    "X9 VSS master_store nti_master VNB sky130_fd_pr__nfet_01v8 w=0.42 l=4 m=2 ad=0 as=0 pd=0",
    "Cw3 master_store VSS 1.2f",
])
def test_unread_line_fails(tmp_path, line):
    path = tmp_path / "tdffrs.spice"
    path.write_text(f".subckt tdffrs D Q\n{line}\n.ends tdffrs\n")
    with pytest.raises(NetlistError, match="cannot read"):
        read_netlist(path)


def test_node_not_found_fails(tmp_path):
    path = tmp_path / "tdffrs.spice"
    path.write_text(".subckt tdffrs D Q\n"
                    "X0 VSS store nti VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=4\n"
                    "Cw0 store VSS 1e-15\n"
                    ".ends tdffrs\n")
    with pytest.raises(NetlistError, match="0 wiring capacitors, 0 gates"):
        capacitance(path, 0.0, 1.8)
