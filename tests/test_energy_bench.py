import itertools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "energy"
BENCH = ROOT / "benches" / "energy_bench.py"
EXTRACTED = ROOT / "build" / "extracted" / "sti.spice"

sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import check_sizes  # noqa: E402
import energy_bench  # noqa: E402
import energy_study  # noqa: E402
import ternary  # noqa: E402


# CHARGE OF ONE SEGMENT

@pytest.mark.parametrize("first, last, span, out, back", [
    (2.0, 4.0, 3.0, 9.0, 0.0),
    (-2.0, -4.0, 3.0, 0.0, 9.0),
    (3.0, -1.0, 4.0, 4.5, 0.5),
    (-1.0, 3.0, 4.0, 4.5, 0.5),
    (0.0, -2.0, 2.0, 0.0, 2.0),
    (0.0, 0.0, 2.0, 0.0, 0.0),
])
def test_split_signs(first, last, span, out, back):
    assert energy_bench.split_signs(first, last, span) == pytest.approx((out, back))


# SUPPLY ENERGY

# VMID current changing sign
TIMES = [0.0, 1e-9, 2e-9, 3e-9]
VDD_OUT = [1e-6] * 4
VMID_OUT = [2e-6, 2e-6, -2e-6, -2e-6]


def test_supply_energy_over_every_sample():
    energy = energy_bench.supply_energy(TIMES, VDD_OUT, VMID_OUT, 1.8, 0.0, 3e-9)

    assert energy["vdd"] == pytest.approx(5.4e-15)
    assert energy["vmid"] == pytest.approx(0.9 * 2.5e-15)
    assert energy["vmid_back"] == pytest.approx(0.9 * 2.5e-15)
    assert energy["regulated"] == pytest.approx(5.4e-15 + 1.8 * 2.5e-15)


def test_supply_energy_inside_a_window():
    energy = energy_bench.supply_energy(TIMES, VDD_OUT, VMID_OUT, 1.8, 0.5e-9, 1.5e-9)

    assert energy["vdd"] == pytest.approx(1.8e-15)
    assert energy["vmid"] == pytest.approx(0.9 * (1e-15 + 0.5e-15))
    assert energy["vmid_back"] == 0.0
    assert energy["regulated"] == pytest.approx(1.8e-15 + 1.8 * 1.5e-15)


def test_current_into_vmid_is_no_credit():
    energy = energy_bench.supply_energy(TIMES, VDD_OUT, [-1e-6] * 4, 1.8, 0.0, 3e-9)
    assert energy["vmid"] == 0.0
    assert energy["vmid_back"] == pytest.approx(0.9 * 3e-15)
    assert energy["regulated"] == pytest.approx(energy["vdd"])


@pytest.mark.parametrize("start, stop", [(-1e-12, 3e-9), (0.0, 3e-9 + 1e-12), (4e-9, 5e-9)])
def test_window_outside_the_transient_fails(start, stop):
    with pytest.raises(energy_bench.BenchError, match="does not cover"):
        energy_bench.supply_energy(TIMES, VDD_OUT, VMID_OUT, 1.8, start, stop)


# STATIC POWER

@pytest.mark.parametrize("vdd_out, vmid_out, power, regulated", [
    (2e-6, 1e-6, 3.6e-6 + 0.9e-6, 1.8 * 3e-6),
    (2e-6, -1e-6, 3.6e-6, 3.6e-6),
    (0.0, 0.5e-6, 0.45e-6, 0.9e-6),
])
def test_static_power(vdd_out, vmid_out, power, regulated):
    assert energy_bench.static_power(vdd_out, vmid_out, 1.8) == pytest.approx((power, regulated))


# INPUT WALK

@pytest.mark.parametrize("inputs, moves", [(1, 6), (2, 36)])
def test_walk_makes_every_move_once(inputs, moves):
    walk = energy_bench.levels_walk(inputs)
    made = list(zip(walk, walk[1:]))
    wanted = {(state, state[:position] + (level,) + state[position + 1:])
              for state in itertools.product(ternary.TRITS, repeat=inputs)
              for position in range(inputs) for level in ternary.TRITS if level != state[position]}
    assert walk[0] == (0,) * inputs
    assert len(made) == len(set(made)) == len(wanted) == moves
    assert set(made) == wanted


