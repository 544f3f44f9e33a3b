.subckt digital VDD VSS CLK RST_N PD CAL_REQ W_WE W_ADDR0 W_ADDR1 W_ADDR2 W_WDATA0 W_WDATA1 W_WDATA2
+ W_WDATA3 W_WDATA4 W_WDATA5 W_WDATA6 W_WDATA7 W_WDATA8 W_WDATA9 W_WDATA10 W_WDATA11 W_WDATA12 D1_0
+ D1_1 D1_2 D1_3 D1_4 D1_5 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5 D4_0 D4_1
+ D4_2 D4_3 D4_4 D4_5 F0 F1 F2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9
+ CODE_VALID CAL_DONE W_RDATA0 W_RDATA1 W_RDATA2 W_RDATA3 W_RDATA4 W_RDATA5 W_RDATA6 W_RDATA7
+ W_RDATA8 W_RDATA9 W_RDATA10 W_RDATA11 W_RDATA12 CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3
+ CAL_THERM4 CAL_THERM5 CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7
+ CAL_SHIFT

* INPUT BRIDGES
ACONTROL [CLK RST_N PD CAL_REQ W_WE W_ADDR0 W_ADDR1 W_ADDR2 W_WDATA0 W_WDATA1 W_WDATA2 W_WDATA3
+ W_WDATA4 W_WDATA5 W_WDATA6 W_WDATA7 W_WDATA8 W_WDATA9 W_WDATA10 W_WDATA11 W_WDATA12] [d_clk
+ d_rst_n d_pd d_cal_req d_w_we d_w_addr0 d_w_addr1 d_w_addr2 d_w_wdata0 d_w_wdata1 d_w_wdata2
+ d_w_wdata3 d_w_wdata4 d_w_wdata5 d_w_wdata6 d_w_wdata7 d_w_wdata8 d_w_wdata9 d_w_wdata10
+ d_w_wdata11 d_w_wdata12] digital_in
ADECISION [D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5
+ D4_0 D4_1 D4_2 D4_3 D4_4 D4_5 F0 F1 F2] [d_d1_0 d_d1_1 d_d1_2 d_d1_3 d_d1_4 d_d1_5 d_d2_0 d_d2_1
+ d_d2_2 d_d2_3 d_d2_4 d_d2_5 d_d3_0 d_d3_1 d_d3_2 d_d3_3 d_d3_4 d_d3_5 d_d4_0 d_d4_1 d_d4_2 d_d4_3
+ d_d4_4 d_d4_5 d_f0 d_f1 d_f2] digital_in
* One threshold for both levels, since a voltage between them would reach the logic as X
* and an X edge on CLK counts as a clock edge.
.model digital_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=50p fall_delay=50p

