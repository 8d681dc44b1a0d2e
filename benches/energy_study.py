import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import energy_bench
import make_truth_deck
import waveform

ROOT = Path(__file__).resolve().parent.parent
SIZINGS = ROOT / "benches" / "energy_sizings.toml"
sys.path.insert(0, str(ROOT / "tools"))

import check_sizes  # noqa: E402

PICK_CORNER = "tt"
NTI_BAND_PCT = (15.0, 35.0)
PTI_BAND_PCT = (65.0, 85.0)
MAX_SIZINGS = 24
PREFIX = "sky130_fd_pr__"

# The chosen sizing runs again alone, and its figures must agree with its family's shared run
ALONE_ENERGY_SHARE = 0.01
ALONE_SWITCH_PCT = 0.1

# The widest low-threshold fingers that the row template draws: lvtn keeps 0.37 um above the n row's foot
# and 0.56 um below the cell's top edge.
LVT_N_MAX_W = 0.515
LVT_P_MAX_W = 0.675
LVT_P_MIN_L = 0.35


class StudyError(Exception):
    pass


# FAMILIES
# Each device line names its role, which a sizing gives as model, w, l and m. The output stage is STI's, read
# from its schematic, and the same in every sizing.

def output_stage(path=ROOT / "cells" / "sti.cdl"):
    """STI's output stage as its schematic has it: the device lines under its OUTPUT STAGE heading."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    heads = [k for k, line in enumerate(lines) if line.strip().upper().startswith("* OUTPUT STAGE")]
    if len(heads) != 1:
        raise StudyError(f"{path} has {len(heads)} OUTPUT STAGE headings, not one")
    stage = []
    for line in lines[heads[0] + 1:]:
        if line.strip().lower().startswith(".ends") or line.strip().startswith("*"):
            break
        if line.strip():
            stage.append(" ".join(line.split()))
    if not stage:
        raise StudyError(f"{path} has no device under its OUTPUT STAGE heading")
    return stage


RATIOED = """\
XMnti_n nti A VSS VNB nti_pull_down
XMnti_p nti A VDD VPB nti_pull_up
XMpti_n pti A VSS VNB pti_pull_down
XMpti_p pti A VDD VPB pti_pull_up
XMnti_b_n nti_b nti VSS VNB inverter_n
XMnti_b_p nti_b nti VDD VPB inverter_p
XMpti_b_n pti_b pti VSS VNB inverter_n
XMpti_b_p pti_b pti VDD VPB inverter_p"""

HALF_RAILS = """\
XMnti_half_n nti_half A VSS VNB nti_half_n
XMnti_half_p nti_half A VMID VPB nti_half_p
XMnti_half_b_n nti_half_b nti_half VSS VNB nti_inverter_n
XMnti_half_b_p nti_half_b nti_half VMID VPB nti_inverter_p
XMpti_half_p pti_half A VDD VPB pti_half_p
XMpti_half_n pti_half A VMID VNB pti_half_n
XMpti_half_b_p pti_half_b pti_half VDD VPB pti_inverter_p
XMpti_half_b_n pti_half_b pti_half VMID VNB pti_inverter_n"""

# The lower shifter pulls nti_b down while nti_half sits at VMID and nti down while nti_half_b does; the
# upper one pulls pti_b up while pti_half sits at VMID and pti up while pti_half_b does.
SHIFTERS = {
    "plain": """\
XMnti_b_n nti_b nti_half VSS VNB nti_shift
XMnti_n nti nti_half_b VSS VNB nti_shift
XMnti_b_keep nti_b nti VDD VPB nti_keep
XMnti_keep nti nti_b VDD VPB nti_keep
XMpti_b_p pti_b pti_half VDD VPB pti_shift
XMpti_p pti pti_half_b VDD VPB pti_shift
XMpti_b_keep pti_b pti VSS VNB pti_keep
XMpti_keep pti pti_b VSS VNB pti_keep""",
    # Each keeper runs through a limiter gated like the input on its own side, which is only half on while
    # that input pulls, so keepers need not be weak and neither output edge waits on a weak device.
    "limited": """\
