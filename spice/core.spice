.subckt core VDD VSS INP INN VREFP VREFN VCM CLK PD
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5 D4_0 D4_1 D4_2 D4_3 D4_4 D4_5 F0 F1 F2
+ CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3 CAL_THERM4 CAL_THERM5 CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7 CAL_SHIFT

* CLOCKS, BIAS AND REFERENCES
XCLK VDD VSS CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB STR1 STR2 PDH clockgen
XBIAS VDD VSS PD IB1 IB2 IB3 IB4 VCMI bias
XLAD VDD VSS VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 ladder

* PIPELINE
* Odd stages sample in P1 and amplify in P2, even stages the reverse.
XS1 VDD VSS INP INN VREFP VREFN VCM VCMI R1P R1N IB1 P1 P1B P1E P2 P2B P2D P1D P1DB PDH PD STR1 T3 T5 T7 T9 T11 T13
+ CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3 CAL_THERM4 CAL_THERM5 CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 stage1
XS2 VDD VSS R1P R1N VREFP VREFN VCM VCMI R2P R2N IB2 P2 P2B P2E P1 P1B P1D P2D P2DB PDH PD STR2 T3 T5 T7 T9 T11 T13 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 stage2
XS3 VDD VSS R2P R2N VREFP VREFN VCM VCMI R3P R3N IB3 P1 P1B P1E P2 P2B P2D P1D P1DB PDH PD STR1 T3 T5 T7 T9 T11 T13 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5 stage2
XS4 VDD VSS R3P R3N VREFP VREFN VCM VCMI R4P R4N IB4 P2 P2B P2E P1 P1B P1D P2D P2DB PDH PD STR2 T3 T5 T7 T9 T11 T13 D4_0 D4_1 D4_2 D4_3 D4_4 D4_5 stage2
XFL VDD VSS R4P R4N STR1 CAL_SHIFT T2 T4 T6 T8 T10 T12 T14 F0 F1 F2 flash

* WIRE LOADS
* Phases and strobes run along all four stages, taps along every sub-ADC.
CWP1 P1 VSS 40f $ wire, across the pipeline
CWP1B P1B VSS 40f
CWP1E P1E VSS 40f
CWP1D P1D VSS 40f
CWP2 P2 VSS 40f
CWP2B P2B VSS 40f
CWP2E P2E VSS 40f
CWP2D P2D VSS 40f
CWSTR1 STR1 VSS 40f
CWSTR2 STR2 VSS 40f
CWPDH PDH VSS 40f
CWP1DB P1DB VSS 40f
CWP2DB P2DB VSS 40f
CWP1EB P1EB VSS 5f $ wire, unused
CWP2EB P2EB VSS 5f
CWT1 T1 VSS 20f $ wire, tap bus
CWT2 T2 VSS 20f
CWT3 T3 VSS 20f
CWT4 T4 VSS 20f
CWT5 T5 VSS 20f
CWT6 T6 VSS 20f
CWT7 T7 VSS 20f
CWT8 T8 VSS 20f
CWT9 T9 VSS 20f
CWT10 T10 VSS 20f
CWT11 T11 VSS 20f
CWT12 T12 VSS 20f
CWT13 T13 VSS 20f
CWT14 T14 VSS 20f
CWT15 T15 VSS 20f
CWR1P R1P VSS 10f $ wire, residue to the next stage
CWR1N R1N VSS 10f
CWR2P R2P VSS 10f
CWR2N R2N VSS 10f
CWR3P R3P VSS 10f
CWR3N R3N VSS 10f
CWR4P R4P VSS 10f
CWR4N R4N VSS 10f
CWIB1 IB1 VSS 10f $ wire, bias line
CWIB2 IB2 VSS 10f
CWIB3 IB3 VSS 10f
CWIB4 IB4 VSS 10f
CWVCMI VCMI VSS 30f $ wire, to every stage
CWVREFP VREFP VSS 100f $ wire, pin to four stages and the ladder
CWVREFN VREFN VSS 100f
CWVCM VCM VSS 60f $ wire, pin to four amplifiers and stage 1
CWINP INP VSS 40f $ wire, pin to stage 1's array and comparators
CWINN INN VSS 40f
.ends core
