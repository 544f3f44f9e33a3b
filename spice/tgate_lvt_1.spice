.subckt tgate_lvt_1 A B EN ENB VDD VSS
XMN A EN B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flash multiplexer and amplifier resets
XMP A ENB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shortest low-threshold PMOS
.ends tgate_lvt_1