XMnti_b_n nti_b nti_half VSS VNB nti_shift
XMnti_n nti nti_half_b VSS VNB nti_shift
XMnti_b_keep nti_b nti nti_b_limit VPB nti_keep
XMnti_b_limit nti_b_limit nti_half VDD VPB nti_limit
XMnti_keep nti nti_b nti_limit VPB nti_keep
XMnti_limit nti_limit nti_half_b VDD VPB nti_limit
XMpti_b_p pti_b pti_half VDD VPB pti_shift
XMpti_p pti pti_half_b VDD VPB pti_shift
XMpti_b_keep pti_b pti pti_b_limit VNB pti_keep
XMpti_b_limit pti_b_limit pti_half VSS VNB pti_limit
XMpti_keep pti pti_b pti_limit VNB pti_keep
XMpti_limit pti_limit pti_half_b VSS VNB pti_limit""",
    # A small cross-coupled core drives only the inverters that give the four decodes
    "buffered": """\
XMnti_b_core_n nti_b_core nti_half VSS VNB nti_shift
XMnti_core_n nti_core nti_half_b VSS VNB nti_shift
XMnti_b_core_keep nti_b_core nti_core VDD VPB nti_keep
XMnti_core_keep nti_core nti_b_core VDD VPB nti_keep
XMnti_n nti nti_b_core VSS VNB nti_buffer_n
XMnti_p nti nti_b_core VDD VPB nti_buffer_p
XMnti_b_n nti_b nti_core VSS VNB nti_buffer_n
XMnti_b_p nti_b nti_core VDD VPB nti_buffer_p
XMpti_b_core_p pti_b_core pti_half VDD VPB pti_shift
XMpti_core_p pti_core pti_half_b VDD VPB pti_shift
XMpti_b_core_keep pti_b_core pti_core VSS VNB pti_keep
XMpti_core_keep pti_core pti_b_core VSS VNB pti_keep
XMpti_n pti pti_b_core VSS VNB pti_buffer_n
XMpti_p pti pti_b_core VDD VPB pti_buffer_p
XMpti_b_n pti_b pti_core VSS VNB pti_buffer_n
XMpti_b_p pti_b pti_core VDD VPB pti_buffer_p""",
}

FAMILIES = ("ratioed", "half_rail")


def decoder_lines(family, form):
    if family == "ratioed":
        if form is not None:
            raise StudyError("a ratioed sizing takes no shifter form")
        return RATIOED.splitlines()
    if family == "half_rail":
        if form not in SHIFTERS:
            raise StudyError(f"the half-rail shifter form must be one of {', '.join(SHIFTERS)}, not {form!r}")
        return HALF_RAILS.splitlines() + SHIFTERS[form].splitlines()
    raise StudyError(f"no decoder family {family!r}")


def roles_of(family, form):
    return sorted({line.split()[-1] for line in decoder_lines(family, form)})


# SIZINGS

@dataclass(frozen=True)
class Device:
    model: str
    w: float
    l: float
    m: int

    def line(self):
        return f"{PREFIX}{self.model} w={self.w:g} l={self.l:g} m={self.m}"


@dataclass
class Sizing:
    name: str
    family: str
    form: str | None
    roles: dict

    def devices(self):
        """(instance, drain, gate, source, body, Device) of the decoder, in schematic order."""
        rows = []
        for line in decoder_lines(self.family, self.form):
            instance, drain, gate, source, body, role = line.split()
            rows.append((instance, drain, gate, source, body, self.roles[role]))
        return rows

    def subcircuit(self, name):
        lines = [f".subckt {name} A Y VDD VSS VMID VPB VNB"]
        lines += [" ".join([*row[:5], row[5].line()]) for row in self.devices()]
        lines += output_stage() + [".ends"]
        return "\n".join(lines) + "\n"


def read_device(value, default, where):
    if not isinstance(value, dict):
        raise StudyError(f"{where}: a device is a table of model, w, l and m")
    unknown = sorted(set(value) - {"model", "w", "l", "m"})
    if unknown:
        raise StudyError(f"{where}: unknown key {unknown[0]}")
    merged = {**(default or {}), **value}
    missing = [key for key in ("model", "w", "l", "m") if key not in merged]
    if missing:
        raise StudyError(f"{where}: no {missing[0]}")
    model, w, l, m = merged["model"], merged["w"], merged["l"], merged["m"]
    if f"{PREFIX}{model}" not in check_sizes.FETS:
        raise StudyError(f"{where}: {model} is not a device of the library")
    if isinstance(w, bool) or isinstance(l, bool) or not all(isinstance(x, (int, float)) and x > 0 for x in (w, l)):
        raise StudyError(f"{where}: w and l must be positive sizes in um")
    if isinstance(m, bool) or not isinstance(m, int) or m < 1:
        raise StudyError(f"{where}: m must be a whole number of fingers")
    return Device(model, float(w), float(l), m)


def read_sizings(path=SIZINGS):
    """The committed sizings, each with every role of its family and form filled from the family's defaults."""
    try:
        data = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None
    unknown = sorted(set(data) - {"chosen", "defaults", "sizing"})
    if unknown:
        raise StudyError(f"{path}: unknown key {unknown[0]}")
    defaults = data.get("defaults", {})
    sizings = []
    for index, entry in enumerate(data.get("sizing", []), start=1):
        where = f"{path}, sizing {index}"
        name, family, form = entry.get("name"), entry.get("family"), entry.get("form")
        if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise StudyError(f"{where}: a sizing needs a name of lower-case letters, digits and _")
        where = f"{path}, sizing {name}"
        needed = roles_of(family, form)
        given = {key: value for key, value in entry.items() if key not in ("name", "family", "form")}
        extra = sorted(set(given) - set(needed))
        if extra:
            raise StudyError(f"{where}: {extra[0]} is no device role of {family} {form or ''}".rstrip())
        family_defaults = defaults.get(family, {})
        roles = {}
        for role in needed:
            if role not in given and role not in family_defaults:
                raise StudyError(f"{where}: no size for {role}")
            roles[role] = read_device(given.get(role, {}), family_defaults.get(role), f"{where}, {role}")
        sizings.append(Sizing(name, family, form, roles))

    names = [s.name for s in sizings]
    twice = sorted({n for n in names if names.count(n) > 1})
    if twice:
        raise StudyError(f"{path}: sizing {twice[0]} is given twice")
    for family in FAMILIES:
        count = sum(s.family == family for s in sizings)
        if count > MAX_SIZINGS:
            raise StudyError(f"{path}: {count} sizings of the {family} family, more than {MAX_SIZINGS}")
    chosen = data.get("chosen")
    if chosen is not None and chosen not in names:
        raise StudyError(f"{path}: the chosen sizing {chosen} is not listed")
    return sizings, chosen


