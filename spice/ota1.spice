.subckt ota1 VDD VSS INP INN OUTP OUTN VCM IBIAS PS PSB PA PAB PDH PD

* BIAS
XMPB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ reference diode, the unit of every PMOS source
XMPBN VBN IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds the VBN diode
XMNBN VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sink density of the folding devices
XMPBX VXREF IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds the output replica
XMNBX VXREF VXREF VSS VSS sky130_fd_pr__nfet_01v8 w=5.3 l=0.5 ad=1.54 as=1.54 pd=11.18 ps=11.18 $ replica of the output device; 6% wide for the mirrors' drain-voltage errors
XMPBC VBNC IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ feeds the NMOS cascode bias
XRBNC VBNC NCREP VSS sky130_fd_pr__res_high_po_0p35 l=14 $ 0.3 V above the cascode gate-source voltage
XMNBC NCREP NCREP VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ replica of the NMOS cascode
XMPBP PCREP PCREP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ replica of the PMOS cascode
XRBPC PCREP VBPC VSS sky130_fd_pr__res_high_po_0p35 l=21 $ 0.42 V, the cascode body sits at VDD
XMNBP VBPC VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pulls the PMOS cascode bias

* INPUT PAIR
* With m alone the kit gives all copies one draw at a single unit's sigma, so every multiplied
* device also carries mult=m, which scales its draw with the whole area.
XMTAIL TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 160 uA, units of the reference
XM1A FA INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt for headroom at 0.55 V and ss_cold, small gate for the feedback factor
XM1B FB INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pair of M1A

* FOLDED CASCODE
* The whole sink is under common-mode control: a small control gm would leave the
* first-stage level, and with it the output-stage current, off by the mirror errors.
XMSA FA CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 160 uA, units of the VBN diode
XMSB FB CMC1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=8 mult=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ pair of MSA
XMNCA XA VBNC FA VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 80 uA, half the tail for symmetric slewing
XMNCB XB VBNC FB VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=4 mult=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pair of MNCA
XMPCA XA VBPC PA1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt keeps the cascode gate above ground at ss_cold
XMPCB XB VBPC PB1 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair of MPCA
XMTA PA1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ top source, half the tail
XMTB PB1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=4 mult=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair of MTA

* RESET
* In the sampling phase the summing nodes sit on VCMI with no feedback, and the offset alone would
* saturate the output stage against the MDAC's output short. Shorting the first-stage outputs
* balances the output stage, so the short leaves no differential charge on the feedback capacitors.
XRST XA XB PS PSB VDD VSS tgate_lvt_1

* OUTPUT STAGE
XMOA OUTP XA VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 160 uA, sized for slewing
XMOB OUTN XB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 m=8 mult=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ pair of MOA
XMLA OUTP CMC2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ whole load under common-mode control
XMLB OUTN CMC2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 m=8 mult=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ pair of MLA

* COMPENSATION
XRZA XA ZA VSS sky130_fd_pr__res_high_po_1p41 l=3 $ about 800 Ohm, zero pushed into the left half-plane
XRZB XB ZB VSS sky130_fd_pr__res_high_po_1p41 l=3
XCCA ZA OUTP sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 0.26 pF
XCCB ZB OUTN sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* CMFB CLOCKS
* The sense switches close a few gate delays after the reference switches open, so the
* held charge is not disturbed when PDH falls.
XIPDH PDH PDHB VDD VSS inv
XID1 PDH PDHD1 VDD VSS inv
XID2 PDHD1 PDHD2 VDD VSS inv
XID3 PDHD2 PDHD3 VDD VSS inv
XID4 PDHD3 PDHD VDD VSS inv
XISE PDH PDHD SEN VDD VSS nor2
XISEB SEN SENB VDD VSS inv
XIRF PSB PDHB RF VDD VSS nand2
XIRFB RF RFB VDD VSS inv
XISH PAB PDH SH VDD VSS nor2
XISHB SH SHB VDD VSS inv

* FIRST-STAGE CMFB
* While PDH is high the held capacitors are cut from the amplifier and both of their plates
* sit on the references, whatever the first stage and the outputs do.
XT1SA XA S1A SEN SENB VDD VSS tgate_lvt
XT1SB XB S1B SEN SENB VDD VSS tgate_lvt
XT1HA S1A VXREF PDH PDHB VDD VSS tgate_lvt
XT1HB S1B VXREF PDH PDHB VDD VSS tgate_lvt
XT1HC CMC1 VBN PDH PDHB VDD VSS tgate_lvt
XC1HA S1A CMC1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ held, 50 fF
XC1HB S1B CMC1 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XT1RA R1A VXREF RF RFB VDD VSS tgate_lvt
XT1RB R1B VXREF RF RFB VDD VSS tgate_lvt
XT1RC R1C VBN RF RFB VDD VSS tgate_lvt
XT1PA R1A S1A SH SHB VDD VSS tgate_lvt
XT1PB R1B S1B SH SHB VDD VSS tgate_lvt
XT1PC R1C CMC1 SH SHB VDD VSS tgate_lvt
XC1SA R1A R1C sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ switched, equal to held
XC1SB R1B R1C sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* OUTPUT CMFB
XT2SA OUTP S2A SEN SENB VDD VSS tgate_lvt
XT2SB OUTN S2B SEN SENB VDD VSS tgate_lvt
XT2HA S2A VCM PDH PDHB VDD VSS tgate_lvt
XT2HB S2B VCM PDH PDHB VDD VSS tgate_lvt
XT2HC CMC2 IBIAS PDH PDHB VDD VSS tgate_lvt
XC2HA S2A CMC2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ held, 50 fF
XC2HB S2B CMC2 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XT2RA R2A VCM RF RFB VDD VSS tgate_lvt
XT2RB R2B VCM RF RFB VDD VSS tgate_lvt
XT2RC R2C IBIAS RF RFB VDD VSS tgate_lvt
XT2PA R2A S2A SH SHB VDD VSS tgate_lvt
XT2PB R2B S2B SH SHB VDD VSS tgate_lvt
XT2PC R2C CMC2 SH SHB VDD VSS tgate_lvt
XC2SA R2A R2C sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ switched, equal to held
XC2SB R2B R2C sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* POWER-DOWN
XIPD PD PDB VDD VSS inv
XMPDI IBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation
XMPDC VBPC PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation
XMPDN VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation
XMPDNC VBNC PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation
XMPDX VXREF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, off in operation
XMPDXA XA PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ output devices off
XMPDXB XB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pair of MPDXA
.ends ota1
