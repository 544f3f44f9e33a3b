.subckt bias VDD VSS PD IB1 IB2 IB3 IB4 VCMI
XPDB PD PDB VDD VSS inv

* THRESHOLD-REFERENCED LOOP
* The current is the Vgs of XMN1 over XR. The corners pair ss with high resistors, so the threshold and the
* resistor move together and most of the process spread cancels, which a beta multiplier can't do.
XMPA A VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low threshold, headroom at 1.71 V
XMPB VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMPA
XMN1 A X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ reference Vgs, density sets the drift
XMN2 VBP A X VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ follower, weak inversion for headroom
XR X VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60.3 $ 10 uA at tt
CWP VBP VSS 10f $ wire
CWX X VSS 5f $ wire
CWA A VSS 5f $ wire

* SINK MIRROR
XMPC VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the loop current
XMNB VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit, low Vdsat for the sinks
CWB VBN VSS 20f $ wire to the sinks

* START-UP
* SU is high only while VBN is near VSS, and pulls VBP down to start the loop.
XMSP1 SU1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ opens the pull-up in power-down
XMSP2 SU VSS SU1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
XMSN SU VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wins once VBN is up
XMSS VBP SU VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak pull, limits the overshoot
XMSD SU PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POWER-DOWN
XMDP VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDA A PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns XMN2 off, else XR conducts

* OTA CURRENTS
XMO1A IB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ two units, 20 uA for ota1
XMO1B IB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO2 IB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one unit, 10 uA for ota2
XMO3 IB3 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMO4 IB4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* TOP-PLATE LEVEL
* VCMI is a resistor ratio of VDD rather than a current copy, since a current times a poly resistor
* moves too far over the corners. The PMOS input pairs then keep their headroom as VDD drops.
XMSW VT PD VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cut in power-down, long for low leakage
XRT VT VCMI VSS sky130_fd_pr__res_high_po w=0.35 l=131.85 $ divider top
XRV VCMI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=58 $ divider bottom, 0.55 V at 1.8 V
XCV VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, holds VCMI through top-plate kicks
CCV VCMI VSS 100f $ bottom plate
.ends bias
