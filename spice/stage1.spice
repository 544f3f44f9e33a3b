.subckt stage1 VDD VSS INP INN VREFP VREFN VCM VCMI OUTP OUTN IBIAS P1 P1B P1E P2 P2B P2D P1D P1DB PDH PD STR1
+ T3 T5 T7 T9 T11 T13 CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3 CAL_THERM4 CAL_THERM5
+ CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7 D0 D1 D2 D3 D4 D5

* SUB-ADC
* Thresholds -5/8 to +5/8 of Vref, from tap pairs symmetric about the ladder's middle.
XC1 VDD VSS INP INN T3 T13 STR1 D0 DB0 comparator
XC2 VDD VSS INP INN T5 T11 STR1 D1 DB1 comparator
XC3 VDD VSS INP INN T7 T9 STR1 D2 DB2 comparator
XC4 VDD VSS INP INN T9 T7 STR1 D3 DB3 comparator
XC5 VDD VSS INP INN T11 T5 STR1 D4 DB4 comparator
XC6 VDD VSS INP INN T13 T3 STR1 D5 DB5 comparator

* MDAC
XMDAC VDD VSS INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2D P1D P1DB D0 D1 D2 D3 D4 D5
+ CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3 CAL_THERM4 CAL_THERM5
+ CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7 mdac1

* AMPLIFIER
* The P-side summing node goes to the inverting input.
* The amplifier's reset, like the output short, waits for the late P1.
XOTA VDD VSS SUMN SUMP OUTP OUTN VCM IBIAS P1D P1DB P2 P2B PDH PD ota1
CWQ0 DB0 VSS 2f $ unused latch outputs
CWQ1 DB1 VSS 2f
CWQ2 DB2 VSS 2f
CWQ3 DB3 VSS 2f
CWQ4 DB4 VSS 2f
CWQ5 DB5 VSS 2f
.ends stage1
