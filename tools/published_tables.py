#!/usr/bin/env python3
import argparse
import csv
import io
import itertools
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import ternary  # noqa: E402

GENERATOR = "tools/published_tables.py"
DEFAULT_OUT = ROOT / "tests" / "fixtures" / "published"
PENDING_PREFIX = "published:"


class TableError(Exception):
    pass


# DOCUMENTS

@dataclass(frozen=True)
class Document:
    file: str
    title: str
    levels: dict
    volts: dict
    levels_note: str = ""


DIGITS = {"0": 0, "1": 1, "2": 2}

DOCUMENTS = {
    "ternary-tlg": Document(
        "ternary-threshold-logic-gate.txt", "the ternary TLG paper", DIGITS, {}),
    "xor-applications": Document(
        "ternary-xor-applications.txt", "Applications of XOR Gate Using Ternary Logic", DIGITS, {}),
    # Table 1 of this paper puts the levels at 0, 0.45 and 0.9 V
    "finfet-gates": Document(
        "finfet-ternary-gates.txt", "A Novel FinFET Based Approach for the Realization of Ternary Gates",
        DIGITS, {"0V": 0, "0.45V": 1, "0.9V": 2}, "with 0, 0.45 and 0.9 V written as 0, 1 and 2"),
    # Section IV of this paper writes the levels as 0, 1/2 and 1, at 0, 0.5 and 1 V
    "multiplexer": Document(
        "ternary-multiplexer.txt", "Design of a 3-valued multiplexer based on simple ternary gates",
        {"0": 0, "½": 1, "1": 2}, {"0V": 0, "0.5V": 1, "1V": 2},
        "with the levels 0, ½ and 1 (0, 0.5 and 1 V) written as 0, 1 and 2"),
}


# TABLES

@dataclass(frozen=True)
class Column:
    heading: str
    key: str
    kind: str = "trit"
    symbols: tuple = ()


@dataclass(frozen=True)
class Table:
    document: str
    number: str
    caption: str
    header: str
    inputs: tuple
    outputs: tuple
    rows: int
    complete: bool = True
    short_rows: tuple = ()

    @property
    def name(self):
        return f"{self.document}:table{self.number}"

    @property
    def columns(self):
        return self.inputs + self.outputs


def trit(heading, key=None):
    return Column(heading, key or heading)


def symbol(heading, key, *symbols):
    return Column(heading, key, "symbol", symbols)


A, B = trit("A"), trit("B")
FINFET_A, FINFET_B, FINFET_Y = trit("Input (A)", "A"), trit("Input (B)", "B"), trit("Output (Y)", "Y")