def undrawable(sizing):
    """Why the row template cannot draw a sizing, or None."""
    for role, device in sorted(sizing.roles.items()):
        if device.model == "nfet_01v8_lvt" and device.w > LVT_N_MAX_W + 1e-9:
            return f"{role}: an nfet_01v8_lvt finger wider than {LVT_N_MAX_W} um does not fit under lvtn"
        if device.model == "pfet_01v8_lvt" and device.w > LVT_P_MAX_W + 1e-9:
            return f"{role}: a pfet_01v8_lvt finger wider than {LVT_P_MAX_W} um does not fit under lvtn"
        if device.model == "pfet_01v8_lvt" and device.l < LVT_P_MIN_L - 1e-9:
            return f"{role}: pfet_01v8_lvt is drawn with l of at least {LVT_P_MIN_L} um"
    return None


# JUDGEMENT

def reasons_against(results):
    """Why a sizing does not count, from its result or failure at every corner; an empty list where it counts."""
    reasons = []
    for corner, _, _, _ in check_sizes.CORNERS:
        result = results.get(corner)
        if result is None:
            reasons.append(f"{corner}: not run")
            continue
        if isinstance(result, str):
            reasons.append(f"{corner}: {result}")
            continue
        for name, points, (low, high) in (("NTI", result.nti_switch_pct, NTI_BAND_PCT),
                                          ("PTI", result.pti_switch_pct, PTI_BAND_PCT)):
            if not points:
                reasons.append(f"{corner}: no {name} switching point")
            for point in points:
                if not low <= point <= high:
                    reasons.append(f"{corner}: {name} switches at {point:.2f}% of VDD, outside {low:g} to {high:g}%")
        reasons += [f"{corner}: {miss} is outside its output band" for miss in result.band_misses]
        if result.worst_settle_s > energy_bench.CYCLE_S:
            step = " to ".join(f"{levels[0]:g}" for levels in result.worst_settle_step) if result.worst_settle_step else "?"
            took = ("does not settle in its band within the step" if math.isinf(result.worst_settle_s) else
                    f"takes {1e9 * result.worst_settle_s:.2f} ns to settle in its band")
            reasons.append(f"{corner}: Y {took} after A steps from {step}% of VDD, longer than a "
                           f"{1e9 * energy_bench.CYCLE_S:g} ns cycle")
    return reasons