* INPUT LOADS
CCLK CLK VSS 3f $ input pin
CRST_N RST_N VSS 3f $ input pin
CPD PD VSS 3f $ input pin
CCAL_REQ CAL_REQ VSS 3f $ input pin
CW_WE W_WE VSS 3f $ input pin
CW_ADDR0 W_ADDR0 VSS 3f $ input pin
CW_ADDR1 W_ADDR1 VSS 3f $ input pin
CW_ADDR2 W_ADDR2 VSS 3f $ input pin
CW_WDATA0 W_WDATA0 VSS 3f $ input pin
CW_WDATA1 W_WDATA1 VSS 3f $ input pin
CW_WDATA2 W_WDATA2 VSS 3f $ input pin
CW_WDATA3 W_WDATA3 VSS 3f $ input pin
CW_WDATA4 W_WDATA4 VSS 3f $ input pin
CW_WDATA5 W_WDATA5 VSS 3f $ input pin
CW_WDATA6 W_WDATA6 VSS 3f $ input pin
CW_WDATA7 W_WDATA7 VSS 3f $ input pin
CW_WDATA8 W_WDATA8 VSS 3f $ input pin
CW_WDATA9 W_WDATA9 VSS 3f $ input pin
CW_WDATA10 W_WDATA10 VSS 3f $ input pin
CW_WDATA11 W_WDATA11 VSS 3f $ input pin
CW_WDATA12 W_WDATA12 VSS 3f $ input pin
CD1_0 D1_0 VSS 3f $ input pin
CD1_1 D1_1 VSS 3f $ input pin
CD1_2 D1_2 VSS 3f $ input pin
CD1_3 D1_3 VSS 3f $ input pin
CD1_4 D1_4 VSS 3f $ input pin
CD1_5 D1_5 VSS 3f $ input pin
CD2_0 D2_0 VSS 3f $ input pin
CD2_1 D2_1 VSS 3f $ input pin
CD2_2 D2_2 VSS 3f $ input pin
CD2_3 D2_3 VSS 3f $ input pin
CD2_4 D2_4 VSS 3f $ input pin
CD2_5 D2_5 VSS 3f $ input pin
CD3_0 D3_0 VSS 3f $ input pin
CD3_1 D3_1 VSS 3f $ input pin
CD3_2 D3_2 VSS 3f $ input pin
CD3_3 D3_3 VSS 3f $ input pin
CD3_4 D3_4 VSS 3f $ input pin
CD3_5 D3_5 VSS 3f $ input pin
CD4_0 D4_0 VSS 3f $ input pin
CD4_1 D4_1 VSS 3f $ input pin
CD4_2 D4_2 VSS 3f $ input pin
CD4_3 D4_3 VSS 3f $ input pin
CD4_4 D4_4 VSS 3f $ input pin
CD4_5 D4_5 VSS 3f $ input pin
CF0 F0 VSS 3f $ input pin
CF1 F1 VSS 3f $ input pin
CF2 F2 VSS 3f $ input pin

* LOGIC
ALOGIC [d_clk d_rst_n d_pd d_cal_req d_w_we d_w_addr0 d_w_addr1 d_w_addr2 d_w_wdata0 d_w_wdata1
+ d_w_wdata2 d_w_wdata3 d_w_wdata4 d_w_wdata5 d_w_wdata6 d_w_wdata7 d_w_wdata8 d_w_wdata9
+ d_w_wdata10 d_w_wdata11 d_w_wdata12 d_d1_0 d_d1_1 d_d1_2 d_d1_3 d_d1_4 d_d1_5 d_d2_0 d_d2_1 d_d2_2
+ d_d2_3 d_d2_4 d_d2_5 d_d3_0 d_d3_1 d_d3_2 d_d3_3 d_d3_4 d_d3_5 d_d4_0 d_d4_1 d_d4_2 d_d4_3 d_d4_4
+ d_d4_5 d_f0 d_f1 d_f2] [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8
+ d_code9 d_code_valid d_cal_done d_w_rdata0 d_w_rdata1 d_w_rdata2 d_w_rdata3 d_w_rdata4 d_w_rdata5
+ d_w_rdata6 d_w_rdata7 d_w_rdata8 d_w_rdata9 d_w_rdata10 d_w_rdata11 d_w_rdata12 a_cal_en
+ a_cal_therm0 a_cal_therm1 a_cal_therm2 a_cal_therm3 a_cal_therm4 a_cal_therm5 a_cal_vcm0
+ a_cal_vcm1 a_cal_vcm2 a_cal_vcm3 a_cal_vcm4 a_cal_vcm5 a_cal_vcm6 a_cal_vcm7 a_cal_shift]
+ digital_logic
* $ROOT is replaced by the project root before the deck runs. delay stands for clock to output.
.model digital_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/birpipe_cosim.vvp"]
+ delay=0.3n

