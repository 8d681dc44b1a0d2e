import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

sys.path.insert(0, str(ROOT / "benches"))

import energy_study  # noqa: E402

# Every ternary schematic carries the decoder that the energy study chose, one per input. TMIN's NOR gates
# read nti and pti themselves, so it takes only the devices that the input gates.
SCHEMATICS = {"sti": [("", "A")], "tmin": [("_A", "A"), ("_B", "B")], "tha": [("_A", "A"), ("_B", "B")]}
INPUT_ONLY = {"tmin"}


def device_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        line = " ".join(raw.split())
        if line and not line.startswith(("*", ".")):
            lines.append(line)
    return lines


@pytest.fixture(scope="module")
def chosen():
    sizings, name = energy_study.read_sizings()
    assert name is not None, "benches/energy_sizings.toml names no chosen sizing"
    return next(s for s in sizings if s.name == name)


@pytest.mark.parametrize("cell", sorted(SCHEMATICS))
def test_schematic_carries_the_chosen_decoder(cell, chosen):
    lines = device_lines(ROOT / "cells" / f"{cell}.cdl")
    for suffix, pin in SCHEMATICS[cell]:
        for line in energy_study.decoder_cdl(chosen, suffix, pin):
            if cell in INPUT_ONLY and line.split()[2] != pin:
                continue
            assert lines.count(line) == 1, f"{cell}.cdl lacks '{line}'"


def test_no_other_decoder_device_is_left(chosen):
    # A device named like a decoder device but missing from the chosen decoder would be a leftover
    names = {line.split()[0] for line in energy_study.decoder_cdl(chosen)}
    for cell, suffixes in SCHEMATICS.items():
        for line in device_lines(ROOT / "cells" / f"{cell}.cdl"):
            instance = line.split()[0]
            bases = [instance[: -len(s)] for s, _ in suffixes if s and instance.endswith(s)] or [instance]
            if bases[0].startswith(("XMnti_", "XMpti_")) and bases[0] not in names:
                pytest.fail(f"{cell}.cdl keeps {instance}, which the chosen decoder does not have")


def test_sti_is_the_chosen_sizing_as_studied(chosen):
    studied = device_lines_of(chosen.subcircuit("sti"))
    assert sorted(device_lines(ROOT / "cells" / "sti.cdl")) == sorted(studied)


def device_lines_of(text):
    return [" ".join(line.split()) for line in text.splitlines() if line and not line.startswith(("*", "."))]