def pick(candidates):
    """The name of the counting candidate of least energy, from (name, energy, reasons) tuples; a tie goes to the
    first name."""
    counting = [c for c in candidates if not c[2]]
    if not counting:
        raise StudyError(f"none of {len(candidates)} sizings holds its bands at both corners")
    return min(counting, key=lambda c: (c[1], c[0]))[0]


# RUNS

def model_file():
    try:
        return check_sizes.model_file(os.environ)
    except check_sizes.CheckError as error:
        raise StudyError(str(error)) from None


def run_ngspice(folder, text, ngspice):
    try:
        check_sizes.run_batch(folder, text, ngspice, f"in {folder.name}")
    except check_sizes.CheckError as error:
        raise StudyError(str(error)) from None


def study_walk():
    """A's levels in % of VDD: every move between two nominal levels, and from each to every input band edge
    and back, as the truth bench drives it. The band-edge steps only have to settle within a cycle."""
    return [(level,) for level in make_truth_deck.input_walk()]


def write_deck(title, corner, sizings, folder, models, dc, transient):
    """A deck of the sizings at one corner with the kit's models and each sizing's own STI."""
    name, section, vdd, temp = corner
    spec = energy_bench.bench("sti")
    walk = study_walk()
    units = [energy_bench.Unit(s.name, f"sti_{s.name}", f"sti_{s.name}") for s in sizings]
    text = energy_bench.deck(f"{title} at {name}", units, spec, walk, dc, transient)
    title_line, body = text.split("\n", 1)
    header = [title_line, f".lib \"{models}\" {section}", f".temp {temp}", f".param vdd={vdd}", ""]
    header += [s.subcircuit(f"sti_{s.name}") for s in sizings]
    return "\n".join(header) + "\n" + body


def simulate(title, corner, sizings, folder, models, ngspice, dc=True, transient=True):
    """Runs one deck; returns why it failed, or None."""
    try:
        run_ngspice(folder, write_deck(title, corner, sizings, folder, models, dc, transient), ngspice)
    except StudyError as error:
        return str(error)
    return None


def results_of(sizings, corner, dc_folders, transient_folder, failures):
    """{sizing name: Result, or why it has none} from the run folders of one corner."""
    spec = energy_bench.bench("sti")
    walk = study_walk()
    results = {}
    for s in sizings:
        failed = failures.get(dc_folders[s.name]) or failures.get(transient_folder)
        if failed:
            results[s.name] = failed
            continue
        unit = energy_bench.Unit(s.name, f"sti_{s.name}", f"sti_{s.name}")
        try:
            results[s.name] = energy_bench.analyse(dc_folders[s.name], unit, spec, walk, corner[2], transient_folder)
        except (energy_bench.BenchError, waveform.WaveformError) as error:
            results[s.name] = str(error)
    return results


