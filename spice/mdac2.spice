.subckt mdac2 VDD VSS INP INN VREFP VREFN VCMI SUMP SUMN OUTP OUTN PS PSB PSE PAD PSD PSDB
+ Q1 Q2 Q3 Q4 Q5 Q6 QB1 QB2 QB3 QB4 QB5 QB6

* PHASE DECODE
* Every logic gate here has high-threshold PMOS, because in power-down the gates hold their
* state and a minimum-length PMOS leaks about 35 nA/um at ff and 85 C.
XPADB PAD PADB VDD VSS inv_hvt

* FIXED UNITS
* Unit 1 always takes VREFP and unit 8 always VREFN in amplification.
XU1 VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN PADB PAD VSS VDD mdac2_cell
XU8 VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN VDD VSS PAD PADB mdac2_cell

* DECIDED UNITS
XU2 VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN PAD Q1 QB1 mdac2_unit
XU3 VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN PAD Q2 QB2 mdac2_unit
XU4 VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN PAD Q3 QB3 mdac2_unit
XU5 VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN PAD Q4 QB4 mdac2_unit
XU6 VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN PAD Q5 QB5 mdac2_unit
XU7 VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN PAD Q6 QB6 mdac2_unit

* FEEDBACK UNITS
XCFP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ 12.5 fF unit, a quarter of stage 1
XCFP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCFN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCFN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CBFP OUTP VSS 3f $ bottom plates of two units
CBFN OUTN VSS 3f

* TOP-PLATE AND OUTPUT RESET
XMTP SUMP PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.13 pF, opens first
XMTN SUMN PSE VCMI VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The short waits for the late sampling phase so that the next stage's comparators have decided first.
XSHORT OUTP OUTN PSD PSDB VDD VSS tgate_lvt_1
CWSP SUMP VSS 4f $ wire, summing node
CWSN SUMN VSS 4f
CWOP OUTP VSS 10f $ wire, output to the next stage
CWON OUTN VSS 10f
.ends mdac2

.subckt mdac2_unit VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN PAD Q QB
XRPB Q PAD RPB VDD VSS nand2_hvt
XRP RPB RP VDD VSS inv_hvt
XRNB QB PAD RNB VDD VSS nand2_hvt
XRN RNB RN VDD VSS inv_hvt
XC VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN RPB RP RN RNB mdac2_cell
.ends mdac2_unit

.subckt mdac2_cell VDD VSS SUMP SUMN INP INN PS PSB VREFP VREFN RPB RP RN RNB
XCP SUMP BP sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35 $ 12.5 fF, stage-2 kT/C share
XCN SUMN BN sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
CBP BP VSS 2f $ bottom plate
CBN BN VSS 2f
XINP INP BP PS PSB VDD VSS tgate_lvt_0p5
XINN INN BN PS PSB VDD VSS tgate_lvt_0p5
XMRPP BP RPB VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2 kOhm, 25 ps into the unit
XMRPN BN RP VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMRNP BP RN VREFN VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMRNN BN RNB VREFP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac2_cell
