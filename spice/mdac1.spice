.subckt mdac1 VDD VSS INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2D P1D P1DB
+ Q1 Q2 Q3 Q4 Q5 Q6 CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3 CAL_THERM4 CAL_THERM5
+ CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7

* PHASE DECODE
* Every logic gate here has high-threshold PMOS, because in power-down the gates hold their
* state and a minimum-length PMOS leaks about 35 nA/um at ff and 85 C.
XCALP1 CAL_EN P1 CALP1B VDD VSS nand2_hvt
XINEN P1B CAL_EN INEN VDD VSS nor2_hvt
XINENB INEN INENB VDD VSS inv_hvt

* CALIBRATION LATCHES
* The sequencer's outputs change on the CLK edge that ends amplification, before P2D falls, so a level
* taken straight from them moved the DAC under a residue that stage 2 was still sampling and deciding on.
* These latches pass the level and the select only in sampling and hold them through amplification, as
* the comparators hold D1.
XLEN CAL_EN CEN CENB P1 P1B VDD VSS mdac1_latch
XLT0 CAL_THERM0 CT0 CTB0 P1 P1B VDD VSS mdac1_latch
XLT1 CAL_THERM1 CT1 CTB1 P1 P1B VDD VSS mdac1_latch
XLT2 CAL_THERM2 CT2 CTB2 P1 P1B VDD VSS mdac1_latch
XLT3 CAL_THERM3 CT3 CTB3 P1 P1B VDD VSS mdac1_latch
XLT4 CAL_THERM4 CT4 CTB4 P1 P1B VDD VSS mdac1_latch
XLT5 CAL_THERM5 CT5 CTB5 P1 P1B VDD VSS mdac1_latch

* BOOTSTRAPPED INPUT SWITCH GATES
XBOOTP VDD VSS INP INEN INENB GINP mdac1_boot
XBOOTN VDD VSS INN INEN INENB GINN mdac1_boot

* UNITS
* Unit 1 always takes VREFP and unit 8 always VREFN in amplification; units 2 to 7 follow comparators 1 to 6.
* The two end units have a fixed level, so they need no level select: their reference switches take the
* phase gates straight, and the switches of the other level are held off.
XU1 VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM CALP1B P2D CAL_VCM0 U1GB U1G U1GB U1G VSS VDD mdac1_end
XU2 VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM Q1 CT0 CEN CENB CALP1B P2D CAL_VCM1 mdac1_unit
XU3 VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM Q2 CT1 CEN CENB CALP1B P2D CAL_VCM2 mdac1_unit
XU4 VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM Q3 CT2 CEN CENB CALP1B P2D CAL_VCM3 mdac1_unit
XU5 VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM Q4 CT3 CEN CENB CALP1B P2D CAL_VCM4 mdac1_unit
XU6 VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM Q5 CT4 CEN CENB CALP1B P2D CAL_VCM5 mdac1_unit
XU7 VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM Q6 CT5 CEN CENB CALP1B P2D CAL_VCM6 mdac1_unit
XU8 VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM CALP1B P2D CAL_VCM7 U8GB U8G VDD VSS U8G U8GB mdac1_end

* FEEDBACK UNITS
* Feedback capacitors stay across the amplifier. The output short in P1 leaves them with no differential charge.
XCFP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=4.775 l=4.775 $ 48.5 fF, gain 4 with the smaller end units
XCFP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=4.775 l=4.775
XCFN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=4.775 l=4.775
XCFN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=4.775 l=4.775
CBFP OUTP VSS 10f $ bottom plates of two units
CBFN OUTN VSS 10f

* TOP-PLATE AND OUTPUT RESET
XMTP SUMP P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 100 ps into 0.5 pF, opens first
XMTN SUMN P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The short waits for the late P1 so that the next stage's comparators have decided first.
XSHORT OUTP OUTN P1D P1DB VDD VSS tgate_lvt_2
CWSP SUMP VSS 8f $ wire, summing node
CWSN SUMN VSS 8f
CWOP OUTP VSS 15f $ wire, output to stage 2
CWON OUTN VSS 15f
.ends mdac1

.subckt mdac1_latch D Q QB EN ENB VDD VSS
XT D M EN ENB VDD VSS tgate $ open in sampling
XI1 M QB VDD VSS inv_hvt
XI2 QB Q VDD VSS inv_hvt
XF Q M ENB EN VDD VSS tgate $ holds through amplification and power-down
.ends mdac1_latch

