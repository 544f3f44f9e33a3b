.subckt comparator VDD VSS INP INN REFP REFN CLK Q QB
* INPUT FILTERS
* Each gate has its own RC of about 1.2 ns. The channel charge drawn at the strobe then comes from
* equal local capacitors, so at the threshold the kick is the same on the signal and threshold
* gates and cancels, whatever the source impedance (200 Ohm input, 1 kOhm tap). Without it the
* tap's kick decided a 5 mV overdrive. Taps see the kick spread over the RC.
* The resistors are 20 kOhm to keep the kick current into a shared tap low. With 10 kOhm and the
* larger input pairs, each comparator moved the others on its taps by more than 1 mV.
XRINP INP GINP VSS sky130_fd_pr__res_high_po_0p35 l=19.1 $ 20 kOhm
XRINN INN GINN VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XRREFP REFP GREFP VSS sky130_fd_pr__res_high_po_0p35 l=19.1
XRREFN REFN GREFN VSS sky130_fd_pr__res_high_po_0p35 l=19.1
* Bottom plates sit on VSS, so their parasitic loads nothing.
XCINP GINP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 fF
XCINN GINN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREFP GREFP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCREFN GREFN VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* TAIL
XMT TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT PAIRS
* Signal and threshold pairs share the tail. Area sets the offset, 2.0 mV sigma per device.
* At the outer thresholds the higher gate of each pair carries most of the tail current, so
* its mismatch counts twice. The kit's sigma also rises for short channels, hence l=0.6.
XMINP DL GINP TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINN DR GINN TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREFN DL GREFN TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMREFP DR GREFP TAIL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.6 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH
XMNL OL OR DL VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ area for matching
XMNR OR OL DR VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPL OL OR VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMPR OR OL VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.3 ad=0.725 as=0.725 pd=5.58 ps=5.58

* PRECHARGE
XMRL OL CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRR OR CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRDL DL CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRDR DR CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OUTPUT INVERTERS
* The SR latch loads OL and OR differently in each state, which gave 5 mV of hysteresis.
* Equal inverters isolate it. Output gates have high-threshold PMOS, because in power-down both
* inverters and one NOR hold a PMOS off, and at ff and 85 C that leaked 0.13 uA a comparator.
XINVL OL SET VDD VSS inv_hvt
XINVR OR RESET VDD VSS inv_hvt

* SR LATCH
XLATQ RESET QB Q VDD VSS nor2_hvt_0p84
XLATQB SET Q QB VDD VSS nor2_hvt_0p84
.ends comparator
