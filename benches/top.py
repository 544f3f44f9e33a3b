import os
import re
import subprocess
from pathlib import Path

import convert

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["stage1", "stage2", "flash", "core", "digital", "birpipe"]
PIN_CURRENTS = ["i(vivdd)", "i(virefp)", "i(virefn)", "i(vivcm)"]
REFERENCE_VOLTS = [1.40, 0.40, 0.90]
CODE_NODES = [f"v(code{bit})" for bit in range(10)] + ["v(code_valid)", "v(cal_done)"]
PERIOD = 100e-9
FIRST_RISE = 50e-9


class Bench:
    """CLK rises at 50 ns + k T; conversion k samples at the falling edge 100 ns + k T."""

    def __init__(self, folder, supply):
        self.folder, self.supply = Path(folder), supply
        self.input_points = [(0.0, 0.0)]
        self.lines = []
        self.step = 1e-9
        self.probes = []                 # more vectors to save, such as v(xip.d1_0)

    def conversion_start(self, index):
        return FIRST_RISE + index * PERIOD

    def sample_time(self, index):
        return FIRST_RISE + index * PERIOD + PERIOD / 2

    def decision_time(self, index, stage):
        """Where stage 1 to 4, or 5 for the flash, holds its decisions on conversion index: late in the half cycle
        that follows the stage's strobe."""
        return self.sample_time(index) + (0.4 + 0.5 * (stage - 1)) * PERIOD

    def code_time(self, index, latency=3):
        """Middle of the low CLK phase after the code's register edge."""
        return self.sample_time(index) + latency * PERIOD + PERIOD / 4

    def held_input(self, levels):
        """Differential input levels, each held from the rising CLK edge of its conversion to the next one."""
        points = [(0.0, 0.0)]
        for index, level in levels:
            start = self.conversion_start(index) + 1e-9
            points += [(start - 0.3e-9, points[-1][1]), (start, level)]
        self.input_points = points

    def _pwl(self, sign):
        return " ".join(f"{time:.6g} {0.9 + sign * level / 2:.6g}" for time, level in self.input_points)

    def deck(self, title, stop, extra=""):
        levels = "\n".join((ROOT / "spice" / f"{name}.spice").read_text() for name in LEVELS)
        vvp = self.folder / "cosim.vvp"
        if vvp.is_symlink() or vvp.exists():
            vvp.unlink()
        vvp.symlink_to(ROOT / "build/rtl/birpipe_cosim.vvp")
        code = " ".join(f"CODE{bit}" for bit in range(10))
        zeros = " ".join(f"W_WDATA{bit}" for bit in range(13))
        rdata = " ".join(f"W_RDATA{bit}" for bit in range(13))
        text = f"""* {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
* A whole-converter run takes 60 cycles. A Newton tolerance of 1e-3 keeps node errors near 1 mV, 0.13 LSB at the
* stage-1 output, and a charge tolerance of 100 fC halves the time points and moved the residues by under 1 mV in a 4-cycle check.
* KLU factors the 12,900 equations in a quarter of the time that the default sparse solver takes.
* The calibration lines into stage 1 sit at 0 V and are kicked by the gates they drive at every clock edge.
* Against the default absolute tolerances (1 pA, 1 uV) that took twice the Newton iterations per time point at
* ss_hot; 100 pA and 10 uV lie far below anything that a figure resolves.
.option reltol=1e-3 chgtol=1e-13 klu abstol=1e-10 vntol=1e-5
{levels}

* SUPPLY AND REFERENCES
VSUP vdd_source 0 {{vdd}}
VIVDD vdd_source VDD 0
VRP refp_source 0 1.40
RRP refp_source refp_pin 5
CRP refp_pin 0 100n
VIREFP refp_pin VREFP 0
VRN refn_source 0 0.40
RRN refn_source refn_pin 5
CRN refn_pin 0 100n
VIREFN refn_pin VREFN 0
VCM vcm_source 0 0.90
RCM vcm_source vcm_pin 5
CCM vcm_pin 0 100n
VIVCM vcm_pin VCM 0

* CLOCK AND INPUT
VCK clk_source 0 pulse(0 {{vdd}} {FIRST_RISE} 0.2n 0.2n {PERIOD / 2 - 0.2e-9:.6g} {PERIOD})
RCK clk_source CLK 50
VINP inp_source 0 pwl({self._pwl(1)})
RINP inp_source INP 200
VINN inn_source 0 pwl({self._pwl(-1)})
RINN inn_source INN 200

* CONTROL
VRST rst_source 0 pwl(0 0 120n 0 120.2n {{vdd}})
RRST rst_source RST_N 1k
VPD PD 0 0
VREQ CAL_REQ 0 0
VWE W_WE 0 0
VWA W_ADDR0 0 0
VWA1 W_ADDR1 0 0
VWA2 W_ADDR2 0 0
{chr(10).join(f"VWD{bit} W_WDATA{bit} 0 0" for bit in range(13))}
{extra}
XIP VDD 0 INP INN VREFP VREFN VCM CLK PD RST_N CAL_REQ {code} CODE_VALID CAL_DONE W_WE W_ADDR0 W_ADDR1 W_ADDR2
+ {zeros}
+ {rdata} birpipe
{chr(10).join(f"CLR{bit} W_RDATA{bit} 0 5f" for bit in range(13))}

.control
set num_threads=1
save {" ".join(self.vectors())}
tran {self.step:.3g} {stop:.6g}
rusage all
wrdata {title}.data {" ".join(self.vectors())}
quit
.endc
.end
"""
        return re.sub(r'sim_args\s*=\s*\[\s*"[^"]*"\s*\]', 'sim_args=["./cosim.vvp"]', text)

    def vectors(self):
        return CODE_NODES + PIN_CURRENTS + self.probes

    def run(self, title, stop):
        deck = self.folder / f"{title}.sp"
        deck.write_text(self.deck(title, stop))
        log = self.folder / f"{title}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if done.returncode != 0 or re.search(r"(?m)^(Error|.*simulation\(s\) aborted|.*Timestep too small)", text):
            raise convert.MeasureError(f"ngspice failed, see {log}")
        names = [name.lower() for name in self.vectors()]
        return convert.read_wrdata(self.folder / f"{title}.data", [re.sub(r"^[vi]\((.*)\)$", r"\1", name) if name.startswith("v(") else name for name in names])
