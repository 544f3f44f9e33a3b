.subckt bias VDD VSS PD IB1 IB2 IB3 IB4 VCMI
XPDB PD PDB VDD VSS inv

* BETA MULTIPLIER
XMPA VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, mirror accuracy
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit device
XMN2 VBP VBN RS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ four units, 10 uA with R
XR RS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.2 $ sets 10 uA at tt
CWB VBN VSS 20f $ wire to the mirrors
CWP VBP VSS 10f $ wire

* START-UP
* SU is high only while VBN is near VSS, and pulls VBP down to start the loop.
XMSP1 SU1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-up in power-down
XMSP2 SU VSS SU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XMSN SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins once VBN is up
XMSS VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ start-up pull
XMSD SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
XMDP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OTA CURRENTS
XMO1A IB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 20 uA for ota1
XMO1B IB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2 IB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit, 10 uA for ota2
XMO3 IB3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4 IB4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP-PLATE LEVEL
XMPV VCMI VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
XRV VCMI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=58 $ 55 kOhm for 0.55 V
XCV VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds VCMI through top-plate kicks
CCV VCMI VSS 100f $ bottom plate
.ends bias
