import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "tools" / "published_tables.py"
FIXTURES = REPO / "tests" / "fixtures" / "published"
CASES = REPO / "tests" / "cases" / "published"
PENDING = REPO / "signoff" / "pending"

spec = importlib.util.spec_from_file_location("published_tables", SCRIPT)
published = importlib.util.module_from_spec(spec)
spec.loader.exec_module(published)

ternary = published.ternary
TableError = published.TableError


def parse_case(name, table):
    return published.parse_table(published.TABLES[table], (CASES / name).read_text(encoding="utf-8"), name)


# PRINTED AGAINST DERIVED

def test_one_fixture_for_each_printed_table():
    names = sorted(path.name for path in FIXTURES.glob("*.csv"))
    assert names == sorted(published.fixture_name(table) for table in published.TABLE_LIST)


def test_each_table_is_derived_or_undefined():
    for name, table in published.TABLES.items():
        assert (name in published.DERIVED) != (name in published.UNDEFINED), name
        if name in published.DERIVED:
            assert set(published.DERIVED[name]) == {column.key for column in table.outputs}, name


def test_printed_tables_against_pending():
    fixtures = published.read_fixtures(FIXTURES)
    findings = published.compare(fixtures)
    for finding in findings:
        print(f"{finding.key}  {finding.describe()}")
    for name in published.UNDEFINED:
        print(f"{published.undefined_key(name)}  undefined: {published.UNDEFINED[name]}")

    unlisted, stale = published.audit(published.expected_keys(fixtures), published.read_pending(PENDING))
    assert not unlisted and not stale, (
        f"disagreements with no row in signoff/pending: {unlisted}; "
        f"rows in signoff/pending with no disagreement: {stale}")


def test_xor_applications_half_adder_is_wrong_at_one_plus_one():
    findings = published.compare(published.read_fixtures(FIXTURES))
    at = {(finding.column, finding.printed, finding.derived) for finding in findings
          if finding.table == "xor-applications:table5" and finding.inputs == (1, 1)}
    assert at == {("S", 1, 2), ("C", 1, 0)}


def test_pending_reasons_cite_title_and_table():
    for key, reason in published.read_pending(PENDING).items():
        name = ":".join(key.split(":")[1:3])
        assert name in published.TABLES, f"{key} names no printed table"
        table = published.TABLES[name]
        assert published.DOCUMENTS[table.document].title in reason, key
        assert f"Table {table.number}" in reason, key


# DERIVED TABLES BY HAND

@pytest.mark.parametrize("a, b, low, high, total, carry", [
    (0, 0, 0, 0, 0, 0),
    (0, 2, 0, 2, 2, 0),
    (1, 0, 0, 1, 1, 0),
    (1, 1, 1, 1, 2, 0),
    (1, 2, 1, 2, 0, 1),
    (2, 1, 1, 2, 0, 1),
    (2, 2, 2, 2, 1, 1),
])
def test_min_max_sum_carry(a, b, low, high, total, carry):
    assert ternary.tmin(a, b) == low
    assert ternary.tmax(a, b) == high
    assert ternary.half_sum(a, b) == total
    assert ternary.half_carry(a, b) == carry


def test_inverters_by_hand():
    assert [ternary.sti(x) for x in (0, 1, 2)] == [2, 1, 0]
    assert [ternary.nti(x) for x in (0, 1, 2)] == [2, 0, 0]
    assert [ternary.pti(x) for x in (0, 1, 2)] == [2, 2, 0]
    assert [published.middle(x) for x in (0, 1, 2)] == [0, 2, 0]


def test_nand_nor_by_hand():
    assert published.nand(1, 1) == 1 and published.nand(2, 2) == 0 and published.nand(0, 2) == 2
    assert published.nor(1, 1) == 1 and published.nor(2, 2) == 0 and published.nor(0, 0) == 2


def test_multiplexer_by_hand():
    assert ternary.mux(0, 1, 2) == 1
    assert ternary.mux(2, 1, 2) == 2
    assert ternary.mux(1, 1, 2) is None
    assert [published.selection(c) for c in (0, 1, 2)] == ["A", "Z", "B"]


# PARSER CASES

def test_one_cell_changed_gives_exactly_that_row():
    rows = parse_case("one_cell_changed.txt", "finfet-gates:table6")
    findings = published.compare({"finfet-gates:table6": rows})
    assert findings == [published.Disagreement("finfet-gates:table6", (2, 1), "Y", 2, 1)]
    assert findings[0].key == "published:finfet-gates:table6:2+1:Y"


def test_garbled_row_fails():
    with pytest.raises(TableError, match=r"'1 0 0' has 3 cells for 4 columns"):
        parse_case("garbled_row.txt", "xor-applications:table5")


def test_value_other_than_a_level_fails():
    with pytest.raises(TableError, match=r"'3' is no value of column 'SUM'"):
        parse_case("bad_value.txt", "xor-applications:table5")


def test_missing_table_fails():
    with pytest.raises(TableError, match=r"Table 6 is missing"):
        parse_case("missing_table.txt", "finfet-gates:table6")


