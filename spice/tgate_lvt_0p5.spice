.subckt tgate_lvt_0p5 A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ stage 2 to 4 input switch
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shortest low-threshold PMOS
.ends tgate_lvt_0p5