@pytest.mark.parametrize("cell", ["sti", "tmin"])
def test_deck_runs_to_the_end_of_the_last_window(cell):
    # The deck prints its stop time to six digits, which must not cut the last window short
    walk = energy_bench.levels_walk(len(energy_bench.bench(cell).inputs))
    last = energy_bench.step_start(len(walk) - 1) + energy_bench.WINDOW_S
    (stop,) = re.findall(r"(?m)^tran \S+ (\S+) 0 \S+$", energy_bench.cell_deck(cell))
    assert float(stop) >= last


# READING WRDATA FILES

TABLE = """ time                v(y)                i(vvdd)
 0.000000000000e+00  1.800000000000e+00 -1.000000000000e-06
 1.000000000000e-09  9.000000000000e-01 -2.000000000000e-06
"""


def test_read_table(tmp_path):
    (tmp_path / "tran.txt").write_text(TABLE)
    data = energy_bench.read_table(tmp_path / "tran.txt", ["v(y)", "i(vvdd)"])
    assert data == {"scale": [0.0, 1e-9], "v(y)": [1.8, 0.9], "i(vvdd)": [-1e-6, -2e-6]}


@pytest.mark.parametrize("text, names, words", [
    (None, ["v(y)"], "ngspice wrote no tran.txt"),
    ("", ["v(y)"], "is empty"),
    (TABLE + " 2.0e-09  9.0e-01\n", ["v(y)"], "line 4: 2 fields where the header has 3"),
    (TABLE + " 2.0e-09  9.0e-01 -2.0e-06 -2.0e-06\n", ["v(y)"], "line 4: 4 fields"),
    (TABLE + " 2.0e-09  9.0e-01z -2.0e-06\n", ["v(y)"], "line 4: cannot read"),
    (TABLE + " 2.0e-09  nan -2.0e-06\n", ["v(y)"], "line 4: a value is not finite"),
    (TABLE + " 2.0e-09  9.0e-01 inf\n", ["v(y)"], "line 4: a value is not finite"),
    (TABLE, ["v(a)"], "has no column v\\(a\\)"),
    (TABLE.splitlines()[0] + " v(y)\n", ["v(y)"], "has no column v\\(y\\)"),
    ("\n".join(TABLE.splitlines()[:2]) + "\n", ["v(y)"], "fewer than two points"),
])
def test_broken_table_fails(tmp_path, text, names, words):
    if text is not None:
        (tmp_path / "tran.txt").write_text(text)
    with pytest.raises(energy_bench.BenchError, match=words):
        energy_bench.read_table(tmp_path / "tran.txt", names)


# POST COMMAND

def run_post(folder, vdd="1.8", unset=()):
    environ = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": vdd}
    for name in unset:
        environ.pop(name, None)
    done = subprocess.run([sys.executable, str(BENCH), "post", "sti"], cwd=ROOT, env=environ, capture_output=True,
                          text=True)
    figures = {}
    for name, number in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout):
        figures.setdefault(name, []).append(float(number))
    return done.returncode, figures, done.stderr


def clean_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "sti_clean", folder)
    return folder


def test_clean_run(tmp_path):
    code, figures, message = run_post(CASES / "sti_clean")
    assert code == 0, message

    # The states draw 1.8, 3.6 + 0.9 and 0.9 uW; the 0.4 uA into VMID at VDD is no credit
    assert figures["static_mean_nw"] == [pytest.approx(2400)]

    # Each 20 ns window draws 3 uA from VDD, 108 fJ, less 2.4 uW over 20 ns, as every state is reached twice. The
    # 1 uA pushed back into VMID counts nothing.
    assert figures["switching_mean_fj"] == [pytest.approx(60)]

    # Energy per operation
    assert figures["energy_op_fj"] == [pytest.approx(39)]
    assert figures["energy_op_regulated_fj"] == [pytest.approx(40.5)]

    # Y ramps start as the input crosses its midpoint. That of step 2 (Y from 1 to 2) takes 800 ps, and reaches
    # 95% of VDD at 90% of its course.
    assert figures["worst_delay_ps"] == [pytest.approx(400)]
    assert figures["worst_settle_ps"] == [pytest.approx(720)]

    # Switching points and currents
    assert figures["nti_switch_pct"] == [pytest.approx(25), pytest.approx(27.5)]
    assert figures["pti_switch_pct"] == [pytest.approx(75), pytest.approx(72.5)]
    assert figures["vdd_na_at_50_pct"] == [pytest.approx(2000)]
    assert figures["vmid_na_at_50_pct"] == [pytest.approx(1000)]
    assert figures["vmid_na_at_100_pct"] == [pytest.approx(-400)]
    assert "outside its output band" not in message


