import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "tools" / "rules_from_tech.py"
CASES = REPO / "tests" / "cases" / "rules"
SMALL = CASES / "small.tech"
COMMITTED = REPO / "src" / "tech" / "rules.inc"
LINE = re.compile(r'^(OPTERN_RULE|OPTERN_AREA_RULE)\((\w+), "([^"]+)", (-?\d+)\)$')

spec = importlib.util.spec_from_file_location("rules_from_tech", SCRIPT)
rules_from_tech = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules_from_tech)


def run(tech, out, env=None):
    command = [sys.executable, str(SCRIPT), "--out", str(out)]
    if tech is not None:
        command += ["--tech", str(tech)]
    return subprocess.run(command, capture_output=True, text=True, env=env)


def table(path):
    rules = {}
    for line in Path(path).read_text().splitlines():
        match = LINE.match(line)
        if match:
            rules[match.group(3)] = (match.group(1), match.group(2), int(match.group(4)))
    return rules


def generate(tmp_path, text, name="case.tech"):
    tech = tmp_path / name
    tech.write_text(text)
    out = tmp_path / "rules.inc"
    return run(tech, out), out


def failure(result):
    assert result.returncode != 0
    assert "error:" in result.stderr
    return result.stderr


def real_tech():
    pdk = os.environ.get("PDK_ROOT")
    assert pdk, "PDK_ROOT is not set"
    tech = Path(pdk) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    assert tech.is_file(), f"{tech} is missing"
    return tech


# REAL TECH FILE
NEEDED = {
    "poly.1a": 150, "poly.2": 210, "poly.4": 75, "poly.7": 250, "poly.8": 130,
    "diff/tap.1": 150, "diff/tap.2": 420, "diff/tap.3": 270, "diff/tap.8": 180, "diff/tap.9": 340,
    "licon.1": 170, "licon.2": 170, "licon.5a": 40, "licon.5c": 60, "licon.8": 50, "licon.8a": 80,
    "licon.11": 55, "licon.14": 190, "licon.9 + psdm.5a": 235,
    "li.1": 170, "li.3": 170, "li.5": 80, "mcon.1": 170, "mcon.2": 190,
    "met1.1": 140, "met1.2": 140, "met1.4": 30, "met1.5": 60,
    "via.1a": 150, "via.2": 170, "via.4a": 55, "via.5a": 85,
    "met2.1": 140, "met2.2": 140, "met2.4": 55, "met2.5": 85,
    "nwell.1": 840, "nwell.2a": 1270, "hvtp.4": 360, "lvtn.3a": 360, "lvtn.3b": 415, "lvtn.9": 740,
    "cif.lvtn.grow": 180, "cif.lvtn.bridge": 380, "cif.hvtp.grow": 180, "cif.hvtp.bridge": 380,
    "cif.npc.grow": 100,
}
NEEDED_AREAS = {"li.6": 56100, "met1.6": 83000, "met2.6": 67600}


def test_real_tech_values(tmp_path):
    result = run(real_tech(), tmp_path / "rules.inc")
    assert result.returncode == 0, result.stderr
    rules = table(tmp_path / "rules.inc")
    for name, value in NEEDED.items():
        assert rules[name] == ("OPTERN_RULE", rules_from_tech.identifier(name), value), name
    for name, value in NEEDED_AREAS.items():
        assert rules[name] == ("OPTERN_AREA_RULE", rules_from_tech.identifier(name), value), name
    assert rules["licon.9 + psdm.5a"][1] == "licon_9_plus_psdm_5a"


def test_real_tech_header_and_stability(tmp_path):
    first = run(real_tech(), tmp_path / "first.inc")
    second = run(real_tech(), tmp_path / "second.inc")
    assert first.returncode == 0 and second.returncode == 0
    text = (tmp_path / "first.inc").read_bytes()
    assert text == (tmp_path / "second.inc").read_bytes()
    header = text.decode().splitlines()[0]
    assert "tools/rules_from_tech.py" in header
    assert "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech" in header
    assert os.environ["PDK_ROOT"] not in header


def test_committed_table_is_current(tmp_path):
    result = run(real_tech(), tmp_path / "rules.inc")
    assert result.returncode == 0, result.stderr
    assert COMMITTED.read_bytes() == (tmp_path / "rules.inc").read_bytes()