TABLE_LIST = (
    Table("ternary-tlg", "1", "Table 1 Truth table of the ternary XOR gate.", "x y s",
          (trit("x"), trit("y")), (trit("s", "S"),), 9),
    Table("ternary-tlg", "A1", "Table A1 Truth table of ternary inverters, NTI, STI, and PTI.",
          "x x− x∼ x+ (x−)∼ (x+)∼ x+ ∧ (x−)∼",
          (trit("x"),),
          (trit("x−", "x-"), trit("x∼", "x~"), trit("x+"), trit("(x−)∼", "(x-)~"), trit("(x+)∼", "(x+)~"),
           trit("x+ ∧ (x−)∼", "x+&(x-)~")), 3),
    Table("ternary-tlg", "A2", "Table A2 Truth table of the THA.",
          "x y c s x− y− (x+)∼ (y+)∼ x+ ∧ (x−)∼ y+ ∧ (y−)∼",
          (trit("x"), trit("y")),
          (trit("c", "C"), trit("s", "S"), trit("x−", "x-"), trit("y−", "y-"), trit("(x+)∼", "(x+)~"),
           trit("(y+)∼", "(y+)~"), trit("x+ ∧ (x−)∼", "x+&(x-)~"), trit("y+ ∧ (y−)∼", "y+&(y-)~")), 9),
    Table("xor-applications", "1", "Table 1 Truth table for ternary inverter", "in out STI PTI NTI",
          (trit("in"),), (trit("STI"), trit("PTI"), trit("NTI")), 3),
    Table("xor-applications", "2", "Table 2 Truth table for ternary NAND, NOR and EX-OR gates",
          "A B NAND NOR EX-OR", (A, B), (trit("NAND"), trit("NOR"), trit("EX-OR")), 9),
    Table("xor-applications", "3", "Table 3 Truth table for ternary Controlled Buffer/Inverter",
          "Control input X Y Z", (trit("Control input", "CONTROL"),),
          (symbol("X", "X", "A", r"$\bar{A}$"), symbol("Y", "Y", "B", r"$\bar{B}$"),
           symbol("Z", "Z", "C", r"$\bar{C}$")), 2, complete=False),
    Table("xor-applications", "4", "Table 4 Truth table for ternary 1-bit Comparator",
          "A B A eq B A gt B A lt B", (A, B), (trit("A eq B", "EQ"), trit("A gt B", "GT"), trit("A lt B", "LT")), 9),
    Table("xor-applications", "5", "Table 5 Truth table for ternary Half Adder", "A B CARRY SUM",
          (A, B), (trit("CARRY", "C"), trit("SUM", "S")), 9),
    # The copy's row for input 2 is one cell short. Input and voltage are anchored at the ends as in
    # the other rows, so one of STI, NTI and PTI is missing and the copy cannot say which. We leave
    # PTI blank so that the row is kept and reported rather than repaired.
    Table("finfet-gates", "3", "Table.3. Truth table of Ternary Inverter",
          "Input (A) STI Logic Level (Y) NTI Logic Level (Y) PTI Logic Level (Y) STI O/P (Y)",
          (FINFET_A,),
          (trit("STI Logic Level (Y)", "STI"), trit("NTI Logic Level (Y)", "NTI"), trit("PTI Logic Level (Y)", "PTI"),
           Column("STI O/P (Y)", "STI-OUT", "volts")), 3, short_rows=(("2 0 0 0 V", "PTI"),)),
    Table("finfet-gates", "4", "Table.4. Truth table of ST-NAND Gate", "Input (A) Input (B) Output (Y)",
          (FINFET_A, FINFET_B), (FINFET_Y,), 9),
    Table("finfet-gates", "5", "Table.5. Truth table of ST-NOR Gate", "Input (A) Input (B) Output (Y)",
          (FINFET_A, FINFET_B), (FINFET_Y,), 9),
    Table("finfet-gates", "6", "Table.6. Truth table of ST-AND Gate", "Input (A) Input (B) Output (Y)",
          (FINFET_A, FINFET_B), (FINFET_Y,), 9),
    Table("finfet-gates", "7", "Table.7. Truth table of ST-OR Gate", "Input (A) Input (B) Output (Y)",
          (FINFET_A, FINFET_B), (FINFET_Y,), 9),
    Table("multiplexer", "1", "TABLE 1", "V1 V2 V1 TAND V2",
          (trit("V1"), trit("V2")), (trit("V1 TAND V2", "TAND"),), 9),
    Table("multiplexer", "2", "TABLE 2", "Select line (C) Output(Y)",
          (Column("Select line (C)", "C", "volts"),), (symbol("Output(Y)", "Y", "A", "Z", "B"),), 3),
)

TABLES = {table.name: table for table in TABLE_LIST}


# DERIVATIONS

def nand(a, b):
    return ternary.sti(ternary.tmin(a, b))


def nor(a, b):
    return ternary.sti(ternary.tmax(a, b))


def middle(x):
    return ternary.tmin(ternary.pti(x), ternary.sti(ternary.nti(x)))


def selection(select):
    """A or B where the multiplexer passes that input for every pair of input levels, Z where it passes neither."""
    pairs = list(itertools.product(ternary.TRITS, repeat=2))
    for name, pick in (("A", lambda a, b: a), ("B", lambda a, b: b), ("Z", lambda a, b: None)):
        if all(ternary.mux(select, a, b) == pick(a, b) for a, b in pairs):
            return name
    return "none of A, B, Z"


