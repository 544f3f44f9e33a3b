.subckt nand2_hvt A B Y VDD VSS
XMNA Y A NS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.126 pd=2.26 ps=1.98 $ stacked pair, double width
XMNB NS B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.126 as=0.2436 pd=1.98 ps=2.26
XMPA Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ high threshold against leakage, 1.4 times the width for the same pull-up
XMPB Y B VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends nand2_hvt
