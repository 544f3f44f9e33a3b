import re
import shutil
import subprocess
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"


def build(tmp_path, top, sources, parameters=(), folder=RTL):
    output = tmp_path / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(output)]
    command += [f"-P{top}.{name}={value}" for name, value in parameters]
    command += [str(folder / name) for name in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "warning" not in done.stderr.lower(), done.stderr
    return output


def run_bench(tmp_path, parameters=(), folder=RTL):
    program = build(tmp_path, "tb_birpipe_digital",
                    ["tb_birpipe_digital.sv", "birpipe_digital.sv"], parameters, folder)
    done = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stderr
    figures = {name: int(value) for name, value in
               re.findall(r"^(\w+) = (-?\d+)$", done.stdout, re.MULTILINE)}
    counts = re.search(r"^(\d+) passed, (\d+) failed$", done.stdout, re.MULTILINE)
    assert counts, done.stdout[-2000:]
    verdict = done.stdout.strip().splitlines()
    return figures, int(counts[1]), int(counts[2]), verdict, done.stdout


# ICARUS BENCH
def test_bench_passes(tmp_path):
    figures, passed, failed, lines, text = run_bench(tmp_path)
    assert failed == 0 and figures["failures"] == 0, text[-4000:]
    assert passed > 30000
    assert figures["unknown_outputs"] == 0
    assert figures["cal_conversions"] == 28
    assert "PASS" in lines


def test_bench_catches_the_planted_rounding_slip(tmp_path):
    # The same patch that signoff plants as fault_logic
    copy = tmp_path / "project"
    shutil.copytree(RTL, copy / "rtl")
    patch = ROOT / "tests" / "faults" / "logic_step_rounding.patch"
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    figures, passed, failed, lines, text = run_bench(tmp_path, folder=copy / "rtl")
    assert failed > 0 and figures["failures"] == failed
    assert "FAIL" in lines and "PASS" not in lines
    assert re.search(r"W\d+ -?\d+, expected -?\d+", text)


# SETTLE COUNT
@pytest.mark.parametrize("settle", [17, 20])
def test_settle_counts_above_sixteen(tmp_path, settle):
    # A 4-bit counter wrapped at 16, so 17 gave valid codes after 4 edges
    figures, passed, failed, lines, text = run_bench(tmp_path, [("SETTLE", settle)])
    assert failed == 0 and figures["failures"] == 0, text[-4000:]
    assert "PASS" in lines


def test_a_settle_count_of_zero_stops_elaboration(tmp_path):
    top = tmp_path / "top.sv"
    top.write_text("module top;\n  birpipe_digital #(.SETTLE(0)) digital ();\nendmodule\n")
    done = subprocess.run(["iverilog", "-g2012", "-s", "top", "-o", str(tmp_path / "top.vvp"), str(top),
                           str(RTL / "birpipe_digital.sv")], capture_output=True, text=True)
    assert done.returncode != 0
    assert "SETTLE must be 1 or more" in done.stdout + done.stderr


# COSIMULATION WRAPPER
def test_cosim_wrapper_builds_with_narrow_ports(tmp_path):
    build(tmp_path, "birpipe_cosim", ["birpipe_cosim.sv", "birpipe_digital.sv"])
    source = (RTL / "birpipe_cosim.sv").read_text()
    widths = [int(high) + 1 for high in re.findall(r"(?:input|output)\s+logic\s+\[0:(\d+)\]", source)]
    assert sum(widths[:2]) == 48 and sum(widths[2:]) == 41
    assert max(widths) <= 32


STAND_IN_INVERTER = """
.subckt inv A Y VDD VSS
BINV Y VSS V = v(VDD, VSS) * (1 - u(v(A, VSS) - 0.9))
.ends inv
.subckt inv_1p26 A Y VDD VSS
BINV Y VSS V = v(VDD, VSS) * (1 - u(v(A, VSS) - 0.9))
.ends inv_1p26
"""


@pytest.mark.parametrize("supply", [1.71, 1.8, 1.89])
def test_cosim_bit_order_through_bridges(tmp_path, supply):
    # Static thermometers D1 = -1, D2 = +2, D3 = 0, D4 = -2, F = 2 give code 444 with reset weights.
    # Behavioural inverters stand in for the output cells so that no PDK is needed. The bridges take
    # their levels from the deck's vdd, at both ends of the supply range.
    build_dir = tmp_path / "build" / "rtl"
    build_dir.mkdir(parents=True)
    program = build(tmp_path, "birpipe_cosim", ["birpipe_cosim.sv", "birpipe_digital.sv"])
    shutil.copy(program, build_dir / "birpipe_cosim.vvp")
    netlist = (ROOT / "spice" / "digital.spice").read_text().replace("$ROOT", str(tmp_path))
    (tmp_path / "digital.spice").write_text(netlist + STAND_IN_INVERTER)

    lines = [line for line in netlist.splitlines() if not line.startswith("*")]
    header = [lines[0]]
    for line in lines[1:]:
        if not line.startswith("+"):
            break
        header.append(line[1:])
    pins = " ".join(header).split()[2:]
    levels = {"D1_": 2, "D2_": 5, "D3_": 3, "D4_": 1, "F": 2}
    sources = []
    for pin in pins[2:]:
        if pin == "CLK":
            value = f"PULSE(0 {supply} 50n 0.2n 0.2n 49.8n 100n)"
        elif pin == "RST_N":
            value = f"PWL(0 0 270n 0 270.2n {supply})"
        elif pin == "W_WE":
            value = f"PWL(0 0 520n 0 520.2n {supply} 620n {supply} 620.2n 0)"
        elif pin in ("W_ADDR0", "W_ADDR1"):
            value = f"{supply}"
        elif pin.startswith(("D1_", "D2_", "D3_", "D4_", "F")):
            prefix = pin.rstrip("0123456789")
            value = f"{supply}" if int(pin[len(prefix):]) < levels[prefix] else "0"
        elif pin.startswith(("CODE", "CAL", "W_RDATA")):
            continue
        else:
            value = "0"
        sources.append(f"V{pin} {pin} 0 {value}")
    deck = "\n".join([
        "digital block bit order",
        ".include digital.spice",
        f".param vdd={supply}",
        "VDD VDD 0 {vdd}",
        "VSS VSS 0 0",
        *sources,
        "XDIG " + " ".join(pins) + " digital",
        ".control",
        "set num_threads=1",
        "tran 1n 2.5u",
        *[f"meas tran bit{i} find v(CODE{i}) at=2.45u" for i in range(10)],
        "meas tran valid find v(CODE_VALID) at=2.45u",
        "meas tran done find v(CAL_DONE) at=2.45u",
        "meas tran rdata9 find v(W_RDATA9) at=2.45u",
        "meas tran cal_en find v(CAL_EN) at=2.45u",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"
    (tmp_path / "bits.cir").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "bits.cir"], cwd=tmp_path, capture_output=True,
                          text=True, timeout=300)
    values = {name: float(value) for name, value in
              re.findall(r"^(\w+)\s+=\s+(\S+)", done.stdout, re.MULTILINE)}
    assert all(f"bit{i}" in values for i in range(10)), done.stdout[-3000:] + done.stderr[-2000:]
    assert all(min(values[f"bit{i}"], abs(values[f"bit{i}"] - supply)) < 1e-3 for i in range(10))
    code = sum(1 << i for i in range(10) if values[f"bit{i}"] > supply / 2)
    assert code == 444
    assert values["valid"] == pytest.approx(supply, abs=1e-3)
    assert values["done"] == pytest.approx(supply, abs=1e-3)
    assert values["rdata9"] < 0.1                  # W3 = 0 was written, address 3 reads it back
    assert values["cal_en"] < 0.1                  # the write cancelled the power-on calibration