DERIVED = {
    # the ternary TLG paper, Section 4.4: s is the modulo-3 sum of x and y, the carry ignored
    "ternary-tlg:table1": {"S": ternary.half_sum},
    # the ternary TLG paper: x− and x+ from Section 3.2 (Eqns 5 and 6), x∼ = 2 − x from Section 4.1,
    # and ∧ as min, which Section 4.2 picks for the ternary AND
    "ternary-tlg:tableA1": {
        "x-": ternary.nti, "x~": ternary.sti, "x+": ternary.pti,
        "(x-)~": lambda x: ternary.sti(ternary.nti(x)), "(x+)~": lambda x: ternary.sti(ternary.pti(x)),
        "x+&(x-)~": middle,
    },
    # the ternary TLG paper, Section 6.1 and Appendix A.2: the half adder's sum trit is the XOR of
    # Section 4.4 and c is its carry trit; the decoded signals as in Table A1
    "ternary-tlg:tableA2": {
        "C": ternary.half_carry, "S": ternary.half_sum,
        "x-": lambda x, y: ternary.nti(x), "y-": lambda x, y: ternary.nti(y),
        "(x+)~": lambda x, y: ternary.sti(ternary.pti(x)), "(y+)~": lambda x, y: ternary.sti(ternary.pti(y)),
        "x+&(x-)~": lambda x, y: middle(x), "y+&(y-)~": lambda x, y: middle(y),
    },
    # Applications of XOR Gate Using Ternary Logic, Sections 2.1 to 2.3: STI gives 2, 1, 0, PTI gives 0
    # for 2 and 2 otherwise, NTI gives 2 for 0 and 0 otherwise
    "xor-applications:table1": {"STI": ternary.sti, "PTI": ternary.pti, "NTI": ternary.nti},
    # Applications of XOR Gate Using Ternary Logic: Section III names the simple ternary NAND and NOR
    # (ST-NAND, ST-NOR), that is STI of min and of max; Section 4.3 calls EX-OR the modulo sum
    "xor-applications:table2": {"NAND": nand, "NOR": nor, "EX-OR": ternary.half_sum},
    # Applications of XOR Gate Using Ternary Logic, Section 4.3: the half adder's sum is the EX-OR
    # modulo sum and its carry the carry of A + B
    "xor-applications:table5": {"C": ternary.half_carry, "S": ternary.half_sum},
    # A Novel FinFET Based Approach for the Realization of Ternary Gates: STI = 2 − In (Section 2.1,
    # Eqn 1), PTI gives 2 for 0 and 1 (Section 2.2), NTI gives 0 for 1 and 2 (Section 2.3); STI O/P is
    # the STI output as a voltage
    "finfet-gates:table3": {"STI": ternary.sti, "NTI": ternary.nti, "PTI": ternary.pti, "STI-OUT": ternary.sti},
    # A Novel FinFET Based Approach for the Realization of Ternary Gates, Eqns 2 to 5 in Sections 3 to 6,
    # with INV the STI of Eqn 1
    "finfet-gates:table4": {"Y": nand},
    "finfet-gates:table5": {"Y": nor},
    "finfet-gates:table6": {"Y": ternary.tmin},
    "finfet-gates:table7": {"Y": ternary.tmax},
    # Design of a 3-valued multiplexer based on simple ternary gates, Section IV: TAND gives 0 if an
    # input is 0, ½ for ½ and 1, and the input itself when both agree, which is min
    "multiplexer:table1": {"TAND": ternary.tmin},
    # Design of a 3-valued multiplexer based on simple ternary gates, Section IV: C at 0 V selects A,
    # at 0.5 V the output goes to high impedance, at 1 V B is selected
    "multiplexer:table2": {"Y": selection},
}

UNDEFINED = {
    "xor-applications:table3": (
        "it prints symbols, A, B, C and their inversions, for control inputs 0 and 1 only, and the paper "
        "names neither the inversion nor the control level that enables it"),
    "xor-applications:table4": (
        "the paper does not say which levels its comparator outputs give for true and false"),
}


# READING A DOCUMENT

def normal(line):
    return " ".join(line.split())


def cells_of(text):
    cells = []
    for word in text.split():
        # A unit printed apart from its number belongs to it: '0.9 V' is one cell
        if word == "V" and cells and re.fullmatch(r"\d+(\.\d+)?", cells[-1]):
            cells[-1] += "V"
        else:
            cells.append(word)
    return cells


def accepts(column, document, cell):
    if column.kind == "trit":
        return cell in document.levels
    if column.kind == "volts":
        return cell in document.volts
    return cell in column.symbols


def value_of(column, document, cell, where):
    if cell == "":
        return None
    if not accepts(column, document, cell):
        if column.kind == "symbol":
            allowed = ", ".join(column.symbols)
        else:
            allowed = ", ".join(document.levels if column.kind == "trit" else document.volts)
        raise TableError(f"{where}: '{cell}' is no value of column '{column.heading}' (one of {allowed})")
    if column.kind == "trit":
        return document.levels[cell]
    if column.kind == "volts":
        return document.volts[cell]
    return cell


def find_caption(lines, table, where):
    hits = [index for index, line in enumerate(lines) if normal(line) == table.caption]
    if not hits:
        raise TableError(f"{where} is missing: no line reads '{table.caption}'")
    if len(hits) > 1:
        raise TableError(f"{where}: the caption '{table.caption}' is printed {len(hits)} times")
    return hits[0] + 1


