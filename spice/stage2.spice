.subckt stage2 VDD VSS INP INN VREFP VREFN VCM VCMI OUTP OUTN IBIAS PS PSB PSE PA PAB PAD PSD PSDB PDH PD STR
+ T3 T5 T7 T9 T11 T13 D0 D1 D2 D3 D4 D5

* SUB-ADC
XC1 VDD VSS INP INN T3 T13 STR D0 DB0 comparator
XC2 VDD VSS INP INN T5 T11 STR D1 DB1 comparator
XC3 VDD VSS INP INN T7 T9 STR D2 DB2 comparator
XC4 VDD VSS INP INN T9 T7 STR D3 DB3 comparator
XC5 VDD VSS INP INN T11 T5 STR D4 DB4 comparator
XC6 VDD VSS INP INN T13 T3 STR D5 DB5 comparator

* MDAC
XMDAC VDD VSS INP INN VREFP VREFN VCMI SUMP SUMN OUTP OUTN PS PSB PSE PAD PSD PSDB
+ D0 D1 D2 D3 D4 D5 DB0 DB1 DB2 DB3 DB4 DB5 mdac2

* AMPLIFIER
* The amplifier's reset, like the output short, waits for the late sampling phase.
XOTA VDD VSS SUMN SUMP OUTP OUTN VCM IBIAS PSD PSDB PA PAB PDH PD ota2
.ends stage2
