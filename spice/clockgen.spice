.subckt clockgen VDD VSS CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB STR1 STR2 PDH
* CLOCK INPUT
XCKB CLK CKB VDD VSS inv_hvt_0p84
XCKI CKB CK VDD VSS inv_hvt_0p84
CWCK CK VSS 5f $ wire
CWCKB CKB VSS 5f $ wire

* POWER-DOWN SYNCHRONIZER
* PD takes effect and releases on a rising CLK edge, while the gated clock is high anyway,
* so neither edge cuts a phase short. H2 and H3 stretch PDH by two more cycles.
XF1 PD CK CKB PDS VDD VSS clockgen_dff
XF2 PDS CK CKB H2 VDD VSS clockgen_dff
XF3 H2 CK CKB H3 VDD VSS clockgen_dff
XPDSB PDS PDSB VDD VSS inv_hvt

* GATED CLOCK
XRUNB CK PDS RUNB VDD VSS nor2_hvt
XRUN RUNB RUN VDD VSS inv_hvt_0p84
CWRUN RUN VSS 5f $ wire
CWRUNB RUNB VSS 5f $ wire

* NON-OVERLAP CORE
* Each phase waits for the other's output to fall, so the gap is measured at the load.
XN1 RUNB P2 A1 VDD VSS nor2_hvt
XN2 RUN P1 A2 VDD VSS nor2_hvt
CWP1 P1 VSS 10f $ wire, feedback
CWP2 P2 VSS 10f $ wire, feedback

* PHASE 1 TAPS
XD1 A1 E1 VDD VSS clockgen_gap $ sets the gap
XE1 E1 L1 VDD VSS clockgen_early $ early fall, 0.5 ns
XDA1 L1 M1 VDD VSS clockgen_late
XDB1 M1 DD1 VDD VSS clockgen_late $ late rise, 2 ns
XG1E L1 E1 N1E VDD VSS nand2_hvt
XG1 L1 VDD N1 VDD VSS nand2_hvt $ tied input keeps the delay of its neighbours
XG1D L1 DD1 N1D VDD VSS nand2_hvt
XO1E N1E P1E P1EB VDD VSS clockgen_drive
XO1 N1 P1 P1B VDD VSS clockgen_drive
XO1D N1D P1D P1DB VDD VSS clockgen_drive

* PHASE 2 TAPS
XD2 A2 E2 VDD VSS clockgen_gap
XE2 E2 L2 VDD VSS clockgen_early
XDA2 L2 M2 VDD VSS clockgen_late
XDB2 M2 DD2 VDD VSS clockgen_late
XG2E L2 E2 N2E VDD VSS nand2_hvt
XG2 L2 VDD N2 VDD VSS nand2_hvt
XG2D L2 DD2 N2D VDD VSS nand2_hvt
XO2E N2E P2E P2EB VDD VSS clockgen_drive
XO2 N2 P2 P2B VDD VSS clockgen_drive
XO2D N2D P2D P2DB VDD VSS clockgen_drive

* STROBES
* STR1 runs from the fall of P1 to the next CLK rise, STR2 from the fall of P2 to the next
* CLK fall, and both stay low in power-down.
XS1 P1 RUN S1 VDD VSS nor2_hvt
XS1A S1 S1B VDD VSS inv_hvt_1
XS1B S1B STR1 VDD VSS inv_hvt_4 $ 15 comparators and wire, 0.35 pF
XX2 RUN PDSB X2 VDD VSS nand2_hvt
XS2 P2 X2 S2 VDD VSS nor2_hvt
XS2A S2 S2B VDD VSS inv_hvt_1
XS2B S2B STR2 VDD VSS inv_hvt_4 $ 12 comparators and wire, 0.3 pF

* HOLD AFTER POWER-DOWN
XH1 PD PDS HA VDD VSS nor2_hvt
XH2 H2 H3 HB VDD VSS nor2_hvt
XH3 HA HB HN VDD VSS nand2_hvt
XHA HN HNB VDD VSS inv_hvt_2p5
XHB HNB PDH VDD VSS inv_hvt_10 $ CMFB switches of four stages
.ends clockgen

.subckt clockgen_gap A Y VDD VSS
* The delay cells keep standard PMOS and inverters. Their drain load and trip point set the gap and
* the late delay, which the high-threshold versions lengthened by 0.3 and 0.7 ns at ss_cold.
XMP N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long NMOS delays the rising output
XI N Y VDD VSS inv
.ends clockgen_gap

.subckt clockgen_late A Y VDD VSS
XMP N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMN N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=7 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ two of these delay the rise by 2 ns
XI N Y VDD VSS inv
.ends clockgen_late

.subckt clockgen_early A Y VDD VSS
XMP N A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1.1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ long PMOS delays the falling output by 0.5 ns
XMN N A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI N Y VDD VSS inv
.ends clockgen_early

.subckt clockgen_drive N Y YB VDD VSS
* Three stages to Y, two to YB, for equal delay into 1 pF
* The gates of the clock generator have high-threshold PMOS, 1.4 times as wide for the same edges.
* In power-down each stage holds one device off, and at ff and 85 C a minimum-length PMOS leaks
* about 35 nA/um, which came to 10 uA in these drivers alone.
XA N Y1 VDD VSS inv_hvt_1
XB Y1 Y2 VDD VSS inv_hvt_5
XC Y2 Y VDD VSS inv_hvt_20 $ 0.3 ns edges into 1 pF at tt
XD N YB1 VDD VSS inv_hvt_3
XE YB1 YB VDD VSS inv_hvt_20
.ends clockgen_drive

.subckt clockgen_dff D CK CKB Q VDD VSS
* MASTER
XT1 D M CKB CK VDD VSS tgate
XI1 M MB VDD VSS inv_hvt
XI2 MB MF VDD VSS inv_hvt
XT2 MF M CK CKB VDD VSS tgate

* SLAVE
XT3 MB S CK CKB VDD VSS tgate
XI3 S Q VDD VSS inv_hvt_0p84
XI4 Q SF VDD VSS inv_hvt
XT4 SF S CKB CK VDD VSS tgate
.ends clockgen_dff
