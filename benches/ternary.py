import itertools
from dataclasses import dataclass

# LEVELS

TRITS = (0, 1, 2)
NOMINAL_PCT = {0: 0.0, 1: 50.0, 2: 100.0}
OUTPUT_BAND_PCT = 5.0
INPUT_BAND_PCT = 15.0
INPUT_EDGES_PCT = (15.0, 35.0, 65.0, 85.0)


def band_level(percent, half_width):
    """The trit whose band, half_width % of VDD either side of its nominal level, holds percent; None between bands.

    Level 0 has no lower edge and level 2 no upper one, so undershoot and overshoot still read as those levels.
    """
    if percent <= NOMINAL_PCT[0] + half_width:
        return 0
    if abs(percent - NOMINAL_PCT[1]) <= half_width:
        return 1
    if percent >= NOMINAL_PCT[2] - half_width:
        return 2
    return None


def read_input(percent):
    return band_level(percent, INPUT_BAND_PCT)


def read_output(percent):
    return band_level(percent, OUTPUT_BAND_PCT)


def percent_of(volts, vdd):
    return 100.0 * volts / vdd


def volts_of(percent, vdd):
    return vdd * percent / 100.0


# VERILOG CODES

CODES = {0: "00", 1: "01", 2: "10"}


def to_code(trit):
    return CODES[trit]


def from_code(bits):
    """The trit of a two-bit code as Verilog prints it; None for 11 and anything holding x or z."""
    for trit, code in CODES.items():
        if bits == code:
            return trit
    return None


# FUNCTIONS

def sti(a):
    return 2 - a


def tmin(a, b):
    return min(a, b)


def tmax(a, b):
    return max(a, b)


def half_sum(a, b):
    return (a + b) % 3


def half_carry(a, b):
    return (a + b) // 3


@dataclass
class Cell:
    inputs: tuple
    outputs: dict


CELLS = {
    "sti": Cell(("A",), {"Y": sti}),
    "tmin": Cell(("A", "B"), {"Y": tmin}),
    "tmax": Cell(("A", "B"), {"Y": tmax}),
    "tha": Cell(("A", "B"), {"S": half_sum, "C": half_carry}),
}


# TRUTH TABLES

def cell(name):
    if name not in CELLS:
        raise ValueError(f"no ternary function is defined for cell {name!r}")
    return CELLS[name]


def truth_table(name):
    """{input trits: {output pin: trit}} over every input combination, from the cell's function."""
    definition = cell(name)
    table = {}
    for inputs in itertools.product(TRITS, repeat=len(definition.inputs)):
        outputs = {pin: function(*inputs) for pin, function in definition.outputs.items()}
        for pin, value in outputs.items():
            if value not in TRITS:
                raise ValueError(f"{name} gives {pin} = {value} for inputs {inputs}, which is no trit")
        table[inputs] = outputs
    return table