def read_header(lines, index, table, where):
    found = []
    while index < len(lines):
        text = normal(lines[index])
        index += 1
        if not text:
            continue
        found.append(text)
        joined = " ".join(found)
        if joined == table.header:
            return index
        if not table.header.startswith(joined + " "):
            raise TableError(f"{where}: the header reads '{joined}', where '{table.header}' was expected")
    raise TableError(f"{where}: the document ends inside the header")


def fill_short_row(table, text, cells):
    for line, key in table.short_rows:
        if normal(line) == text and len(cells) == len(table.columns) - 1:
            position = [column.key for column in table.columns].index(key)
            return cells[:position] + [""] + cells[position:]
    return cells


def check_inputs(table, rows, where):
    width = len(table.inputs)
    seen = set()
    for row in rows:
        inputs = row[:width]
        if None in inputs:
            raise TableError(f"{where}: a row has a blank input")
        if inputs in seen:
            raise TableError(f"{where}: inputs {inputs} are printed twice")
        seen.add(inputs)
    if table.complete:
        missing = sorted(set(itertools.product(ternary.TRITS, repeat=width)) - seen)
        if missing:
            raise TableError(f"{where}: no row for inputs {', '.join(map(str, missing))}")


def parse_table(table, text, source):
    document = DOCUMENTS[table.document]
    where = f"{source}, Table {table.number}"
    lines = text.splitlines()
    index = read_header(lines, find_caption(lines, table, where), table, where)
    columns = table.columns
    rows = []

    while len(rows) < table.rows:
        if index >= len(lines):
            raise TableError(f"{where}: the document ends after {len(rows)} of {table.rows} rows")
        number = index + 1
        text_line = normal(lines[index])
        index += 1
        if not text_line:
            continue
        cells = cells_of(text_line)
        if not accepts(columns[0], document, cells[0]):
            raise TableError(
                f"{where}: {len(rows)} rows where {table.rows} are expected, then line {number} '{text_line}'")
        cells = fill_short_row(table, text_line, cells)
        if len(cells) != len(columns):
            raise TableError(
                f"{where}, line {number}: '{text_line}' has {len(cells)} cells for {len(columns)} columns")
        place = f"{where}, line {number}"
        rows.append(tuple(value_of(column, document, cell, place) for column, cell in zip(columns, cells)))

    # One more row would have been dropped, so a longer table fails too
    for line in lines[index:]:
        text_line = normal(line)
        if text_line:
            cells = cells_of(text_line)
            if accepts(columns[0], document, cells[0]) and len(cells) == len(columns):
                raise TableError(f"{where}: more than {table.rows} rows, the next being '{text_line}'")
            break

    check_inputs(table, rows, where)
    return rows


def parse_references(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"{folder}: no such folder of reference documents")
    texts = {}
    for key, document in DOCUMENTS.items():
        path = folder / document.file
        try:
            texts[key] = path.read_text(encoding="utf-8")
        except OSError as error:
            raise TableError(f"{document.title} is missing: {path}: {error.strerror}")
        except UnicodeDecodeError:
            raise TableError(f"{path}: not UTF-8 text")
    return {table.name: parse_table(table, texts[table.document], DOCUMENTS[table.document].title)
            for table in TABLE_LIST}


# FIXTURES

def fixture_name(table):
    return f"{table.document}-table{table.number}.csv"


def first_line(table):
    document = DOCUMENTS[table.document]
    kinds = {column.kind for column in table.columns}
    rewritten = "volts" in kinds or ("trit" in kinds and document.levels != DIGITS)
    notes = [document.levels_note] if rewritten else []
    for line, key in table.short_rows:
        notes.append(f"leaving {key} blank in the row that the copy prints one cell short as '{line}'")
    text = f"# Generated by {GENERATOR} from {document.title}, Table {table.number}"
    return ", ".join([text] + notes)