# SMALL CASE
def test_small_case(tmp_path):
    result = run(SMALL, tmp_path / "rules.inc")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "rules.inc").read_text()
    rules = table(tmp_path / "rules.inc")
    assert rules["via.5a"][2] == 85
    assert rules["met2.5"][2] == 85
    assert rules["via.1a"][2] == 150
    assert rules["li.6"] == ("OPTERN_AREA_RULE", "li_6", 56100)
    assert rules["licon.9 + psdm.5a"][2] == 235
    assert rules["P+ poly.1a"] == ("OPTERN_RULE", "pplus_poly_1a", 350)
    assert rules["hvntm.2"][2] == 700
    assert rules["cif.npc.grow"][2] == 100
    assert rules["cif.hvtp.bridge"][2] == 380
    assert rules["cif.hvtp.bridge.width"][2] == 360
    assert "via.1a + 2 * via.4a" not in rules
    assert "licon.16" not in rules and "x.2" not in rules
    assert "// licon.11 55 at line" in text and "also 50 at line" in text
    assert "exact_overlap v1/m1" in text
    identifiers = [LINE.match(line).group(2) for line in text.splitlines() if LINE.match(line)]
    assert identifiers == sorted(identifiers)


def test_first_occurrence_wins_in_both_orders(tmp_path):
    text = SMALL.read_text()
    first = ' spacing ndc,pdc nfet,pfet 55 touching_illegal \\\n\t"Diffusion contact to gate < %d (licon.11)"\n'
    second = ' spacing ndc,pdc scnfet,scpfet 50 touching_illegal \\\n\t"Diffusion contact to standard cell gate < %d (licon.11)"\n'
    swapped = text.replace(first + second, second + first)
    assert swapped != text
    result, out = generate(tmp_path, text)
    assert result.returncode == 0
    assert table(out)["licon.11"][2] == 55
    result, out = generate(tmp_path, swapped)
    assert result.returncode == 0, result.stderr
    assert table(out)["licon.11"][2] == 50
    assert "// licon.11 50 at line" in out.read_text() and "also 55 at line" in out.read_text()


def test_identifiers():
    assert rules_from_tech.identifier("diff/tap.9") == "difftap_9"
    assert rules_from_tech.identifier("licon.9 + psdm.5a") == "licon_9_plus_psdm_5a"
    assert rules_from_tech.identifier("via.1a + 2 * via.4a") == "via_1a_plus_2_times_via_4a"
    assert rules_from_tech.identifier("cif.lvtn.grow") == "cif_lvtn_grow"


# UNITS
def with_drc(body, scalefactor):
    text = SMALL.read_text()
    start = text.index("\ndrc\n")
    end = text.index("\nend\n", start)
    drc = f"\ndrc\n style drc\n scalefactor {scalefactor}\n cifstyle drc\n{body}"
    return text[:start] + drc + text[end:]


def test_drc_scalefactor_scales_values(tmp_path):
    body = (
        ' width allpoly 150 "poly width < %d (poly.1a)"\n'
        ' area allli 56100 170 "Local interconnect minimum area < %a (li.6)"\n'
        ' cifspacing hvntm hvntm 700 touching_ok "HVNTM spacing < %d (hvntm.2)"\n'
    )
    result, out = generate(tmp_path, with_drc(body, 5))
    assert result.returncode == 0, result.stderr
    rules = table(out)
    assert rules["poly.1a"][2] == 300
    assert rules["li.6"][2] == 4 * 56100
    assert rules["hvntm.2"][2] == 700


def test_value_just_past_whole_nm_fails(tmp_path):
    body = ' width allpoly {} "poly width < %d (poly.1a)"\n'
    result, out = generate(tmp_path, with_drc(body.format(150), 20))
    assert result.returncode == 0, result.stderr
    assert table(out)["poly.1a"][2] == 75
    text = with_drc(body.format(151), 20)
    number = text.splitlines().index(body.format(151).rstrip("\n")) + 1
    result, _ = generate(tmp_path, text)
    assert f"line {number}: 151 is 75.5 nm" in failure(result)


