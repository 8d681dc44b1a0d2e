#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODEL_FILE = Path("sky130A/libs.tech/combined/sky130.lib.spice")

# name, model section, VDD, temperature
CORNERS = (
    ("tt", "tt", 1.8, 25),
    ("ss", "ss", 1.6, 100),
)

FETS = {
    "sky130_fd_pr__nfet_01v8": "n",
    "sky130_fd_pr__nfet_01v8_lvt": "n",
    "sky130_fd_pr__pfet_01v8": "p",
    "sky130_fd_pr__pfet_01v8_lvt": "p",
    "sky130_fd_pr__pfet_01v8_hvt": "p",
}


class CheckError(Exception):
    pass


# CDL READING

def logical_lines(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"{path}: {error.strerror}")
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise CheckError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number, line))
    return lines


def parse_size(value, where, key):
    try:
        number = Decimal(value)
    except InvalidOperation:
        raise CheckError(f"{where}: {key}={value} is not a number in um")
    if not number.is_finite() or number <= 0:
        raise CheckError(f"{where}: {key}={value} is not a positive size")
    return number.normalize()


def parse_device(tokens, where):
    params = {}
    plain = []
    for token in tokens[1:]:
        if "=" in token:
            key, _, value = token.partition("=")
            key = key.lower()
            if not value or key in params:
                raise CheckError(f"{where}: bad parameter '{token}'")
            params[key] = value
        elif params:
            raise CheckError(f"{where}: '{token}' after the parameters")
        else:
            plain.append(token)

    if not plain:
        raise CheckError(f"{where}: no nodes and no model")
    model = plain[-1]
    nodes = plain[:-1]
    if len(nodes) != 4:
        raise CheckError(f"{where}: {model} needs 4 nodes (d g s b), found {len(nodes)}")

    unknown = sorted(set(params) - {"w", "l", "m"})
    if unknown:
        raise CheckError(f"{where}: parameter {unknown[0]} is not used by the layout (only w, l, m)")
    for key in ("w", "l"):
        if key not in params:
            raise CheckError(f"{where}: {model} has no {key}")
    if "m" in params and not re.fullmatch(r"[1-9][0-9]*", params["m"]):
        raise CheckError(f"{where}: m={params['m']} is not a whole number of fingers")

    return model, parse_size(params["w"], where, "w"), parse_size(params["l"], where, "l")


def read_sizes(paths):
    parsed = [(path, logical_lines(path)) for path in paths]
    defined = set()
    for path, lines in parsed:
        for _, line in lines:
            words = line.split()
            if words[0].lower() == ".subckt" and len(words) > 1:
                defined.add(words[1])

    sizes = set()
    for path, lines in parsed:
        for number, line in lines:
            where = f"{path}:{number}"
            line = re.sub(r"\s*=\s*", "=", line)
            tokens = line.split()
            head = tokens[0].lower()

            if head.startswith("."):
                if head not in (".subckt", ".ends", ".end", ".global"):
                    raise CheckError(f"{where}: statement {tokens[0]} is not expected in a cell schematic")
                continue

            # The kit's fets are subcircuits, so an M line would not simulate.
            if head[0] != "x":
                raise CheckError(f"{where}: cannot read '{line}', devices are X instances of the kit's subcircuits")

            cells = [token for token in tokens[1:] if "=" not in token]
            name = cells[-1] if cells else "nothing"
            if name in FETS:
                sizes.add(parse_device(tokens, where))
            elif name not in defined:
                raise CheckError(f"{where}: {tokens[0]} instantiates {name}, which is neither a kit fet nor a subcircuit here")
    return sizes


# NGSPICE RUNS

def write_deck(path, corner, model_file, sizes):
    name, section, vdd, temp = corner
    lines = [
        f"size check at {name}",
        f".lib {model_file} {section}",
        f".temp {temp}",
        f"vsupply vdd 0 {vdd}",
    ]
    for index, (model, w, l) in enumerate(sizes):
        if FETS[model] == "n":
            lines.append(f"v{index} vdd d{index} 0")
            lines.append(f"xsize{index} d{index} vdd 0 0 {model} w={w:f} l={l:f}")
        else:
            lines.append(f"v{index} d{index} 0 0")
            lines.append(f"xsize{index} d{index} 0 vdd vdd {model} w={w:f} l={l:f}")
    lines += [".control", "op"]
    lines += [f"print i(v{index})" for index in range(len(sizes))]
    lines += [".endc", ".end", ""]
    path.write_text("\n".join(lines))


def read_log(text, count):
    currents = {}
    for match in re.finditer(r"^i\(v(\d+)\)\s*=\s*(\S+)", text, re.MULTILINE):
        try:
            currents[int(match.group(1))] = float(match.group(2))
        except ValueError:
            currents[int(match.group(1))] = math.nan

    culprit = None
    match = re.search(r"\bm\.xsize(\d+)\.", text)
    if match and int(match.group(1)) < count:
        culprit = int(match.group(1))

    fatal = [line.strip()[len("Fatal:"):].strip().rstrip(".") for line in text.splitlines() if line.strip().startswith("Fatal:")]
    if fatal:
        reason = "BSIM parameter check, " + ", ".join(fatal)
    elif "could not find a valid modelname" in text:
        reason = "no model bin for this size"
    else:
        errors = [line.strip() for line in text.splitlines() if re.search(r"error", line, re.IGNORECASE)]
        reason = errors[0] if errors else "no result"
    return currents, culprit, " ".join(reason.split())[:160]


