#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
AMPLIFIERS = ("ota1", "ota2")
LOOPS = (("first", "cmc1"), ("out", "cmc2"))   # first-stage loop through the sinks, output loop through the loads
FET = re.compile(r"(?i)sky130_fd_pr__[np]fet_")


class MeasureError(Exception):
    pass


def subcircuit(netlist, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", netlist)
    if not found:
        raise MeasureError(f"subcircuit {name} is not in the netlist")
    return found.group(0)


def broken_copy(text, name):
    """The amplifier with the gates of each common-mode control pair moved to a port of their own."""
    lines = text.splitlines()
    moved = {node: 0 for _, node in LOOPS}
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) > 5 and words[0][0] in "xX" and FET.match(words[5]) and words[2].lower() in moved:
            moved[words[2].lower()] += 1
            words[2] += "_G"
            line = " ".join(words)
        body.append(line)
    for node, count in moved.items():
        if count < 2:
            raise MeasureError(f"{name}: {count} devices take their gate from {node}, expected a pair or more")
    ports = " ".join(f"{node} {node}_G" for _, node in LOOPS)
    header = re.sub(rf"(?i)^\.subckt\s+{name}\b", f".subckt {name}_cm_break", lines[0]) + " " + ports
    return "\n".join([header] + body)


def test_circuit(amplifier):
    """The loop bench's circuit, with its levels inlined and the amplifier swapped for its broken copy."""
    deck = (ROOT / "benches" / f"{amplifier}_loop.sp").read_text()
    circuit = deck.split("\n", 1)[1].split(".control", 1)[0]
    circuit = re.sub(r"(?m)^\.include\s+\.\./spice/(\w+)\.spice\s*$",
                     lambda match: (ROOT / "spice" / f"{match.group(1)}.spice").read_text(), circuit)
    instance = re.compile(rf"(?m)^(XDUT\s.*\s){amplifier}[ \t]*$")
    if len(instance.findall(circuit)) != 1:
        raise MeasureError(f"expected one XDUT {amplifier} line in benches/{amplifier}_loop.sp")
    ports = " ".join(f"{node}_c {node}_g" for _, node in LOOPS)
    circuit = instance.sub(rf"\g<1>{ports} {amplifier}_cm_break", circuit)

    # A node that is now a port has the outer name, so the servos reach it by that name.
    for _, node in LOOPS:
        circuit = re.sub(rf"(?i)\bxdut\.{node}\b", f"{node}_c", circuit)
    return circuit


def analysis(loop, node, first_plot):
    # Series voltage and shunt current injection at the control gates, combined after Middlebrook.
    return f"""
* {loop.upper()} LOOP
alter @vt{node}[acmag] = 1
ac dec 50 10 10g
let tv = -v({node}_c)/v({node}_g)
alter @vt{node}[acmag] = 0
alter @it{node}[acmag] = 1
ac dec 50 10 10g
alter @it{node}[acmag] = 0
let ti = (1 + i(vt{node}))/(-i(vt{node}))
let tvi = ac{first_plot}.tv
let t = (tvi*ti - 1)/(tvi + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = 1e3
meas ac fc when tdb=0
meas ac phc find tph when tdb=0
let {loop}_dc_gain_db = tdb[0]
let {loop}_dc_phase_deg = tph[0]
if tdb[0] < 6 or abs(tph[0]) > 45
  echo error: {loop} loop gain is not a negative feedback above 6 dB at 10 Hz
else
  if fc > 0 and phc < 1e3
    let {loop}_crossover_mhz = fc/1e6
    let {loop}_phase_margin_deg = 180 + phc
    print {loop}_dc_gain_db {loop}_crossover_mhz {loop}_phase_margin_deg
  else
    echo error: {loop} loop crossover not found
  end
end
"""


def write_deck(folder, amplifier):
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    sources = []
    for _, node in LOOPS:
        sources += [f"VT{node} {node}_g {node}_c dc 0 ac 0", f"IT{node} 0 {node}_c dc 0 ac 0"]
    analyses = "".join(analysis(loop, node, 1 + 2 * index) for index, (loop, node) in enumerate(LOOPS))
    text = f"""* {amplifier} common-mode loop gains
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{broken_copy(subcircuit(netlist, amplifier), amplifier)}
{test_circuit(amplifier)}
* LOOP BREAKS
{chr(10).join(sources)}

* SUMMING NODES HELD
* Below about 1 MHz the analysis sees a slow path from the output common mode through the feedback
* capacitors and the pair's tail back to the first stage. The switched circuit resets the summing nodes
* to VCMI in every sampling phase, so that path never acts within a 45 ns amplification phase, and
* these capacitors hold the summing nodes at AC to keep it out of the common-mode loops.
CHOLDP xp 0 1
CHOLDN xn 0 1

.control
set num_threads=1
op
{analyses}
.endc
.end
"""
    path = folder / f"cm_{amplifier}.sp"
    path.write_text(text)
    return path


def run(folder, amplifier):
    deck = write_deck(folder, amplifier)
    log = folder / f"cm_{amplifier}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?mi)^(error|.*simulation\(s\) aborted)", text):
        raise MeasureError(f"ngspice failed, see {log}")
    figures = {}
    for loop, _ in LOOPS:
        for name in ("dc_gain_db", "crossover_mhz", "phase_margin_deg"):
            found = re.findall(rf"(?m)^{loop}_{name}\s*=\s*(\S+)", text)
            if len(found) != 1:
                raise MeasureError(f"{amplifier}: {loop}_{name} is not printed once in {log}")
            figures[f"{amplifier}_{loop}_{name}"] = float(found[0])
    return figures


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    for amplifier in AMPLIFIERS:
        for name, value in run(folder, amplifier).items():
            print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError) as error:
        print(f"cm_loop: {error}", file=sys.stderr)
        sys.exit(1)
