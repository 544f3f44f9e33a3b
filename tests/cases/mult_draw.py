#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile

COPIES = 200
DEVICES = [
    ("nfet_01v8", 0.75, 0.9, "w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58"),
    ("pfet_01v8", -0.8, -0.9, "w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58"),
    ("pfet_01v8_lvt", -0.6, -0.9, "w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58"),
]


def deck(device, gate, drain, size):
    library = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    lines = [f"mismatch of multiplied {device}", f".lib {library} tt_mm", ".option seed=11",
             f"VG g 0 {gate}", f"VD d 0 {drain}"]
    for copy in range(COPIES):
        lines.append(f"VA{copy} d a{copy} 0")
        lines += [f"XA{copy}_{unit} a{copy} g 0 0 sky130_fd_pr__{device} {size}" for unit in range(8)]
        lines.append(f"VB{copy} d b{copy} 0")
        lines.append(f"XB{copy} b{copy} g 0 0 sky130_fd_pr__{device} {size} m=8")
        lines.append(f"VC{copy} d c{copy} 0")
        lines.append(f"XC{copy} c{copy} g 0 0 sky130_fd_pr__{device} {size} m=8 mult=8")
    lines += [".control", "set num_threads=1", "op"]
    for group in "abc":
        lines.append(f"let i{group} = vector({COPIES})")
        lines += [f"let i{group}[{copy}] = i(v{group}{copy})" for copy in range(COPIES)]
        lines.append(f"let mean_{group} = mean(i{group})")
        lines.append(f"let spread_{group} = 100*sqrt(mean((i{group} - mean_{group})^2))/abs(mean_{group})")
        lines.append(f'echo "{group} $&mean_{group} $&spread_{group}"')
    return "\n".join(lines + [".endc", ".end", ""])


def main():
    print("device, mean current (uA) and spread (%): eight instances | m=8 | m=8 mult=8")
    for device, gate, drain, size in DEVICES:
        with tempfile.NamedTemporaryFile("w", suffix=".sp") as file:
            file.write(deck(device, gate, drain, size))
            file.flush()
            log = subprocess.run(["ngspice", "-b", file.name], capture_output=True, text=True).stdout
        found = dict(re.findall(r"(?m)^([abc]) (\S+ \S+)$", log))
        if len(found) != 3:
            sys.exit(f"ngspice gave no result for {device}")
        cells = [f"{1e6 * abs(float(found[g].split()[0])):7.2f} {float(found[g].split()[1]):5.2f}" for g in "abc"]
        print(f"{device:14s} " + " | ".join(cells))


if __name__ == "__main__":
    main()
