bias cell start-up from a supply ramp and from power-down release
* SUPPLY
* The working state is solved first at full supply (dc value); the transient ramps from zero over 100 us.
VSUP VDD 0 dc {vdd} pwl(0 0 100u {vdd})
VPD PD 0 pwl(0 0 106u 0 106.01u {vdd} 108u {vdd} 108.01u 0)

* CELL AND LOADS
* Each current output feeds a diode-connected PMOS, as in the OTAs.
XBIAS VDD 0 PD IB1 IB2 IB3 IB4 VCMI bias
VI1 VDD L1 0
XL1 IB1 IB1 L1 L1 sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2 IB2 IB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL3 IB3 IB3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL4 IB4 IB4 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CVL VCMI 0 1p $ stage top-plate switches and wire

.control
set num_threads=1
op
let working = i(vi1)
print working
wrdata working.data working
tran 5n 112u
wrdata startup.data i(vi1) v(vdd) v(pd)
.endc