def agreement(shared, alone):
    """Why a sizing's figures in its family's shared netlist differ from a run of its own, or None."""
    if isinstance(shared, str) or isinstance(alone, str):
        return f"in the shared netlist: {shared if isinstance(shared, str) else 'ran'}; alone: " \
               f"{alone if isinstance(alone, str) else 'ran'}"
    if abs(shared.energy_op_j - alone.energy_op_j) > ALONE_ENERGY_SHARE * alone.energy_op_j:
        return (f"energy per operation {1e15 * shared.energy_op_j:.3f} fJ in the shared netlist against "
                f"{1e15 * alone.energy_op_j:.3f} fJ alone")
    for kind in ("nti_switch_pct", "pti_switch_pct"):
        first, second = sorted(getattr(shared, kind)), sorted(getattr(alone, kind))
        if len(first) != len(second) or any(abs(a - b) > ALONE_SWITCH_PCT for a, b in zip(first, second)):
            return f"{kind} {first} in the shared netlist against {second} alone"
    return None


def size_refusals(sizings, folder, models, ngspice):
    """{sizing name: reason} for every sizing with a device size that has no valid model at some corner."""
    folder.mkdir(parents=True, exist_ok=True)
    sizes_of = {}
    for s in sizings:
        path = folder / f"{s.name}.cdl"
        path.write_text(s.subcircuit(s.name))
        sizes_of[s.name] = check_sizes.read_sizes([path])
    every = sorted(set().union(*sizes_of.values()))
    refusals = {}
    for corner in check_sizes.CORNERS:
        (folder / corner[0]).mkdir(exist_ok=True)
        verdicts = check_sizes.check_corner(corner, every, models, ngspice, folder / corner[0])
        for name, sizes in sizes_of.items():
            bad = sorted(size for size in sizes if verdicts[size] != "ok")
            if bad and name not in refusals:
                model, w, l = bad[0]
                refusals[name] = f"{model} w={w:f} l={l:f} at {corner[0]}: {verdicts[bad[0]]}"
    return refusals


def run_id(prefix="energy"):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y%m%dT%H%M%SZ")
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
        commit = head.stdout.strip() + ("-modified" if dirty.stdout.strip() else "")
    except OSError:
        commit = "nogit"
    return f"{prefix}-{stamp}-{commit or 'nogit'}"