def judge(current):
    if math.isfinite(current) and current > 0:
        return "ok"
    return f"fail: on current {current:g} A"


def check_corner(corner, sizes, model_file, ngspice, run_dir):
    verdicts = {}
    pending = list(sizes)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    # ngspice takes its thread count from .spiceinit, not from OMP_NUM_THREADS
    (run_dir / ".spiceinit").write_text("set num_threads=1\n")

    # One start checks every size. A model error stops ngspice at the first bad
    # instance only, so that size is taken out and the rest run again.
    attempt = 0
    while pending:
        attempt += 1
        deck = run_dir / f"sizes_{corner[0]}_{attempt}.sp"
        log = run_dir / f"sizes_{corner[0]}_{attempt}.log"
        write_deck(deck, corner, model_file, pending)
        try:
            result = subprocess.run([ngspice, "-b", deck.name], cwd=run_dir, env=env,
                                    stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                    stderr=subprocess.STDOUT, text=True, errors="replace")
        except OSError as error:
            raise CheckError(f"cannot start {ngspice}: {error.strerror}")
        log.write_text(result.stdout)

        if result.returncode < 0:
            for size in pending:
                verdicts[size] = f"error: ngspice killed by signal {-result.returncode}, see {log.name}"
            return verdicts

        currents, culprit, reason = read_log(result.stdout, len(pending))
        if result.returncode == 0 and set(currents) == set(range(len(pending))):
            for index, size in enumerate(pending):
                verdicts[size] = judge(currents[index])
            return verdicts

        if culprit is None:
            for size in pending:
                verdicts[size] = f"error: ngspice exit {result.returncode}, {reason}, see {log.name}"
            return verdicts

        verdicts[pending.pop(culprit)] = f"fail: {reason}"
    return verdicts


# KIT AND BATCH RUNS

def model_file(environ):
    pdk_root = environ.get("PDK_ROOT")
    if not pdk_root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(pdk_root) / MODEL_FILE
    if not path.is_file():
        raise CheckError(f"model file {path} is missing")
    return path.resolve()


def run_batch(folder, text, ngspice, where):
    """Runs text as deck.sp in folder on one thread; returns the path of ngspice's log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    log_path = folder / "ngspice.log"
    try:
        with open(log_path, "w") as log:
            done = subprocess.run([str(ngspice), "-b", "deck.sp"], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                                  stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise CheckError(f"cannot start {ngspice}: {error.strerror}") from None
    if done.returncode:
        raise CheckError(f"ngspice exit {done.returncode} {where}, see {log_path}")
    return log_path


# TABLE

def shown(path):
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


def write_table(out, sources, sizes, verdicts):
    out.parent.mkdir(parents=True, exist_ok=True)
    lines = [f"# generated by tools/check_sizes.py from {' '.join(shown(path) for path in sources)}",
             "\t".join(["model", "w_um", "l_um"] + [corner[0] for corner in CORNERS])]
    for size in sizes:
        model, w, l = size
        row = [model, f"{w:f}", f"{l:f}"] + [verdicts[corner[0]][size] for corner in CORNERS]
        lines.append("\t".join(row))
    temporary = out.with_name(out.name + ".tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Simulate every device size of the cell schematics at each corner.")
    parser.add_argument("cdl", nargs="*", type=Path, help="schematics (default cells/*.cdl)")
    parser.add_argument("--out", type=Path, default=ROOT / "build/sizes.tsv")
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build/check_sizes")
    parser.add_argument("--ngspice", default="ngspice")
    args = parser.parse_args(argv)

    try:
        sources = args.cdl or sorted((ROOT / "cells").glob("*.cdl"))
        if not sources:
            raise CheckError("no schematics in cells/")
        sizes = sorted(read_sizes(sources))
        if not sizes:
            raise CheckError("the schematics hold no devices")

        models = model_file(os.environ)
        ngspice = shutil.which(args.ngspice)
        if not ngspice:
            raise CheckError(f"{args.ngspice} not found")

        args.run_dir.mkdir(parents=True, exist_ok=True)
        verdicts = {}
        for corner in CORNERS:
            verdicts[corner[0]] = check_corner(corner, sizes, models, ngspice, args.run_dir)
    except CheckError as error:
        print(f"check_sizes: {error}", file=sys.stderr)
        return 2

    write_table(args.out, sources, sizes, verdicts)
    bad = [(size, name, verdict) for size in sizes for name, verdict in
           ((corner[0], verdicts[corner[0]][size]) for corner in CORNERS) if verdict != "ok"]
    for (model, w, l), name, verdict in bad:
        print(f"check_sizes: {model} w={w:f} l={l:f} at {name}: {verdict}", file=sys.stderr)
    print(f"check_sizes: {len(sizes)} sizes, {len(bad)} failures, table in {shown(args.out)}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
