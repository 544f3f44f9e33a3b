.subckt nor2_hvt_0p84 A B Y VDD VSS
XMNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-down, SR latch of the comparator
XMNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMPA PS A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.696 as=0.36 pd=5.38 ps=5.1 $ high-threshold stack against leakage, 1.4 times the width of the standard cell it replaced
XMPB Y B PS VDD sky130_fd_pr__pfet_01v8_hvt w=2.4 l=0.15 ad=0.36 as=0.696 pd=5.1 ps=5.38
.ends nor2_hvt_0p84
