#!/usr/bin/env python3
import argparse
import os
import re
import sys
from fractions import Fraction
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
DEFAULT_TECH = "sky130A/libs.tech/magic/sky130A.tech"
DEFAULT_OUT = REPO / "src" / "tech" / "rules.inc"

# DRC SECTION KEYWORDS
DIRECTIVES = {"style", "scalefactor", "cifstyle", "variants"}

# Position of the dimension among the arguments after the keyword.
DIMENSIONED = {
    "width": 1,
    "spacing": 2,
    "widespacing": 3,
    "surround": 2,
    "overhang": 2,
    "extend": 2,
    "edge": 2,
    "edge4way": 2,
    "area": 1,
    "maxwidth": 1,
    "cifwidth": 1,
    "cifspacing": 2,
    "cifmaxwidth": 1,
    "cifarea": 1,
}
AREA_KINDS = {"area", "cifarea"}
CIF_KINDS = {"cifwidth", "cifspacing", "cifmaxwidth", "cifarea"}
MAXWIDTH_KINDS = {"maxwidth", "cifmaxwidth"}
SHAPE_KINDS = {"angles": 1, "rect_only": None, "exact_overlap": None}

# CUT GEOMETRY
# squares-grid BORDER SIZE SEP of each cut layer in the gdsii style, and the
# deck names each quantity stands for. Magic's via1 contact carries one border
# for both metals, so the VIA1 border is met2.4 as well as via.4a. The upper
# via borders cover only the lower metal, and the drc section states the
# upper metal's enclosure as a remainder over the border.
CUT_NAMES = {
    "CONT": ((), ("licon.1",), ("licon.2",)),
    "MCON": ((), ("mcon.1",), ("mcon.2",)),
    "VIA1": (("via.4a", "met2.4"), ("via.1a",), ("via.2",)),
    "VIA2": (("via2.4",), ("via2.1a",), ("via2.2",)),
    "VIA3": (("via3.4",), ("via3.1",), ("via3.2",)),
    "VIA4": (("via4.4",), ("via4.1",), ("via4.2",)),
}
# NPC repeats the licon squares-grid before growing it, so it is not a cut.
NOT_CUTS = {"NPC"}

# THRESHOLD AND NPC MARKERS
# (cif layer, material that must be in the layer line, operation)
MARKERS = [
    ("LVTN", None, "grow"),
    ("LVTN", None, "bridge"),
    ("HVTP", None, "grow"),
    ("HVTP", None, "bridge"),
    ("NPC", "pc", "grow"),
]

# DECK NAME GRAMMAR
# The xhrpoly rules cite "P+ poly.1a" from the P+ poly resistor part of the
# deck, so a name may carry an implant prefix. Operators between names always
# have spaces around them in this file, which keeps that "+" apart.
TERM = re.compile(
    r"^(?:(\d+)\s*\*\s*)?"
    r"((?:[A-Z]\+ )?[A-Za-z][A-Za-z0-9/]*(?:\.[A-Za-z0-9]+)+(?:,[A-Za-z0-9]+)*)$"
)
DECK_TEXT = re.compile(r"\(([^()]*)\)\s*$")
INTEGER = re.compile(r"^-?\d+$")


class RuleError(Exception):
    pass


# TECH FILE READING
def logical_lines(lines, first, last):
    joined = []
    index = first
    while index < last:
        number = index + 1
        text = lines[index].rstrip("\n")
        while text.rstrip().endswith("\\") and index + 1 < last:
            index += 1
            text = text.rstrip()[:-1] + " " + lines[index].strip()
        index += 1
        stripped = text.strip()
        if stripped and not stripped.startswith("#"):
            joined.append((number, stripped))
    return joined


def find_section(lines, name, source):
    for index, line in enumerate(lines):
        if line.rstrip() == name:
            for end in range(index + 1, len(lines)):
                if lines[end].strip() == "end":
                    return index + 1, end
            raise RuleError(f"{source} line {index + 1}: {name} section has no end")
    raise RuleError(f"{source}: no {name} section")


