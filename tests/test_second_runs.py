import os
import re
import subprocess

import pytest

from conftest import ROOT

MODELS = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/combined/sky130.lib.spice")
CORNER = ("tt", 1.8, 25)


def ngspice(folder, name, body):
    corner, vdd, temp = CORNER
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([
        name,
        f".lib {MODELS} {corner}",
        f".temp {temp}",
        f".param vdd={vdd}",
        f".include {ROOT / 'cells' / 'sti.cdl'}",
        body,
        ".end",
        "",
    ]))
    # ngspice takes its thread count from .spiceinit, not from OMP_NUM_THREADS
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return result.stdout


def measured(output, name):
    found = re.search(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert found, f"{name} missing from the run"
    return float(found.group(1))


def measured_each(output, name):
    found = re.findall(rf"^{name}\s*=\s*(\S+)", output, re.M)
    assert found, f"{name} missing from the run"
    return [float(value) for value in found]


def bench_body(path):
    # The bench without its title line and final .end, as signoff would run it
    lines = (ROOT / path).read_text().splitlines()
    return "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")


@pytest.fixture(scope="module")
def sti_dc(tmp_path_factory):
    return ngspice(tmp_path_factory.mktemp("sti_dc"), "sti_dc", bench_body("benches/sti_dc.sp"))


def test_switching_points_against_a_slow_ramp(sti_dc, tmp_path):
    vdd = CORNER[1]
    # A second run finds the switching points on a transient ramp of A up and back down, slow enough to be
    # quasi-static, so it follows the branch that each direction of the DC sweep takes
    lines = ["vvdd vdd 0 {vdd}", "vvmid vmid 0 {vdd/2}", "va a 0 pwl(0 0 20u {vdd} 40u 0)",
             "xdut a y vdd 0 vmid vdd 0 sti", ".control", "set wr_singlescale", "tran 10n 40u 0 10n",
             "wrdata ramp.txt v(a) v(xdut.nti) v(xdut.pti)", "quit", ".endc"]
    ngspice(tmp_path, "ramp", "\n".join(lines))
    table = [tuple(float(v) for v in line.split()) for line in (tmp_path / "ramp.txt").read_text().splitlines()
             if line.strip()]

    def crossings(column):
        found = []
        for (t0, *a), (t1, *b) in zip(table, table[1:]):
            if (a[column] - vdd / 2) * (b[column] - vdd / 2) < 0:
                share = (a[column] - vdd / 2) / (a[column] - b[column])
                found.append(100 * (a[0] + (b[0] - a[0]) * share) / vdd)
        return found

    # sti_dc prints the sweep up first, then the sweep down
    for name, column in (("nti_switch_pct", 1), ("pti_switch_pct", 2)):
        values = measured_each(sti_dc, name)
        assert len(values) == 2, name
        assert crossings(column) == pytest.approx(values, abs=0.3), name


def test_currents_against_operating_points(sti_dc, tmp_path):
    vdd = CORNER[1]
    # The settled levels lie clear of both switching points, so each operating point has one solution
    levels = (0, 15, 35, 50, 65, 85, 100)
    lines = ["vvdd vdd 0 {vdd}", "vvmid vmid 0 {vdd/2}", "va a 0 0", "xdut a y vdd 0 vmid vdd 0 sti",
             ".control", "set noaskquit"]
    for pct in levels:
        lines += [f"alter va dc = {pct * vdd / 100}", "op", f"echo point {pct} $&i(vvdd) $&i(vvmid)"]
    lines += ["quit", ".endc"]
    output = ngspice(tmp_path, "operating_points", "\n".join(lines))
    rows = {float(line.split()[1]): [float(v) for v in line.split()[2:]] for line in output.splitlines()
            if line.startswith("point ")}
    assert sorted(rows) == [float(pct) for pct in levels]

    # ngspice gives a source's current flowing into its positive node, so out of a supply is its negative
    for pct in levels:
        vdd_ua, vmid_ua = (-current * 1e6 for current in rows[float(pct)])
        assert vdd_ua == pytest.approx(measured(sti_dc, f"vdd_current_a{pct}_ua"), rel=0.02, abs=1e-5), pct
        assert vmid_ua == pytest.approx(measured(sti_dc, f"vmid_current_a{pct}_ua"), rel=0.02, abs=1e-5), pct
        assert measured(sti_dc, f"vdd_current_a{pct}_ua") > 0, pct


def test_pause_against_the_raw_waveform(tmp_path):
    output = ngspice(tmp_path, "sti_pause",
                     bench_body("benches/sti_pause.sp") + "\n.control\nrun\nwrdata wave.txt v(y)\n.endc")
    vdd = CORNER[1]
    samples = [tuple(float(v) for v in line.split()[:2]) for line in (tmp_path / "wave.txt").read_text().splitlines()
               if line.strip()]
    rising = [(t, v) for t, v in samples if t > 12e-9]

    def first_rise(level):
        for (t0, v0), (t1, v1) in zip(rising, rising[1:]):
            if v0 < level <= v1:
                return t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        raise AssertionError("no rise")

    def last_cross(level):
        last = None
        for (t0, v0), (t1, v1) in zip(rising, rising[1:]):
            if (v0 - level) * (v1 - level) < 0:
                last = t0 + (t1 - t0) * (level - v0) / (v1 - v0)
        assert last is not None
        return last

    late_ps = (last_cross(3 * vdd / 4) - first_rise(vdd / 2)) * 1e12
    assert late_ps == pytest.approx(measured(output, "rise_late_ps"), abs=5)
    assert late_ps > 0
