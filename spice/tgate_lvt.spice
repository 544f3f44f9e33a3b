.subckt tgate_lvt A B EN ENB VDD VSS wn=1 wp=2
* Switches that pass levels near mid-supply. With standard devices a 1/2 gate is 170 kOhm at 0.9 V at
* ss_cold, where both channels sit near threshold; low-threshold devices keep it near 9 kOhm.
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ width set by the instance
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ shortest low-threshold PMOS
.ends tgate_lvt