def cif_unit_nm(words, number, source):
    if len(words) < 2 or not INTEGER.match(words[1]):
        raise RuleError(f"{source} line {number}: cannot read scalefactor '{' '.join(words)}'")
    unit = {"nanometers": Fraction(1), "angstroms": Fraction(1, 10)}
    per_unit = unit.get(words[2], None) if len(words) > 2 else Fraction(10)
    if per_unit is None:
        raise RuleError(f"{source} line {number}: unknown unit '{words[2]}' in scalefactor")
    return int(words[1]), per_unit


def read_cif_styles(lines, source):
    first, last = find_section(lines, "cifoutput", source)
    styles = {}
    style = None
    block = None
    for number, text in logical_lines(lines, first, last):
        words = text.split()
        if words[0] in ("style", "layer", "templayer") and len(words) < 2:
            raise RuleError(f"{source} line {number}: {words[0]} has no name")
        if words[0] == "style":
            style = {"scale": None, "blocks": []}
            styles.setdefault(words[1], style)
            block = None
        elif style is None:
            continue
        elif words[0] == "scalefactor" and block is None:
            style["scale"] = cif_unit_nm(words, number, source) + (number,)
        elif words[0] in ("layer", "templayer"):
            block = {"kind": words[0], "name": words[1], "materials": words[2:],
                     "line": number, "ops": []}
            style["blocks"].append(block)
        elif block is not None:
            block["ops"].append((number, words))
    return styles


def style_units(styles, name, source):
    if name not in styles:
        raise RuleError(f"{source}: cifoutput has no style {name}")
    if styles[name]["scale"] is None:
        raise RuleError(f"{source}: cifoutput style {name} has no scalefactor")
    factor, cif_nm, _ = styles[name]["scale"]
    return factor * cif_nm, cif_nm


def whole_nm(value, unit, number, source):
    scaled = value * unit
    if scaled.denominator != 1:
        raise RuleError(f"{source} line {number}: {value} is {float(scaled)} nm, not a whole number")
    return int(scaled)


# CUT GEOMETRY AND MARKERS
def read_cuts(gdsii, cif_nm, source):
    found = {}
    for block in gdsii["blocks"]:
        for number, words in block["ops"]:
            if words[0] != "squares-grid":
                continue
            layer = block["name"]
            if layer in NOT_CUTS:
                continue
            if layer not in CUT_NAMES:
                raise RuleError(
                    f"{source} line {number}: squares-grid on layer {layer}, "
                    f"which has no entry in the cut map"
                )
            if len(words) < 4 or not all(INTEGER.match(word) for word in words[1:4]):
                raise RuleError(f"{source} line {number}: cannot read '{' '.join(words)}'")
            values = tuple(whole_nm(int(word), cif_nm, number, source) for word in words[1:4])
            if layer in found and found[layer][0] != values:
                raise RuleError(
                    f"{source} line {number}: squares-grid of {layer} differs from "
                    f"line {found[layer][1]}"
                )
            found.setdefault(layer, (values, number))

    cuts = {}
    for layer, groups in CUT_NAMES.items():
        if layer not in found:
            raise RuleError(f"{source}: cut map layer {layer} has no squares-grid in style gdsii")
        values, number = found[layer]
        for quantity, names, value in zip(("border", "size", "sep"), groups, values):
            if not names and value != 0:
                raise RuleError(
                    f"{source} line {number}: {layer} {quantity} {value} has no deck name in the cut map"
                )
            for name in names:
                cuts[name] = (value, number, f"{layer} squares-grid {quantity}")
    return cuts


def read_markers(gdsii, cif_nm, source):
    markers = []
    for layer, material, operation in MARKERS:
        blocks = [
            block for block in gdsii["blocks"]
            if block["kind"] == "layer" and block["name"] == layer
            and (material is None or material in block["materials"])
        ]
        if not blocks:
            raise RuleError(f"{source}: style gdsii has no layer {layer}")
        ops = [(number, words) for number, words in blocks[0]["ops"] if words[0] == operation]
        if not ops:
            raise RuleError(f"{source} line {blocks[0]['line']}: layer {layer} has no {operation}")
        number, words = ops[0]
        if len(words) < 2 or not all(INTEGER.match(word) for word in words[1:]):
            raise RuleError(f"{source} line {number}: cannot read '{' '.join(words)}'")
        values = [whole_nm(int(word), cif_nm, number, source) for word in words[1:]]
        base = f"cif.{layer.lower()}.{operation}"
        markers.append((base, values[0], number))
        if operation == "bridge" and len(values) > 1:
            markers.append((base + ".width", values[1], number))
    return markers


