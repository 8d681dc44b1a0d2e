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


def output_levels(name):
    """{output pin: the trits it takes over the table}. A pin that lacks one level, as THA's carry lacks 2, is a
    reduced-swing output."""
    table = truth_table(name)
    return {pin: tuple(sorted({outputs[pin] for outputs in table.values()})) for pin in cell(name).outputs}


def inputs_of(name):
    """{output pin: the inputs whose change alone changes it somewhere in the table}."""
    definition = cell(name)
    table = truth_table(name)

    def matters(position, pin):
        return any(table[inputs][pin] != table[inputs[:position] + (other,) + inputs[position + 1:]][pin]
                   for inputs in table for other in TRITS)

    return {pin: tuple(input_pin for position, input_pin in enumerate(definition.inputs) if matters(position, pin))
            for pin in definition.outputs}


def model_codes(name, codes):
    """{output pin: code} that the Verilog model must give for {input pin: code}, with 'xx' on every output that an
    input holding 11, x or z can change."""
    definition = cell(name)
    trits = [from_code(codes[pin]) for pin in definition.inputs]
    unknown = {pin for pin, trit in zip(definition.inputs, trits) if trit is None}

    # An output that no unknown input can change is the same for any trit there, so 0 stands in for them.
    outputs = truth_table(name)[tuple(0 if trit is None else trit for trit in trits)]
    depends = inputs_of(name)
    return {pin: "xx" if unknown & set(depends[pin]) else to_code(trit) for pin, trit in outputs.items()}


# FLIP-FLOP

def read_binary(percent):
    """0 or 1 for a control pin driven to VSS or VDD, read with the input bands of levels 0 and 2."""
    trit = read_input(percent)
    if trit not in (0, 2):
        raise ValueError(f"{percent:g}% of VDD is no binary level")
    return trit // 2


def tdffrs(stored, d, rising, set_b, reset_b):
    """Q of TDFFRS once a step has settled, from the level it stored before the step.

    RESET_B low gives 0 and SET_B low gives 2, both at once and whatever CLK does, and reset wins. Otherwise a
    rising CLK takes D, and Q keeps its level at any other step.
    """
    if reset_b == 0:
        return 0
    if set_b == 0:
        return 2
    return d if rising else stored


def tdffrs_table():
    """{(stored level, D, CLK rose, SET_B, RESET_B): Q} over every trit and binary level."""
    table = {}
    for stored, d in itertools.product(TRITS, repeat=2):
        for rising, set_b, reset_b in itertools.product((False, True), (0, 1), (0, 1)):
            table[(stored, d, rising, set_b, reset_b)] = tdffrs(stored, d, rising, set_b, reset_b)
    return table


# FUNCTIONS OF THE PUBLISHED TABLES

# the ternary TLG paper, Section 3.2, Eqn 5
def nti(a):
    return 2 if a == 0 else 0


# the ternary TLG paper, Section 3.2, Eqn 6
def pti(a):
    return 0 if a == 2 else 2


# Design of a 3-valued multiplexer based on simple ternary gates, Section IV
def mux(select, a, b):
    """A at select 0, B at select 2, and None at select 1, where the output goes to high impedance."""
    return {0: a, 2: b}.get(select)