def study(out, jobs, names=None, path=SIZINGS):
    sizings, chosen = read_sizings(path)
    if names:
        unknown = sorted(set(names) - {s.name for s in sizings})
        if unknown:
            raise StudyError(f"no sizing {unknown[0]}")
        sizings = [s for s in sizings if s.name in names]
    ngspice = shutil.which("ngspice")
    if not ngspice:
        raise StudyError("ngspice is not on PATH")
    models = model_file()
    identity = run_id()
    folder = Path(out) / identity
    folder.mkdir(parents=True)

    refused = {s.name: undrawable(s) for s in sizings if undrawable(s)}
    refused.update({name: reason for name, reason in
                    size_refusals([s for s in sizings if s.name not in refused], folder / "sizes", models,
                                  ngspice).items()})
    runnable = [s for s in sizings if s.name not in refused]

    # Each sizing's DC sweeps run in a process of their own: in one netlist, ngspice's convergence steps for
    # one latching shifter moved another's switching point by 1.6% of VDD. The transients of a family share
    # one process and one netlist at each corner.
    jobs_list = []
    dc_folders = {corner[0]: {} for corner in check_sizes.CORNERS}
    transient_folders = {}
    for corner in check_sizes.CORNERS:
        for family in FAMILIES:
            members = [s for s in runnable if s.family == family]
            if not members:
                continue
            run_folder = folder / f"{family}_{corner[0]}"
            transient_folders[(family, corner[0])] = run_folder
            jobs_list.append((f"energy study of the {family} decoders", corner, members, run_folder, False, True))
            for s in members:
                dc_folder = folder / f"{family}_{corner[0]}_dc" / s.name
                dc_folders[corner[0]][s.name] = dc_folder
                jobs_list.append((f"DC of {s.name}", corner, [s], dc_folder, True, False))
    # The long transients start first
    jobs_list.sort(key=lambda job: job[4])
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(simulate, title, corner, members, run_folder, models, ngspice, dc, transient): run_folder
                   for title, corner, members, run_folder, dc, transient in jobs_list}
        failures = {futures[f]: f.result() for f in concurrent.futures.as_completed(futures) if f.result()}

    results = {s.name: {} for s in sizings}
    for corner in check_sizes.CORNERS:
        for family in FAMILIES:
            members = [s for s in runnable if s.family == family]
            if not members:
                continue
            found = results_of(members, corner, dc_folders[corner[0]], transient_folders[(family, corner[0])],
                               failures)
            for name, result in found.items():
                results[name][corner[0]] = result

    verdicts = {}
    for s in sizings:
        verdicts[s.name] = [f"refused: {refused[s.name]}"] if s.name in refused else reasons_against(results[s.name])
    candidates = [(s.name, results[s.name][PICK_CORNER].energy_op_j, verdicts[s.name]) for s in sizings
                  if isinstance(results[s.name].get(PICK_CORNER), energy_bench.Result)]
    try:
        winner = pick(candidates)
    except StudyError as error:
        return identity, folder, sizings, results, verdicts, None, [str(error)], chosen

    # The winner alone, to show that its neighbours in the shared transient did not steer its figures
    lone = [s for s in sizings if s.name == winner]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        alone = {corner: pool.submit(simulate, f"energy study of {winner} alone", corner, lone,
                                     folder / f"{winner}_{corner[0]}", models, ngspice)
                 for corner in check_sizes.CORNERS}
    problems = []
    for corner, future in alone.items():
        own = folder / f"{winner}_{corner[0]}"
        found = results_of(lone, corner, {winner: own}, own, {own: future.result()} if future.result() else {})
        differs = agreement(results[winner][corner[0]], found[winner])
        if differs:
            problems.append(f"{winner} at {corner[0]}: {differs}")
    return identity, folder, sizings, results, verdicts, winner, problems, chosen


# REPORTS

def transition_name(record):
    return "_".join(f"{pin.lower()}_{arc['from']}_{arc['to']}" for pin, arc in record["arcs"].items())


def csv_rows(sizings, results, verdicts):
    rows = []
    for s in sizings:
        for corner, _, _, _ in check_sizes.CORNERS:
            result = results.get(s.name, {}).get(corner)
            row = {"sizing": s.name, "family": s.family, "form": s.form or "", "corner": corner,
                   "counts": "yes" if not verdicts[s.name] else "no", "reasons": "; ".join(verdicts[s.name])}
            rows.append(row)
            if not isinstance(result, energy_bench.Result):
                continue
            row["nti_switch_pct"] = " ".join(f"{point:.3f}" for point in result.nti_switch_pct)
            row["pti_switch_pct"] = " ".join(f"{point:.3f}" for point in result.pti_switch_pct)
            for point, (ua_vdd, ua_vmid) in result.currents.items():
                row[f"vdd_ua_at_{point:g}"] = f"{ua_vdd:.6g}"
                row[f"vmid_ua_at_{point:g}"] = f"{ua_vmid:.6g}"
            row["energy_op_fj"] = f"{1e15 * result.energy_op_j:.4f}"
            row["energy_op_regulated_fj"] = f"{1e15 * result.energy_op_regulated_j:.4f}"
            row["worst_delay_ps"] = f"{1e12 * result.worst_delay_s:.2f}"
            row["worst_settle_ps"] = f"{1e12 * result.worst_settle_s:.2f}"
            if result.worst_settle_step:
                row["worst_settle_step_pct"] = " to ".join(f"{levels[0]:g}" for levels in result.worst_settle_step)
            for record in result.steps:
                name = transition_name(record)
                row[f"{name}_switching_fj"] = f"{1e15 * record['switching_j']:.4f}"
                row[f"{name}_vdd_fj"] = f"{1e15 * record['energy_vdd_j']:.4f}"
                row[f"{name}_vmid_fj"] = f"{1e15 * record['energy_vmid_j']:.4f}"
                row[f"{name}_vmid_back_fj"] = f"{1e15 * record['energy_vmid_back_j']:.4f}"
                for arc in record["arcs"].values():
                    row[f"{name}_delay_ps"] = f"{1e12 * arc['delay_s']:.2f}"
                    row[f"{name}_settle_ps"] = f"{1e12 * arc['settle_s']:.2f}"
                    row[f"{name}_slew_ps"] = f"{1e12 * arc['slew_s']:.2f}"
                    row[f"{name}_threshold_pct"] = f"{arc['threshold_pct']:g}"
                    row[f"{name}_passes_third"] = "yes" if arc["passes_third"] else "no"
    return rows


