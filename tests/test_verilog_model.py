import re
import shutil
import subprocess
from pathlib import Path

MODEL = Path(__file__).resolve().parents[1] / "verilog" / "optern.v"

# Every code of A, the unused 11 and unknown ones included, with the output worked out by hand.
STI_CODES = {
    "00": "10",
    "01": "01",
    "10": "00",
    "11": "xx",
    "xx": "xx",
    "0x": "xx",
    "x1": "xx",
    "zz": "xx",
    "1z": "xx",
}


def simulate(folder, bench, defines=()):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    source = folder / "bench.v"
    source.write_text(bench)
    program = folder / "bench.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", *(f"-D{define}" for define in defines), "-o", str(program),
                               str(source), str(MODEL)], capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True)
    assert ran.returncode == 0, ran.stderr
    return dict(re.findall(r"(?m)^A=(\S+) Y=(\S+)$", ran.stdout))


def sti_bench(power=False):
    supplies = ", .VDD(1'b1), .VSS(1'b0), .VMID(1'b1), .VPB(1'b1), .VNB(1'b0)" if power else ""
    steps = "\n".join(f"        A = 2'b{code}; #1 $display(\"A=%b Y=%b\", A, Y);" for code in STI_CODES)
    return f"""`timescale 1ns / 1ps
module bench;
    reg  [1:0] A;
    wire [1:0] Y;
    sti dut (.A(A), .Y(Y){supplies});
    initial begin
{steps}
        $finish;
    end
endmodule
"""


def test_sti_every_code(tmp_path):
    assert simulate(tmp_path, sti_bench()) == STI_CODES


def test_sti_with_power_pins(tmp_path):
    assert simulate(tmp_path, sti_bench(power=True), defines=["USE_POWER_PINS"]) == STI_CODES


def test_model_starts_with_one_sentence():
    first = MODEL.read_text().split("\n")[0]
    assert re.fullmatch(r"// [A-Z][^.]*\.", first)

