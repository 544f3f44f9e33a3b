.subckt tgate_lvt A B EN ENB VDD VSS
* Switches that pass levels near mid-supply. With standard devices a 1/2 gate is 170 kOhm at 0.9 V at
* ss_cold, where both channels sit near threshold; low-threshold devices keep it near 9 kOhm.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, CMFB switches
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ shortest low-threshold PMOS
.ends tgate_lvt
