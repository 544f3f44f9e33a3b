.subckt ladder VDD VSS VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15
* POWER-DOWN SWITCHES
* Top and bottom switches have about equal on-resistance, so the span shrinks evenly and
* T8 stays at the middle.
XPDB PD PDB VDD VSS inv_2
XPDI PDB PDI VDD VSS inv_4 $ drives the wide top switch
XMTOP TOP PDI VREFP VREFP sky130_fd_pr__pfet_01v8 w=480 l=0.15 ad=139.2 as=139.2 pd=960.58 ps=960.58 $ 10 Ohm, own n-well on VREFP
XMBOT BOT PDB VREFN VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 ad=34.8 as=34.8 pd=240.58 ps=240.58 $ 9 Ohm

* SEGMENTS
* 250 Ohm each, one instance per segment so that each draws its own mismatch
XR1 BOT T1 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR2 T1 T2 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR3 T2 T3 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR4 T3 T4 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR5 T4 T5 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR6 T5 T6 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR7 T6 T7 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR8 T7 T8 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR9 T8 T9 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR10 T9 T10 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR11 T10 T11 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR12 T11 T12 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR13 T12 T13 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR14 T13 T14 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR15 T14 T15 VSS sky130_fd_pr__res_high_po_5p73 l=3.12
XR16 T15 TOP VSS sky130_fd_pr__res_high_po_5p73 l=3.12

* TAP WIRES
* No decoupling on the taps. Thresholds are tap pairs symmetric about T8, and a kick common to
* all taps excites the slow symmetric modes of the string, which move both taps of a pair alike.
* The antisymmetric modes that shift a threshold decay within a fraction of a ns. A MIM capacitor
* large enough to hold a kick below 1 mV would slow every mode to tens of ns.
CW1 T1 VSS 5f $ wire
CW2 T2 VSS 5f $ wire
CW3 T3 VSS 5f $ wire
CW4 T4 VSS 5f $ wire
CW5 T5 VSS 5f $ wire
CW6 T6 VSS 5f $ wire
CW7 T7 VSS 5f $ wire
CW8 T8 VSS 5f $ wire
CW9 T9 VSS 5f $ wire
CW10 T10 VSS 5f $ wire
CW11 T11 VSS 5f $ wire
CW12 T12 VSS 5f $ wire
CW13 T13 VSS 5f $ wire
CW14 T14 VSS 5f $ wire
CW15 T15 VSS 5f $ wire
.ends ladder