# DECK NAMES
def parse_terms(text, number, source):
    parts = re.split(r"\s+([+-])\s+", text.strip())
    terms = []
    sign = 1
    for position, part in enumerate(parts):
        if position % 2:
            sign = 1 if part == "+" else -1
            continue
        match = TERM.match(part.strip())
        if not match:
            raise RuleError(f"{source} line {number}: cannot read deck name '{part}' in '({text})'")
        factor = int(match.group(1)) if match.group(1) else 1
        terms.append((sign * factor, match.group(2)))
    return terms


def expression_name(terms):
    text = ""
    for factor, name in terms:
        term = name if abs(factor) == 1 else f"{abs(factor)} * {name}"
        if not text:
            text = term if factor > 0 else f"- {term}"
        else:
            text += (" + " if factor > 0 else " - ") + term
    return text


def identifier(name):
    text = name.lower().replace(" * ", "_times_").replace(" + ", "_plus_").replace(" - ", "_minus_")
    text = text.replace("+", "plus").replace("/", "")
    text = re.sub(r"[^a-z0-9]+", "_", text).strip("_")
    if not text or text[0].isdigit():
        text = "rule_" + text
    return text


# DRC SECTION
def read_drc(lines, source):
    first, last = find_section(lines, "drc", source)
    drc_scale = None
    cifstyle = None
    rules = []
    shapes = []
    presence = []
    unnamed = []
    for number, text in logical_lines(lines, first, last):
        # A few messages lack their closing quote (capm.7, cap2m.7); Magic accepts them.
        head, quote, message = text.partition('"')
        message = message.rstrip()
        if message.endswith('"'):
            message = message[:-1]
        words = head.split()
        if not words:
            raise RuleError(f"{source} line {number}: cannot read '{text}'")
        keyword = words[0]
        deck = DECK_TEXT.search(message) if quote else None

        if keyword in DIRECTIVES:
            if keyword == "scalefactor":
                if len(words) < 2 or not INTEGER.match(words[1]) or int(words[1]) <= 0:
                    raise RuleError(f"{source} line {number}: cannot read '{text}'")
                drc_scale = int(words[1])
            elif keyword == "cifstyle":
                cifstyle = words[1] if len(words) > 1 else None
            continue

        if keyword not in DIMENSIONED and keyword not in SHAPE_KINDS:
            raise RuleError(f"{source} line {number}: unknown rule '{keyword}' in '{text}'")

        position = DIMENSIONED.get(keyword, SHAPE_KINDS.get(keyword))
        value = None
        if position is not None:
            arguments = words[1:]
            if len(arguments) <= position:
                raise RuleError(f"{source} line {number}: {keyword} rule has no value in '{text}'")
            if not INTEGER.match(arguments[position]):
                raise RuleError(
                    f"{source} line {number}: value '{arguments[position]}' of {keyword} rule is not a number"
                )
            value = int(arguments[position])

        if deck is None:
            unnamed.append((number, text))
        elif keyword in SHAPE_KINDS:
            shapes.append((number, keyword, value, deck.group(1).strip()))
        # A cifmaxwidth of 0 flags any shape on a layer that the drc cifstyle
        # derives, so its dimension sits in that derivation and not here.
        elif keyword in MAXWIDTH_KINDS and value == 0:
            presence.append((number, keyword, deck.group(1).strip()))
        else:
            rules.append({
                "line": number,
                "kind": keyword,
                "value": value,
                "terms": parse_terms(deck.group(1), number, source),
                "area": keyword in AREA_KINDS,
                "cif": keyword in CIF_KINDS,
            })
    if drc_scale is None:
        raise RuleError(f"{source} line {first}: drc section has no scalefactor")
    if cifstyle is None:
        raise RuleError(f"{source} line {first}: drc section has no cifstyle")
    return drc_scale, cifstyle, rules, shapes, presence, unnamed


# SOLVING
def unknown_names(rule, known):
    return [term for _, term in rule["terms"] if term not in known]


def describe(known, name):
    value, number, how = known[name]
    return f"{name} {value} ({how}, line {number})"