# SOLVING
@pytest.mark.parametrize("total, solved", [(361, 1), (360, None)])
def test_composite_solves_only_to_a_positive_value(tmp_path, total, solved):
    body = (
        ' spacing pfethvt pfet 360 touching_illegal "HVTP to pFET < %d (hvtp.4)"\n'
        f' spacing pfethvt varactor {total} touching_illegal "HVTP to varactor < %d (hvtp.4 + varac.3)"\n'
    )
    result, out = generate(tmp_path, with_drc(body, 10))
    assert result.returncode == 0, result.stderr
    rules = table(out)
    if solved:
        assert rules["varac.3"][2] == solved
        assert "hvtp.4 + varac.3" not in rules
    else:
        assert "varac.3" not in rules
        assert rules["hvtp.4 + varac.3"] == ("OPTERN_RULE", "hvtp_4_plus_varac_3", 360)


def test_area_name_is_not_solved_as_a_length(tmp_path):
    body = (
        ' area xpc/li 700000 350 "poly resistor contact length < 2.0um (licon.1c)"\n'
        ' width *li 80 "li overlap < %d (li.5)"\n'
        ' extend xpc/a xhrpoly 2160 "poly contact extends poly resistor by < %d (licon.1c + li.5)"\n'
    )
    result, out = generate(tmp_path, with_drc(body, 10))
    assert result.returncode == 0, result.stderr
    rules = table(out)
    assert rules["licon.1c"] == ("OPTERN_AREA_RULE", "licon_1c", 700000)
    assert rules["licon.1c + li.5"][2] == 2160


# BAD INPUT
def test_garbled_value_fails_with_line(tmp_path):
    assert "garbled.tech line 65: value '2l0'" in failure(run(CASES / "garbled.tech", tmp_path / "rules.inc"))
    assert not (tmp_path / "rules.inc").exists()


def test_missing_value_fails(tmp_path):
    text = SMALL.read_text().replace("width allpoly 150 ", "width allpoly ")
    assert "has no value" in failure(generate(tmp_path, text)[0])


def test_unknown_rule_fails(tmp_path):
    text = SMALL.read_text().replace(" width allpoly 150", " frobnicate allpoly 150")
    assert "unknown rule 'frobnicate'" in failure(generate(tmp_path, text)[0])


def test_unreadable_deck_name_fails(tmp_path):
    text = SMALL.read_text().replace("(poly.2)", "(poly 2)")
    assert "cannot read deck name" in failure(generate(tmp_path, text)[0])


def test_missing_file_fails(tmp_path):
    assert "not found" in failure(run(CASES / "nokit.tech", tmp_path / "rules.inc"))


def test_missing_pdk_root_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert "PDK_ROOT is not set" in failure(run(None, tmp_path / "rules.inc", env=env))


def test_unwritable_output_fails(tmp_path):
    failure(run(SMALL, tmp_path / "missing" / "rules.inc"))


def test_no_drc_section_fails(tmp_path):
    assert "no drc section" in failure(run(CASES / "no_drc.tech", tmp_path / "rules.inc"))


def test_inconsistent_solved_name_fails(tmp_path):
    message = failure(run(CASES / "inconsistent.tech", tmp_path / "rules.inc"))
    assert "line 73: via.1a + 2 * via.4a = 270" in message


@pytest.mark.parametrize("direct_first", [True, False])
def test_direct_name_against_composite_fails_in_both_orders(tmp_path, direct_first):
    text = SMALL.read_text()
    composite = ' surround v1/m1 *m1 30 directional \\\n\t"Metal1 overlap of Via1 < %d in one direction (via.5a - via.4a)"\n'
    direct = ' surround v1/m1 *m1 80 absence_illegal "Metal1 overlap of Via1 < %d (via.5a)"\n'
    assert composite in text
    text = text.replace(composite, direct + composite if direct_first else composite + direct)
    assert "via.5a - via.4a = 30 but via.5a 80" in failure(generate(tmp_path, text)[0])


def test_unknown_cut_layer_fails(tmp_path):
    message = failure(run(CASES / "unknown_cut.tech", tmp_path / "rules.inc"))
    assert "squares-grid on layer VIA9" in message and "line 52" in message


def test_missing_cut_layer_fails(tmp_path):
    text = SMALL.read_text().replace("\tsquares-grid 190 800 800\n", "")
    assert "VIA4 has no squares-grid" in failure(generate(tmp_path, text)[0])


def test_missing_marker_fails(tmp_path):
    text = SMALL.read_text().replace("\tbridge 380 360\n", "")
    assert "layer HVTP has no bridge" in failure(generate(tmp_path, text)[0])
