.subckt nor2_hvt A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA PS A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.36 pd=5.38 ps=5.1 $ high-threshold stack against leakage, 1.4 times the width of nor2
XMPB Y B PS VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.36 as=0.696 pd=5.1 ps=5.38
.ends nor2_hvt
