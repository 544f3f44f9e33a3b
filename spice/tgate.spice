.subckt tgate A B EN ENB VDD VSS wn=1 wp=2
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58} $ width set by the instance
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58} $ twice wn, equal on-resistance mid-rail
.ends tgate