def test_worst_arc_in_either_order(tmp_path):
    # The slow ramp moves from step 2 to step 5 (Y from 1 to 0), and the 600 ps ramp the other way
    folder = clean_copy(tmp_path)
    shutil.copy(CASES / "sti_swapped_tran.txt", folder / "tran.txt")
    code, figures, message = run_post(folder)
    assert code == 0, message
    assert figures["worst_delay_ps"] == [pytest.approx(400)]
    assert figures["worst_settle_ps"] == [pytest.approx(720)]
    assert figures["energy_op_fj"] == [pytest.approx(39)]


def test_run_folder_unset_fails():
    code, figures, message = run_post(CASES / "sti_clean", unset=["SIGNOFF_DIR"])
    assert code == 1 and "SIGNOFF_DIR" in message and not figures


@pytest.mark.parametrize("vdd, code", [("1.6", 1), ("1.8011", 1), ("1.8009", 0), ("1.7989", 1), ("tt", 1)])
def test_deck_vdd_against_the_corner(vdd, code):
    assert run_post(CASES / "sti_clean", vdd=vdd)[0] == code


@pytest.mark.parametrize("missing", ["tran.txt", "dc_up.txt", "dc_down.txt"])
def test_missing_output_fails(tmp_path, missing):
    folder = clean_copy(tmp_path)
    (folder / missing).unlink()
    code, figures, message = run_post(folder)
    assert code == 1 and f"ngspice wrote no {missing}" in message and not figures


# A failed analysis can leave ngspice to write the plot before it under the next file's name
@pytest.mark.parametrize("stale, written", [("dc_up.txt", "dc_down.txt"), ("dc_down.txt", "dc_up.txt"),
                                            ("dc_down.txt", "tran.txt")])
def test_stale_vectors_under_another_name_fail(tmp_path, stale, written):
    folder = clean_copy(tmp_path)
    header = (folder / written).read_text().splitlines()[0]
    rows = (folder / stale).read_text().splitlines()[1:]
    names = header.split()
    stale_names = (folder / stale).read_text().splitlines()[0].split()
    keep = [stale_names.index(name) if name in stale_names else 0 for name in names]
    (folder / written).write_text("\n".join([header] + [" ".join(row.split()[k] for k in keep) for row in rows]) + "\n")
    code, figures, message = run_post(folder)
    assert code == 1 and f"{written} runs from" in message and not figures


def test_transient_cut_short_fails(tmp_path):
    folder = clean_copy(tmp_path)
    lines = (folder / "tran.txt").read_text().splitlines()
    (folder / "tran.txt").write_text("\n".join(lines[:-1]) + "\n")
    code, figures, message = run_post(folder)
    assert code == 1 and "tran.txt runs from" in message and not figures


