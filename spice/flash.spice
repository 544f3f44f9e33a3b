.subckt flash VDD VSS INP INN STR CAL_SHIFT T2 T4 T6 T8 T10 T12 T14 F0 F1 F2
XSB CAL_SHIFT CAL_SHIFTB VDD VSS inv

* THRESHOLD SELECT
* CAL_SHIFT moves every threshold up by a quarter of Vref: -1/2, 0, +1/2 become -1/4, +1/4, +3/4.
XM1P T4 R1P CAL_SHIFTB CAL_SHIFT VDD VSS tgate_lvt_1
XS1P T6 R1P CAL_SHIFT CAL_SHIFTB VDD VSS tgate_lvt_1
XM1N T12 R1N CAL_SHIFTB CAL_SHIFT VDD VSS tgate_lvt_1
XS1N T10 R1N CAL_SHIFT CAL_SHIFTB VDD VSS tgate_lvt_1
XM2P T8 R2P CAL_SHIFTB CAL_SHIFT VDD VSS tgate_lvt_1
XS2P T10 R2P CAL_SHIFT CAL_SHIFTB VDD VSS tgate_lvt_1
XM2N T8 R2N CAL_SHIFTB CAL_SHIFT VDD VSS tgate_lvt_1
XS2N T6 R2N CAL_SHIFT CAL_SHIFTB VDD VSS tgate_lvt_1
XM3P T12 R3P CAL_SHIFTB CAL_SHIFT VDD VSS tgate_lvt_1
XS3P T14 R3P CAL_SHIFT CAL_SHIFTB VDD VSS tgate_lvt_1
XM3N T4 R3N CAL_SHIFTB CAL_SHIFT VDD VSS tgate_lvt_1
XS3N T2 R3N CAL_SHIFT CAL_SHIFTB VDD VSS tgate_lvt_1

* COMPARATORS
XC1 VDD VSS INP INN R1P R1N STR F0 FB0 comparator
XC2 VDD VSS INP INN R2P R2N STR F1 FB1 comparator
XC3 VDD VSS INP INN R3P R3N STR F2 FB2 comparator
CWQ0 FB0 VSS 2f $ unused latch outputs
CWQ1 FB1 VSS 2f
CWQ2 FB2 VSS 2f
.ends flash