def solve(rules, cuts, source):
    lengths = {}
    areas = {}
    composites = {}
    for rule in rules:
        terms = rule["terms"]
        if len(terms) == 1 and terms[0][0] == 1:
            table = areas if rule["area"] else lengths
            table.setdefault(terms[0][1], []).append(rule)
        else:
            composites.setdefault((rule["area"], expression_name(terms)), []).append(rule)

    known = {name: (found[0]["value"], found[0]["line"], "direct") for name, found in lengths.items()}
    for name, (value, number, how) in sorted(cuts.items()):
        if name in known and known[name][0] != value:
            raise RuleError(
                f"{source}: {name} is {value} by the {how} (line {number}) "
                f"but {describe(known, name)}"
            )
        known.setdefault(name, (value, number, how))

    # Only the first occurrence of each length composite enters the equations.
    equations = {name: found[0] for (is_area, name), found in composites.items() if not is_area}
    reduced = {}
    refused = {}
    progress = True
    while progress:
        progress = False
        for name, rule in equations.items():
            if name in reduced:
                continue
            unknown = [(factor, term) for factor, term in rule["terms"] if term not in known]
            if len(unknown) != 1:
                continue
            factor, term = unknown[0]
            rest = sum(f * known[t][0] for f, t in rule["terms"] if t in known)
            quotient = Fraction(rule["value"] - rest, factor)
            if term in areas:
                refused[name] = f"{term} is an area rule"
                continue
            if quotient.denominator != 1:
                refused[name] = f"{term} would be {quotient} nm"
                continue
            # A zero or negative result means the message joins two rules
            # rather than adding their values.
            if quotient <= 0:
                refused[name] = f"{term} would be {quotient}, so the sign is not a sum"
                continue
            known[term] = (int(quotient), rule["line"], f"solved from {name} = {rule['value']}")
            reduced[name] = rule
            refused.pop(name, None)
            progress = True

    checked = {}
    for name, rule in equations.items():
        if name in reduced or any(term not in known for _, term in rule["terms"]):
            continue
        total = sum(factor * known[term][0] for factor, term in rule["terms"])
        if total != rule["value"]:
            parts = ", ".join(describe(known, term) for _, term in rule["terms"])
            raise RuleError(
                f"{source} line {rule['line']}: {name} = {rule['value']} but {parts} give {total}"
            )
        checked[name] = rule
    return lengths, areas, composites, known, reduced, checked, refused


# OUTPUT
def display_path(path):
    path = Path(path).resolve()
    pdk = os.environ.get("PDK_ROOT")
    if pdk:
        try:
            return "$PDK_ROOT/" + path.relative_to(Path(pdk).resolve()).as_posix()
        except ValueError:
            pass
    try:
        return path.relative_to(REPO).as_posix()
    except ValueError:
        return path.name


def other_values(name, found):
    first = found[0]
    extra = []
    seen = {first["value"]}
    for rule in found[1:]:
        if rule["value"] not in seen:
            seen.add(rule["value"])
            extra.append(f"{rule['value']} at line {rule['line']}")
    if not extra:
        return None
    return f"// {name} {first['value']} at line {first['line']}, also " + ", ".join(extra)