def test_output_that_never_settles_fails(tmp_path):
    # Y of step 1 stops at 1.575 V, 87.5% of VDD, to the end of its window, where it should have gone on to VMID
    folder = clean_copy(tmp_path)
    lines = (folder / "tran.txt").read_text().splitlines()
    for row, line in enumerate(lines):
        if line.split()[0] in ("1.050000000000e-08", "3.000000000000e-08"):
            lines[row] = line.replace(" 9.000000000000e-01 -3", " 1.575000000000e+00 -3")
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    code, figures, message = run_post(folder)
    assert code == 1 and "has not settled in the band of 1" in message and not figures


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(energy_bench.BenchError, match="tmax"):
        energy_bench.bench("tmax")
    done = subprocess.run([sys.executable, str(BENCH), "deck", "tmax", "--out", tmp_path / "tmax_energy.sp"], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 1 and "no energy bench for cell 'tmax'" in done.stderr
    assert not any(tmp_path.iterdir())


# COMMITTED DECKS

@pytest.mark.parametrize("cell", ["sti", "tmin"])
def test_committed_deck_is_the_generated_one(cell):
    assert (ROOT / "benches" / f"{cell}_energy.sp").read_text() == energy_bench.cell_deck(cell)


# KIT MODELS

EPSILON_0 = 8.8541878128e-12


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def assignments(text):
    """{name: expression} of 'name = expression' pairs; an expression runs to the next name and '='."""
    parts = re.split(r"\b([A-Za-z_]\w*)\s*=", text)
    return {parts[index].lower(): parts[index + 1].strip() for index in range(1, len(parts) - 1, 2)}


class Kit:
    """Global parameters and fet model cards of one section of the kit's combined library, as its text gives them."""

    def __init__(self, library, section):
        text = Path(library).read_text()
        body = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl", text)
        assert body, f"{library} has no section {section}"
        self.expressions, self.cards, self.values = {}, {}, {}
        for line in logical_lines(body[1]):
            head = line.split()[0].lower()
            if head == ".param":
                self.expressions.update(assignments(line[len(".param"):]))
            elif head == ".include":
                path = Path(library).parent / line.split()[1].strip("\"'")
                if path.parent.name == "continuous":
                    self.read(path)

    def read(self, path):
        subcircuit = base = None
        for line in logical_lines(path.read_text()):
            words = line.split()
            head = words[0].lower()
            if head == ".subckt":
                subcircuit, base = words[1], None
            elif head == ".ends":
                subcircuit = None
            elif subcircuit is None:
                if head == ".param":
                    self.expressions.update(assignments(line[len(".param"):]))
            elif head.startswith("m") and base is None:
                base = words[5].lower()
            elif head == ".model" and base and words[1].lower().startswith(base + "."):
                self.cards.setdefault(subcircuit, []).append(assignments(" ".join(words[3:])))

    def evaluate(self, expression):
        # Statistical functions stand at their mean; at a corner their spread is switched off anyway
        names = {"agauss": lambda mean, *_: mean, "gauss": lambda mean, *_: mean, "exp": math.exp, "sqrt": math.sqrt}
        text = expression.replace("{", "(").replace("}", ")").lower()
        for name in set(re.findall(r"\b[a-z_]\w*\b", text)) - set(names):
            names[name] = self.parameter(name)
        return float(eval(text, {"__builtins__": {}}, names))

    def parameter(self, name):
        if name not in self.values:
            assert name in self.expressions, f"the kit defines no parameter {name}"
            self.values[name] = self.evaluate(self.expressions[name])
        return self.values[name]

    def card(self, model, width, length):
        """The model parameters of the bin that holds a fet of width and length in um."""
        # Reading the decimal text in metres keeps a size on a bin edge, such as 0.42 um, inside its bin
        width_m, length_m = float(f"{width!r}e-6"), float(f"{length!r}e-6")
        for card in self.cards.get(model, []):
            value = lambda key: self.evaluate(card[key])  # noqa: E731
            if value("lmin") <= length_m < value("lmax") and value("wmin") <= width_m < value("wmax"):
                return {key: value(key) for key in ("toxe", "epsrox", "cgso", "cgdo", "cjs", "cjsws", "cjswgs",
                                                    "permod")}
        raise AssertionError(f"the kit has no bin of {model} for w={width} l={length}")


# EXTRACTED NETLIST

def extracted(path):
    """(ports, fets, capacitors) of a netlist's first subcircuit, each fet as (drain, gate, source, body, model,
    {parameter: value})."""
    ports, fets, capacitors = None, [], []
    for line in logical_lines(Path(path).read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = words[2:]
        elif head == ".ends":
            break
        elif head.startswith("x"):
            plain = [word for word in words if "=" not in word]
            values = {key.lower(): float(value)
                      for key, _, value in (word.partition("=") for word in words if "=" in word)}
            fets.append((*plain[1:6], values))
        elif head.startswith("c"):
            capacitors.append((words[1], words[2], float(words[3])))
    assert ports and fets, f"{path} holds no subcircuit with devices"
    return ports, fets, capacitors


def wiring(capacitors, node):
    return sum(value for first, second, value in capacitors if node in (first, second))


def gate_capacitance(kit, fets, node):
    """Oxide capacitance over W L and both overlaps of every fet gated by node."""
    total = 0.0
    for _, gate, _, _, model, values in fets:
        if gate == node:
            card = kit.card(model, values["w"], values["l"])
            oxide = card["epsrox"] * EPSILON_0 / card["toxe"]
            area, width = values["w"] * values["l"] * 1e-12, values["w"] * 1e-6
            total += values.get("m", 1) * (oxide * area + (card["cgso"] + card["cgdo"]) * width)
    return total


def diffusion_capacitance(kit, fets, node):
    """Zero-bias junction and gate overlap of every drain and source on node."""
    total = 0.0
    for drain, _, source, _, model, values in fets:
        card = kit.card(model, values["w"], values["l"])

        # The kit's perimeters include the gate edge, which has a sidewall capacitance of its own
        assert card["permod"] == 1
        width = values["w"] * 1e-6
        for end, area, perimeter, overlap in ((drain, "ad", "pd", "cgdo"), (source, "as", "ps", "cgso")):
            if end == node:
                junction = (card["cjs"] * values[area] * 1e-12 + card["cjsws"] * (values[perimeter] * 1e-6 - width)
                            + card["cjswgs"] * width)
                total += values.get("m", 1) * (junction + card[overlap] * width)
    return total


# SWITCHING ENERGY AGAINST C V SQUARED

def output_capacitance(kit, netlist):
    """Y of one cell with a fanout of two like cells: its wiring, its own drains and sources, and two inputs."""
    ports, fets, capacitors = extracted(netlist)
    pin, output = ports[0], ports[1]
    load = wiring(capacitors, pin) + gate_capacitance(kit, fets, pin)
    return wiring(capacitors, output) + diffusion_capacitance(kit, fets, output) + 2 * load


def test_energy_back_into_vmid_is_c_v_squared_over_four(tmp_path):
    # Y from 2 to 1 with A at 1 has its pull-up and pull-down off, so all its charge goes to VMID and nowhere else
    assert EXTRACTED.is_file(), f"{EXTRACTED} is missing; run make first"
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    models = energy_study.model_file()
    name, section, vdd, temp = check_sizes.CORNERS[0]
    assert name == "tt"

    # Deck of the study
    spec, unit = energy_bench.bench("sti"), energy_bench.Unit("", "sti")
    walk = energy_bench.in_percent(energy_bench.levels_walk(1))
    title, body = energy_bench.deck("sti energy against C V squared", [unit], spec, walk).split("\n", 1)
    header = [title, f".lib \"{models}\" {section}", f".temp {temp}", f".param vdd={vdd}", "", EXTRACTED.read_text()]
    energy_study.run_ngspice(tmp_path, "\n".join(header) + "\n" + body, ngspice)
    assert (tmp_path / ".spiceinit").read_text().strip() == "set num_threads=1"
    result = energy_bench.analyse(tmp_path, unit, spec, walk, vdd)

    # Energy back into VMID
    (step,) = [record for record in result.steps if record["from"] == (0,) and record["to"] == (1,)]
    assert (step["arcs"]["Y"]["from"], step["arcs"]["Y"]["to"]) == (2, 1)
    measured = step["energy_vmid_back_j"]

    # Charge of Y at VMID
    capacitance = output_capacitance(Kit(models, section), EXTRACTED)
    expected = capacitance * (vdd / 2) * (vdd / 2)
    assert expected / 1.4 < measured < expected * 1.4, (
        f"{1e15 * measured:.2f} fJ pushed back into VMID against {1e15 * expected:.2f} fJ from "
        f"{1e15 * capacitance:.2f} fF on Y")