* OUTPUT BRIDGES
ARESULT [d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_code_valid d_cal_done d_w_rdata0 d_w_rdata1 d_w_rdata2 d_w_rdata3 d_w_rdata4 d_w_rdata5
+ d_w_rdata6 d_w_rdata7 d_w_rdata8 d_w_rdata9 d_w_rdata10 d_w_rdata11 d_w_rdata12] [CODE0 CODE1
+ CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE_VALID CAL_DONE W_RDATA0 W_RDATA1 W_RDATA2
+ W_RDATA3 W_RDATA4 W_RDATA5 W_RDATA6 W_RDATA7 W_RDATA8 W_RDATA9 W_RDATA10 W_RDATA11 W_RDATA12]
+ digital_out
ADRIVE [a_cal_en a_cal_therm0 a_cal_therm1 a_cal_therm2 a_cal_therm3 a_cal_therm4 a_cal_therm5
+ a_cal_vcm0 a_cal_vcm1 a_cal_vcm2 a_cal_vcm3 a_cal_vcm4 a_cal_vcm5 a_cal_vcm6 a_cal_vcm7
+ a_cal_shift] [b_cal_en b_cal_therm0 b_cal_therm1 b_cal_therm2 b_cal_therm3 b_cal_therm4
+ b_cal_therm5 b_cal_vcm0 b_cal_vcm1 b_cal_vcm2 b_cal_vcm3 b_cal_vcm4 b_cal_vcm5 b_cal_vcm6
+ b_cal_vcm7 b_cal_shift] digital_out
.model digital_out dac_bridge out_low=0 out_high=1.8 out_undef=0.9 t_rise=0.2n t_fall=0.2n

* OUTPUT CELLS
* Switch controls leave through two inverters on VDD, in place of the logic's output buffers.
XCAL_EN_1 b_cal_en c_cal_en VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_EN_2 c_cal_en CAL_EN VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_THERM0_1 b_cal_therm0 c_cal_therm0 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_THERM0_2 c_cal_therm0 CAL_THERM0 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_THERM1_1 b_cal_therm1 c_cal_therm1 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_THERM1_2 c_cal_therm1 CAL_THERM1 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_THERM2_1 b_cal_therm2 c_cal_therm2 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_THERM2_2 c_cal_therm2 CAL_THERM2 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_THERM3_1 b_cal_therm3 c_cal_therm3 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_THERM3_2 c_cal_therm3 CAL_THERM3 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_THERM4_1 b_cal_therm4 c_cal_therm4 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_THERM4_2 c_cal_therm4 CAL_THERM4 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_THERM5_1 b_cal_therm5 c_cal_therm5 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_THERM5_2 c_cal_therm5 CAL_THERM5 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_VCM0_1 b_cal_vcm0 c_cal_vcm0 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_VCM0_2 c_cal_vcm0 CAL_VCM0 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_VCM1_1 b_cal_vcm1 c_cal_vcm1 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_VCM1_2 c_cal_vcm1 CAL_VCM1 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_VCM2_1 b_cal_vcm2 c_cal_vcm2 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_VCM2_2 c_cal_vcm2 CAL_VCM2 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_VCM3_1 b_cal_vcm3 c_cal_vcm3 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_VCM3_2 c_cal_vcm3 CAL_VCM3 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_VCM4_1 b_cal_vcm4 c_cal_vcm4 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_VCM4_2 c_cal_vcm4 CAL_VCM4 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_VCM5_1 b_cal_vcm5 c_cal_vcm5 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_VCM5_2 c_cal_vcm5 CAL_VCM5 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_VCM6_1 b_cal_vcm6 c_cal_vcm6 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_VCM6_2 c_cal_vcm6 CAL_VCM6 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_VCM7_1 b_cal_vcm7 c_cal_vcm7 VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_VCM7_2 c_cal_vcm7 CAL_VCM7 VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
XCAL_SHIFT_1 b_cal_shift c_cal_shift VDD VSS inv wn=0.42 wp=0.84 $ input stage
XCAL_SHIFT_2 c_cal_shift CAL_SHIFT VDD VSS inv wn=1.26 wp=2.52 $ drives a row of switch gates
.ends digital
