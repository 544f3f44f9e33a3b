power-down and wake of the whole converter with preloaded weights
.include ../spice/stage1.spice
.include ../spice/stage2.spice
.include ../spice/flash.spice
.include ../spice/core.spice
.include ../spice/digital.spice
.include ../spice/birpipe.spice
* A whole-converter run of 77 cycles. A Newton tolerance of 1e-3 keeps node errors near 1 mV, 0.13 LSB at the
* stage-1 output, and a charge tolerance of 100 fC halves the time points and moved the residues by under 1 mV in a 4-cycle check.
* KLU factors the 12,900 equations in a quarter of the time that the default sparse solver takes.
* The calibration lines into stage 1 sit at 0 V and are kicked by the gates they drive at every clock edge.
* Against the default absolute tolerances (1 pA, 1 uV) that took twice the Newton iterations per time point at
* ss_hot; 100 pA and 10 uV lie far below anything that a figure resolves.
.option reltol=1e-3 chgtol=1e-13 klu abstol=1e-10 vntol=1e-5

* SUPPLY AND REFERENCES
* Pin currents are read between the 100 nF pin capacitors and the converter.
VSUP vdd_source 0 {vdd}
VIVDD vdd_source VDD 0
VRP refp_source 0 1.40
RRP refp_source refp_pin 5
CRP refp_pin 0 100n
VIREFP refp_pin VREFP 0
VRN refn_source 0 0.40
RRN refn_source refn_pin 5
CRN refn_pin 0 100n
VIREFN refn_pin VREFN 0
VCMS vcm_source 0 0.90
RCM vcm_source vcm_pin 5
CCM vcm_pin 0 100n
VIVCM vcm_pin VCM 0

* CLOCK AND HELD INPUT
* The input sits in the middle of code 600, away from every comparator threshold.
VCK clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCK clk_source CLK 50
VINP inp_source 0 0.986425
RINP inp_source INP 200
VINN inn_source 0 0.813575
RINN inn_source INN 200

* CONTROL
* RST_N rises before the first CLK edge, so the logic leaves reset at 150 ns and the eighth valid
* code comes out at 2.6 us. Power-down from 2.62 us to 4.62 us, with CLK running.
VRST rst_source 0 pwl(0 0 20n 0 20.2n {vdd})
RRST rst_source RST_N 1k
* PD comes straight from its source, like the weight-port pins. Through 1 kOhm the charge that its 39 gates
* kick back at each CLK edge moved it by a few millivolts, and the awake cycles took 1.5 times the Newton
* iterations per time point at tt and twice at ff_hot.
VPD PD 0 pwl(0 0 2.62u 0 2.6202u {vdd} 4.62u {vdd} 4.6202u 0)
VREQ CAL_REQ 0 0

* WEIGHT PRELOAD
* Ideal weights (k - 3) 128 LSB in quarter LSB, one write a cycle from 200 ns.
VWE W_WE 0 pwl(0 0 200n 0 200.2n {vdd} 900n {vdd} 900.2n 0)
VWA0 W_ADDR0 0 pwl(0 0 300n 0 300.2n {vdd} 400n {vdd} 400.2n 0 500n 0 500.2n {vdd} 600n {vdd} 600.2n 0 700n 0 700.2n {vdd} 800n {vdd} 800.2n 0)
VWA1 W_ADDR1 0 pwl(0 0 400n 0 400.2n {vdd} 600n {vdd} 600.2n 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0)
VWA2 W_ADDR2 0 pwl(0 0 600n 0 600.2n {vdd} 900n {vdd} 900.2n 0)
VWD0 W_WDATA0 0 pwl(0 0)
VWD1 W_WDATA1 0 pwl(0 0)
VWD2 W_WDATA2 0 pwl(0 0)
VWD3 W_WDATA3 0 pwl(0 0)
VWD4 W_WDATA4 0 pwl(0 0)
VWD5 W_WDATA5 0 pwl(0 0)
VWD6 W_WDATA6 0 pwl(0 0)
VWD7 W_WDATA7 0 pwl(0 0)
VWD8 W_WDATA8 0 pwl(0 0)
VWD9 W_WDATA9 0 pwl(0 0 200n 0 200.2n {vdd} 300n {vdd} 300.2n 0 400n 0 400.2n {vdd} 500n {vdd} 500.2n 0 600n 0 600.2n {vdd} 700n {vdd} 700.2n 0 800n 0 800.2n {vdd} 900n {vdd} 900.2n 0)
VWD10 W_WDATA10 0 pwl(0 0 300n 0 300.2n {vdd} 500n {vdd} 500.2n 0 700n 0 700.2n {vdd} 900n {vdd} 900.2n 0)
VWD11 W_WDATA11 0 pwl(0 0 200n 0 200.2n {vdd} 500n {vdd} 500.2n 0)
VWD12 W_WDATA12 0 pwl(0 0 200n 0 200.2n {vdd} 500n {vdd} 500.2n 0)

XIP VDD 0 INP INN VREFP VREFN VCM CLK PD RST_N CAL_REQ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE_VALID CAL_DONE W_WE W_ADDR0 W_ADDR1 W_ADDR2
+ W_WDATA0 W_WDATA1 W_WDATA2 W_WDATA3 W_WDATA4 W_WDATA5 W_WDATA6 W_WDATA7 W_WDATA8 W_WDATA9 W_WDATA10 W_WDATA11 W_WDATA12
+ W_RDATA0 W_RDATA1 W_RDATA2 W_RDATA3 W_RDATA4 W_RDATA5 W_RDATA6 W_RDATA7 W_RDATA8 W_RDATA9 W_RDATA10 W_RDATA11 W_RDATA12 birpipe
CLR0 W_RDATA0 0 5f $ read-back pins
CLR1 W_RDATA1 0 5f
CLR2 W_RDATA2 0 5f
CLR3 W_RDATA3 0 5f
CLR4 W_RDATA4 0 5f
CLR5 W_RDATA5 0 5f
CLR6 W_RDATA6 0 5f
CLR7 W_RDATA7 0 5f
CLR8 W_RDATA8 0 5f
CLR9 W_RDATA9 0 5f
CLR10 W_RDATA10 0 5f
CLR11 W_RDATA11 0 5f
CLR12 W_RDATA12 0 5f

* The record holds a wake of up to 2 us and the 1 us of codes after it.
.tran 1n 7.65u
.control
set num_threads=1
save v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code_valid) v(cal_done) i(vivdd) i(virefp) i(virefn) i(vivcm)
run
rusage all
wrdata wake.data v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code_valid) v(cal_done) i(vivdd) i(virefp) i(virefn) i(vivcm)
.endc