.subckt mdac1_boot VDD VSS VIN EN ENB G
* Gate at VIN + VDD while EN is high, at VSS otherwise.
XCB CT CB sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 300 fF, ten times the switch gates
CCB CB VSS 30f $ bottom plate
XM1 CB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 CT G VDD CT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharges CB within P2
XM3 G3 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3C G VDD G3 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps M3 within VDD
XM4 G GP CT CT sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the boosted level
XM5 GP G CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XM6 GP EN CB VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ first pull on GP, towards CB and not VSS
XM8 GP G CT CT sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds M4 off
XM9 CB G VIN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ties CB to the input
CWG G VSS 10f $ wire to eight switch gates
.ends mdac1_boot

.subckt mdac1_unit VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM Q CT CAL_EN CAL_ENB CALP1B P2D CAL_VCM
* LEVEL SELECT
* CAL_EN is static while the unit works, so two pass gates make the multiplexer with four devices
* where three NAND gates took twelve.
XTQ Q T CAL_ENB CAL_EN VDD VSS tgate $ comparator decision in conversion
XTC CT T CAL_EN CAL_ENB VDD VSS tgate $ calibration level
XTB T TB VDD VSS inv_hvt

* REFERENCE SWITCH GATES
XRPB G T RPB VDD VSS nand2_hvt
XRP RPB RP VDD VSS inv_hvt
XRNB G TB RNB VDD VSS nand2_hvt
XRN RNB RN VDD VSS inv_hvt

* PHASES AND SWITCHES
XP VDD VSS INP INN GINP GINN VREFP VREFN VCM CALP1B P2D CAL_VCM GB G RPB RP RN RNB BP BN mdac1_cell

* CAPACITORS
XCP SUMP BP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF, kT/C and matching
XCN SUMN BN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends mdac1_unit

.subckt mdac1_end VDD VSS SUMP SUMN INP INN GINP GINN VREFP VREFN VCM CALP1B P2D CAL_VCM GB G RPB RP RN RNB
* Unit of fixed level. GB and G come out to the instance, which ties them to the gates of its own
* level's reference switches (RPB and RP for VREFP on the positive plate, RN and RNB for VREFN) and
* ties the other pair off. The held-off pair keeps each unit's bottom-plate load equal, and the wrapper
* keeps every unit's switches at the same place in the hierarchy (XU<n>.XP).
XP VDD VSS INP INN GINP GINN VREFP VREFN VCM CALP1B P2D CAL_VCM GB G RPB RP RN RNB BP BN mdac1_cell

* CAPACITORS
* The end units take part in sampling but never switch level, so they set the gain and not the step.
* At 0.883 of a unit the DAC step is 3% above a quarter of the gain: a full-scale input leaves the
* residue at 0.91 Vref, and the codes reach 0 and 1023 with 12 LSB of the back end to spare.
XCP SUMP BP sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55 $ 44.2 fF
XCN SUMN BN sky130_fd_pr__cap_mim_m3_1 w=4.55 l=4.55
.ends mdac1_end

.subckt mdac1_cell VDD VSS INP INN GINP GINN VREFP VREFN VCM CALP1B P2D CAL_VCM GB G RPB RP RN RNB BP BN
* One unit's phase gates and bottom-plate switches, shared by the end units and the others.
* GB and G go out to the level decode; RPB, RP, RN and RNB come back to the reference switches.

* PHASE
* H: calibration sampling onto the level's reference; GB: reference switches off.
XH CALP1B CAL_VCM H VDD VSS nor2_hvt
XG P2D H GB VDD VSS nor2_hvt
XGI GB G VDD VSS inv_hvt
XVB CAL_VCM CAL_VCMB VDD VSS inv_hvt
XV CALP1B CAL_VCMB VS VDD VSS nor2_hvt

* BOTTOM PLATES
CBP BP VSS 5f $ bottom plate
CBN BN VSS 5f

* BOTTOM-PLATE SWITCHES
XMINP BP GINP INP VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ eight in parallel give 200 Ohm at ss_cold
XMINN BN GINN INN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMRPP BP RPB VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 kOhm, 50 ps into the unit
XMRPN BN RP VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNP BP RN VREFN VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMRNN BN RNB VREFP VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVP BP VS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ calibration only, low threshold to pass VCM when cold
XMVN BN VS VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends mdac1_cell
