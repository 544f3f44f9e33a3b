stage-1 residue settling with the real clock phases
.include ../spice/stage1.spice
.include ../spice/stage2.spice

* SUPPLY AND REFERENCES
VSUP VDD 0 {vdd}
VRP refp_source 0 1.40
RRP refp_source VREFP 5
CRP VREFP 0 100n
VRN refn_source 0 0.40
RRN refn_source VREFN 5
CRN VREFN 0 100n
VCMS vcm_source 0 0.90
RCM vcm_source VCM 5
CCM VCM 0 100n

* CLOCK
* Eight ordinary cycles let the bias, PDH and both CMFB loops settle. Then two amplification phases are
* stretched to 200 ns so that the residue's final value is seen.
VCK clk_source 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0 250n 0
+ 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0 450n 0 450.2n {vdd} 500n {vdd} 500.2n 0
+ 550n 0 550.2n {vdd} 600n {vdd} 600.2n 0 650n 0 650.2n {vdd} 700n {vdd} 700.2n 0 750n 0 750.2n {vdd} 800n {vdd}
+ 800.2n 0 850n 0 850.2n {vdd} 900n {vdd} 900.2n 0 1100n 0 1100.2n {vdd} 1150n {vdd} 1150.2n 0 1350n 0 1350.2n {vdd})
RCK clk_source CLK 50
VPD PD 0 0

* INPUT
* Near plus and minus full scale the residue is close to plus and minus Vref.
VINP inp_source 0 pwl(0 0.9 851n 0.9 851.3n 1.3975 1101n 1.3975 1101.3n 0.4025)
RINP inp_source INP 200
VINN inn_source 0 pwl(0 0.9 851n 0.9 851.3n 0.4025 1101n 0.4025 1101.3n 1.3975)
RINN inn_source INN 200

* CONVERTER FRONT
XCLK VDD 0 CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB STR1 STR2 PDH clockgen
XBIAS VDD 0 PD IB1 IB2 IB3 IB4 VCMI bias
XLAD VDD 0 VREFP VREFN PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 ladder
XS1 VDD 0 INP INN VREFP VREFN VCM VCMI R1P R1N IB1 P1 P1B P1E P2 P2B P2D P1D P1DB PDH PD STR1 T3 T5 T7 T9 T11 T13
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 stage1
XS2 VDD 0 R1P R1N VREFP VREFN VCM VCMI R2P R2N IB2 P2 P2B P2E P1 P1B P1D P2D P2DB PDH PD STR2 T3 T5 T7 T9 T11 T13
+ D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 stage2
CR2P R2P 0 100f $ next stage's array and comparators, lumped
CR2N R2N 0 100f
VIB3 VDD IB3 0
VIB4 VDD IB4 0

* KLU, with the step left to the truncation error instead of a 0.2 ns cap, took 420 s of CPU at tt in place of
* 1,090 s, and moved the error by 0.003 mV.
.option klu
.tran 1n 1360n
.control
set num_threads=1
save v(p2) v(r1p) v(r1n)
run
meas tran t_positive when v(p2)=0.9 rise=9
meas tran t_negative when v(p2)=0.9 rise=10
let residue = v(r1p) - v(r1n)
let at_positive = t_positive + 45n
let at_negative = t_negative + 45n
meas tran v_positive find residue at=$&at_positive
meas tran v_negative find residue at=$&at_negative
meas tran final_positive find residue at=1090n
meas tran final_negative find residue at=1340n
let error_positive = abs(v_positive - final_positive) * 1000
let error_negative = abs(v_negative - final_negative) * 1000
let worst = max(error_positive, error_negative)
print final_positive final_negative error_positive error_negative
echo "error_mv = $&worst"
.endc