def test_missing_row_fails():
    with pytest.raises(TableError, match=r"8 rows where 9 are expected"):
        parse_case("missing_row.txt", "xor-applications:table5")


def test_extra_row_fails():
    with pytest.raises(TableError, match=r"more than 9 rows"):
        parse_case("extra_row.txt", "xor-applications:table5")


def test_garbled_header_fails():
    with pytest.raises(TableError, match=r"the header reads"):
        parse_case("garbled_header.txt", "xor-applications:table5")


def test_declared_short_row_keeps_a_blank():
    rows = parse_case("finfet_inverters.txt", "finfet-gates:table3")
    assert rows == [(0, 2, 2, 2, 2), (1, 1, 0, 2, 1), (2, 0, 0, None, 0)]
    findings = published.compare({"finfet-gates:table3": rows})
    assert [finding.key for finding in findings] == ["published:finfet-gates:table3:2:PTI"]


def test_other_short_row_fails():
    with pytest.raises(TableError, match=r"'1 1 0 0.45 V' has 4 cells for 5 columns"):
        parse_case("finfet_inverters_short.txt", "finfet-gates:table3")


def test_multiplexer_levels():
    rows = parse_case("multiplexer_tand.txt", "multiplexer:table1")
    assert rows[1] == (1, 0, 0) and rows[4] == (1, 1, 1) and rows[8] == (2, 2, 2)
    assert published.compare({"multiplexer:table1": rows}) == []


def test_unknown_symbol_fails():
    with pytest.raises(TableError, match=r"'C' is no value of column 'Output\(Y\)'"):
        parse_case("multiplexer_bad_symbol.txt", "multiplexer:table2")


# FIXTURES

def test_fixture_round_trip(tmp_path):
    table = published.TABLES["finfet-gates:table3"]
    rows = parse_case("finfet_inverters.txt", table.name)
    path = tmp_path / published.fixture_name(table)
    path.write_text(published.fixture_text(table, rows), encoding="utf-8")
    assert published.read_fixture(path) == (table, rows)
    assert path.read_text(encoding="utf-8").startswith("# Generated by tools/published_tables.py from ")


@pytest.mark.parametrize("old, new, message", [
    ("2,2,0\n", "2,2,3\n", "not 0, 1 or 2"),
    ("2,2,0\n", "2,2\n", "2 cells for 3 columns"),
    ("2,2,0\n", "", "8 rows where the table prints 9"),
    ("2,2,0\n", "2,,0\n", "not 0, 1 or 2"),
    ("Table 4", "Table 5", "the first line is not"),
])
def test_garbled_fixture_fails(tmp_path, old, new, message):
    text = (FIXTURES / "finfet-gates-table4.csv").read_text(encoding="utf-8")
    assert old in text
    path = tmp_path / "finfet-gates-table4.csv"
    path.write_text(text.replace(old, new), encoding="utf-8")
    with pytest.raises(TableError, match=message):
        published.read_fixture(path)


def test_missing_fixture_fails(tmp_path):
    (tmp_path / "finfet-gates-table4.csv").write_text(
        (FIXTURES / "finfet-gates-table4.csv").read_text(encoding="utf-8"), encoding="utf-8")
    with pytest.raises(TableError, match="no fixture for"):
        published.read_fixtures(tmp_path)


# PENDING ROWS

def test_audit_both_ways():
    found = {"published:a:table1:1+1:S"}
    assert published.audit(found, {}) == (["published:a:table1:1+1:S"], [])
    assert published.audit(set(), {"published:a:table1:1+1:S": "why"}) == ([], ["published:a:table1:1+1:S"])
    assert published.audit(found, {"published:a:table1:1+1:S": "why"}) == ([], [])


def test_pending_rows(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\noptern:routed  other rows\n\npublished:a:table1:1+1:S    printed 1, derived 2\n")
    assert published.read_pending(path) == {"published:a:table1:1+1:S": "printed 1, derived 2"}


@pytest.mark.parametrize("text, message", [
    ("published:a:table1:1+1:S\n", "has no reason"),
    ("published:a:table1:1+1:S  one\npublished:a:table1:1+1:S  two\n", "listed twice"),
])
def test_garbled_pending_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(TableError, match=message):
        published.read_pending(path)


def test_missing_pending_fails(tmp_path):
    with pytest.raises(TableError):
        published.read_pending(tmp_path / "pending")


# COMMAND LINE

def test_missing_document_fails(tmp_path):
    references = tmp_path / "references"
    references.mkdir()
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, str(SCRIPT), "--references", str(references), "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "error: the ternary TLG paper is missing" in done.stderr
    assert not out.exists()


def test_table_missing_from_a_document_fails(tmp_path):
    references = tmp_path / "references"
    references.mkdir()
    for document in published.DOCUMENTS.values():
        (references / document.file).write_text((CASES / "missing_table.txt").read_text(encoding="utf-8"))
    out = tmp_path / "out"
    done = subprocess.run([sys.executable, str(SCRIPT), "--references", str(references), "--out", str(out)],
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "is missing: no line reads" in done.stderr
    assert not out.exists()
