.subckt tgate A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, flip-flop transfer gate
XMP A ENB B VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice wn, equal on-resistance mid-rail
.ends tgate