def fixture_text(table, rows):
    out = io.StringIO()
    out.write(first_line(table) + "\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow([column.heading for column in table.columns])
    for row in rows:
        writer.writerow(["" if value is None else str(value) for value in row])
    return out.getvalue()


def read_fixture(path):
    path = Path(path)
    tables = {fixture_name(table): table for table in TABLE_LIST}
    if path.name not in tables:
        raise TableError(f"{path}: names no printed table")
    table = tables[path.name]
    lines = path.read_text(encoding="utf-8").splitlines()
    if not lines or lines[0] != first_line(table):
        raise TableError(f"{path}: the first line is not '{first_line(table)}'")
    records = list(csv.reader(lines[1:]))
    if not records or records[0] != [column.heading for column in table.columns]:
        raise TableError(f"{path}: the header is not {[column.heading for column in table.columns]}")

    blanks = {key for _, key in table.short_rows}
    rows = []
    for number, record in enumerate(records[1:], 3):
        if len(record) != len(table.columns):
            raise TableError(f"{path}:{number}: {len(record)} cells for {len(table.columns)} columns")
        row = []
        for column, cell in zip(table.columns, record):
            if column.kind == "symbol":
                if cell not in column.symbols:
                    raise TableError(f"{path}:{number}: '{cell}' is no value of column '{column.heading}'")
                row.append(cell)
            elif cell == "" and column.key in blanks:
                row.append(None)
            elif cell in DIGITS:
                row.append(DIGITS[cell])
            else:
                raise TableError(f"{path}:{number}: '{cell}' in column '{column.heading}' is not 0, 1 or 2")
        rows.append(tuple(row))
    if len(rows) != table.rows:
        raise TableError(f"{path}: {len(rows)} rows where the table prints {table.rows}")
    check_inputs(table, rows, str(path))
    return table, rows


def read_fixtures(folder):
    folder = Path(folder)
    paths = sorted(folder.glob("*.csv"))
    if not paths:
        raise TableError(f"{folder}: no fixtures")
    fixtures = {}
    for path in paths:
        table, rows = read_fixture(path)
        fixtures[table.name] = rows
    missing = sorted(set(TABLES) - set(fixtures))
    if missing:
        raise TableError(f"{folder}: no fixture for {', '.join(missing)}")
    return fixtures


# COMPARISON

@dataclass(frozen=True, order=True)
class Disagreement:
    table: str
    inputs: tuple
    column: str
    printed: object
    derived: object

    @property
    def key(self):
        inputs = "+".join(str(value) for value in self.inputs)
        return f"{PENDING_PREFIX}{self.table}:{inputs}:{self.column}"

    def describe(self):
        table = TABLES[self.table]
        heading = next(column.heading for column in table.outputs if column.key == self.column)
        inputs = ", ".join(f"{column.heading} = {value}" for column, value in zip(table.inputs, self.inputs))
        printed = "nothing" if self.printed is None else self.printed
        return (f"{DOCUMENTS[table.document].title}, Table {table.number}, {inputs}, "
                f"column {heading}: printed {printed}, derived {self.derived}")


def undefined_key(name):
    return f"{PENDING_PREFIX}{name}:undefined"


def compare(fixtures):
    found = []
    for name, rows in fixtures.items():
        if name in UNDEFINED:
            continue
        if name not in DERIVED:
            raise TableError(f"{name}: neither derived nor listed as undefined")
        table = TABLES[name]
        width = len(table.inputs)
        for row in rows:
            inputs = row[:width]
            for column, printed in zip(table.outputs, row[width:]):
                derived = DERIVED[name][column.key](*inputs)
                if printed != derived:
                    found.append(Disagreement(name, inputs, column.key, printed, derived))
    return sorted(found)


def expected_keys(fixtures):
    keys = {finding.key for finding in compare(fixtures)}
    keys |= {undefined_key(name) for name in UNDEFINED if name in fixtures}
    return keys


def read_pending(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}")
    rows = {}
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if not parts[0].startswith(PENDING_PREFIX):
            continue
        if len(parts) < 2:
            raise TableError(f"{path}:{number}: {parts[0]} has no reason")
        if parts[0] in rows:
            raise TableError(f"{path}:{number}: {parts[0]} is listed twice")
        rows[parts[0]] = parts[1].strip()
    return rows


def audit(expected, pending):
    """Keys found with no pending row, and pending rows with nothing found."""
    return sorted(set(expected) - set(pending)), sorted(set(pending) - set(expected))


# WRITING

def write_fixtures(parsed, out):
    out = Path(out)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise TableError(f"{out}: {error.strerror}")
    for table in TABLE_LIST:
        final = out / fixture_name(table)
        temporary = out / f".{final.name}.tmp"
        try:
            temporary.write_text(fixture_text(table, parsed[table.name]), encoding="utf-8")
            os.replace(temporary, final)
        except OSError as error:
            raise TableError(f"{final}: {error.strerror}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the truth tables printed in the reference documents as CSV.")
    parser.add_argument("--references", required=True, help="folder of the plain-text reference documents")
    parser.add_argument("--out", default=str(DEFAULT_OUT), help="folder for the CSV fixtures")
    arguments = parser.parse_args(argv)
    try:
        parsed = parse_references(arguments.references)
        write_fixtures(parsed, arguments.out)
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(parsed)} tables to {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