def generate(tech_path):
    tech_path = Path(tech_path)
    source = tech_path.name
    if not tech_path.is_file():
        raise RuleError(f"tech file {tech_path} not found")
    lines = tech_path.read_text(encoding="utf-8", errors="replace").splitlines()

    drc_scale, cifstyle, rules, shapes, presence, unnamed = read_drc(lines, source)
    styles = read_cif_styles(lines, source)
    internal_nm, cif_nm = style_units(styles, "gdsii", source)
    drc_internal_nm, drc_cif_nm = style_units(styles, cifstyle, source)
    if drc_internal_nm != internal_nm:
        raise RuleError(f"{source}: cifoutput styles gdsii and {cifstyle} disagree on the internal unit")
    # Plain rules count internal units over the drc scalefactor, while cif rules
    # count CIF units of the drc cifstyle.
    drc_nm = internal_nm / drc_scale

    for rule in rules:
        unit = drc_cif_nm if rule["cif"] else drc_nm
        if rule["area"]:
            unit = unit * unit
        rule["value"] = whole_nm(rule["value"], unit, rule["line"], source)

    cuts = read_cuts(styles["gdsii"], cif_nm, source)
    markers = read_markers(styles["gdsii"], cif_nm, source)
    lengths, areas, composites, known, reduced, checked, refused = solve(rules, cuts, source)

    entries = {}

    def add(macro, name, value):
        key = identifier(name)
        if key in entries and entries[key][1] != name:
            raise RuleError(f"{source}: {name} and {entries[key][1]} both give identifier {key}")
        if key in entries:
            raise RuleError(f"{source}: {name} is both a length and an area rule")
        entries[key] = (macro, name, value)

    for name, (value, _, _) in known.items():
        add("OPTERN_RULE", name, value)
    for name, found in areas.items():
        add("OPTERN_AREA_RULE", name, found[0]["value"])
    for (is_area, name), found in composites.items():
        if name not in reduced and name not in checked:
            add("OPTERN_AREA_RULE" if is_area else "OPTERN_RULE", name, found[0]["value"])
    for name, value, _ in markers:
        add("OPTERN_RULE", name, value)

    version = next((line.split()[1] for line in lines if line.split()[:1] == ["version"]
                    and len(line.split()) > 1), None)
    out = [
        f"// Generated by tools/rules_from_tech.py from the drc section of {display_path(tech_path)}. "
        "Do not edit, rerun the script.",
        f"// Tech version {version or 'not stated'}. Lengths in nm, areas in nm^2.",
    ]
    out += [f'{macro}({key}, "{name}", {value})' for key, (macro, name, value) in sorted(entries.items())]

    def section(title, body):
        if body:
            out.extend(["", f"// {title}"] + body)

    section("OTHER VALUES OF THE SAME NAME", [
        text for name, found in sorted(list(lengths.items()) + list(areas.items()))
        for text in [other_values(name, found)] if text
    ] + [
        text for (_, name), found in sorted(composites.items())
        for text in [other_values(name, found)] if text
    ])
    section("FROM THE CUT GEOMETRY", [
        f"// {name} {value} from the {how} at line {number}"
        for name, (value, number, how) in sorted(cuts.items())
    ])
    section("SOLVED FROM COMPOSITES", [
        f"// {name} {value} {how} at line {number}"
        for name, (value, number, how) in sorted(known.items()) if how.startswith("solved")
    ])
    section("COMPOSITES CHECKED AGAINST KNOWN NAMES", [
        f"// {name} = {rule['value']} at line {rule['line']}" for name, rule in sorted(checked.items())
    ])
    section("COMPOSITES KEPT WHOLE", [
        f"// {name} = {found[0]['value']} at line {found[0]['line']}, "
        + (refused.get(name) or f"{len(unknown_names(found[0], known))} names unknown")
        for (is_area, name), found in sorted(composites.items())
        if not is_area and name not in reduced and name not in checked
    ] + [
        f"// {name} = {found[0]['value']} at line {found[0]['line']}, an area"
        for (is_area, name), found in sorted(composites.items()) if is_area
    ])
    section("FROM CIFOUTPUT STYLE GDSII", [
        f"// {name} {value} at line {number}" for name, value, number in markers
    ])
    section("CHECKS WITHOUT A DIMENSION", [
        f"// {deck} {keyword} {value} at line {number}" if value is not None
        else f"// {deck} {keyword} at line {number}"
        for number, keyword, value, deck in shapes
    ] + [
        f"// {deck} {keyword} 0 (presence of a derived layer) at line {number}"
        for number, keyword, deck in presence
    ])
    section("RULE LINES WITHOUT A DECK NAME", [f"// line {number}: {text}" for number, text in unnamed])
    return "\n".join(out) + "\n"


def default_tech():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise RuleError("PDK_ROOT is not set and no --tech was given")
    return Path(pdk) / DEFAULT_TECH


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the layout rule table from Magic's sky130A tech file.")
    parser.add_argument("--tech", help="Magic tech file (default $PDK_ROOT/" + DEFAULT_TECH + ")")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="output file (default src/tech/rules.inc)")
    args = parser.parse_args(argv)
    try:
        text = generate(args.tech or default_tech())
        out = Path(args.out)
        temporary = out.with_name(out.name + ".tmp")
        temporary.write_text(text, encoding="utf-8")
        temporary.replace(out)
    except RuleError as error:
        print(f"rules_from_tech.py: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"rules_from_tech.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