def write_csv(path, rows):
    columns = []
    for row in rows:
        columns += [key for key in row if key not in columns]
    temporary = Path(str(path) + ".tmp")
    with open(temporary, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    temporary.replace(path)


def changes(sizing, defaults):
    """The roles of a sizing that differ from its family's defaults, written shortly."""
    shown = []
    for role, device in sorted(sizing.roles.items()):
        base = defaults.get(role)
        if base is None or device != base:
            shown.append(f"{role} {device.model} {device.w:g}/{device.l:g}" + (f" x{device.m}" if device.m > 1 else ""))
    return ", ".join(shown) or "defaults"


def family_defaults(path=SIZINGS):
    data = tomllib.loads(Path(path).read_text())
    defaults = {}
    for family, roles in data.get("defaults", {}).items():
        defaults[family] = {role: read_device(value, None, f"defaults of {family}, {role}") for role, value in roles.items()}
    return defaults


def markdown(identity, sizings, rows, verdicts, winner, problems, path=SIZINGS):
    by = {(r["sizing"], r["corner"]): r for r in rows}
    defaults = family_defaults(path)

    def value(name, corner, key, scale=1.0, digits=2):
        text = by[(name, corner)].get(key)
        return "" if text in (None, "") else f"{float(text) * scale:.{digits}f}"

    def both(name, key, scale=1.0, digits=2):
        return " / ".join(value(name, corner, key, scale, digits) for corner in ("tt", "ss"))

    def span(name, key):
        shown = []
        for corner in ("tt", "ss"):
            points = [float(x) for x in (by[(name, corner)].get(key) or "").split()]
            shown.append(f"{min(points):.1f}" + (f" to {max(points):.1f}" if max(points) - min(points) >= 0.05 else "")
                         if points else "")
        return " / ".join(shown)

    lines = [f"Generated by benches/energy_study.py in run {identity}. Do not edit.", "",
             "| sizing | form | counts | NTI switch % tt / ss | PTI switch % tt / ss | VDD nA at A 0, 1, 2 (tt) "
             "| energy per op at 100 MHz, one input change in four cycles, fJ tt / ss "
             "| the same activity with regulator, fJ tt | worst delay ps tt / ss "
             "| worst settle ps, band edges too, tt / ss |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for s in sizings:
        n = s.name
        currents = ", ".join(value(n, "tt", f"vdd_ua_at_{p:g}", 1e3) for p in (0, 50, 100)).strip(", ")
        lines.append(f"| {n}{' (chosen)' if n == winner else ''} | {s.form or s.family} | "
                     f"{'yes' if not verdicts[n] else 'no'} | {span(n, 'nti_switch_pct')} | {span(n, 'pti_switch_pct')} | "
                     f"{currents} | {both(n, 'energy_op_fj')} | {value(n, 'tt', 'energy_op_regulated_fj')} | "
                     f"{both(n, 'worst_delay_ps', digits=0)} | {both(n, 'worst_settle_ps', digits=0)} |")
    lines.append("")
    if winner and not problems:
        lines.append(f"{winner}, run again alone at tt and ss, agrees with its family's shared run within "
                     f"{100 * ALONE_ENERGY_SHARE:g}% in energy per operation and {ALONE_SWITCH_PCT:g}% of VDD in "
                     f"every switching point.")
    lines += [f"{problem}." for problem in problems]
    lines += ["", "## Sizings", ""]
    lines += [f"- {s.name}: {changes(s, defaults.get(s.family, {}))}" for s in sizings]
    lines += ["", "## Why a sizing does not count", ""]
    for s in sizings:
        reasons = verdicts[s.name]
        if reasons:
            more = f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""
            lines.append(f"- {s.name}: {reasons[0]}{more}")
    return "\n".join(lines) + "\n"


def decoder_cdl(sizing, suffix="", pin="A"):
    """The decoder's device lines for a cell schematic: the input is pin, and every other net and every device
    name takes the suffix."""
    supplies = {"VDD", "VSS", "VMID", "VPB", "VNB"}
    lines = []
    for instance, drain, gate, source, body, device in sizing.devices():
        nets = [pin if n == "A" else n if n in supplies else n + suffix for n in (drain, gate, source)]
        lines.append(" ".join([instance + suffix, *nets, body, device.line()]))
    return lines


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(description="The energy re-sizing study of the ternary decoders.")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("study", help="simulate every sizing at tt and ss and pick the least energy")
    run.add_argument("--out", type=Path, default=ROOT / "build" / "energy")
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--table", type=Path, help="markdown table of the results")
    run.add_argument("--plot", type=Path, help="PNG of energy per operation against worst delay")
    run.add_argument("--only", nargs="+", help="these sizings alone")
    run.add_argument("--sizings", type=Path, default=SIZINGS, help="list of sizings to run")
    show = commands.add_parser("cdl", help="print a sizing's decoder as schematic lines")
    show.add_argument("sizing")
    show.add_argument("--suffix", default="")
    show.add_argument("--pin", default="A", help="the input that the decoder reads")
    args = parser.parse_args(argv)

    try:
        if args.command == "cdl":
            sizings, _ = read_sizings()
            found = [s for s in sizings if s.name == args.sizing]
            if not found:
                raise StudyError(f"no sizing {args.sizing}")
            print("\n".join(decoder_cdl(found[0], args.suffix, args.pin)))
            return 0

        if args.jobs < 1:
            raise StudyError("--jobs must be at least 1")
        identity, folder, sizings, results, verdicts, winner, problems, chosen = study(
            args.out, args.jobs, args.only, args.sizings)
        for problem in problems:
            print(f"energy_study: {problem}", file=sys.stderr)
        rows = csv_rows(sizings, results, verdicts)
        write_csv(folder / "results.csv", rows)
        table = markdown(identity, sizings, rows, verdicts, winner, problems, args.sizings)
        (folder / "table.md").write_text(table)
        if args.table:
            args.table.write_text(table)
        if args.plot:
            import energy_plot
            energy_plot.draw(folder / "results.csv", args.plot, identity, winner)
    except StudyError as error:
        print(f"energy_study: {error}", file=sys.stderr)
        return 1

    print(f"energy_study: run {identity}, {len(sizings)} sizings, results in {folder}")
    print(f"energy_study: least energy per operation at {PICK_CORNER}: {winner or 'none counts'}")
    if winner and not problems:
        print(f"energy_study: {winner} run alone agrees with its family's shared run at every corner")
    if args.sizings == SIZINGS and chosen and winner and chosen != winner:
        print(f"energy_study: benches/energy_sizings.toml names {chosen} as chosen, but this run picks {winner}",
              file=sys.stderr)
        return 1
    return 0 if winner and not problems else 1


if __name__ == "__main__":
    sys.exit(main())
