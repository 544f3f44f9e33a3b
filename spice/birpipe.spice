.subckt birpipe VDD VSS INP INN VREFP VREFN VCM CLK PD RST_N CAL_REQ
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE_VALID CAL_DONE W_WE W_ADDR0 W_ADDR1 W_ADDR2
+ W_WDATA0 W_WDATA1 W_WDATA2 W_WDATA3 W_WDATA4 W_WDATA5 W_WDATA6 W_WDATA7 W_WDATA8 W_WDATA9 W_WDATA10 W_WDATA11 W_WDATA12
+ W_RDATA0 W_RDATA1 W_RDATA2 W_RDATA3 W_RDATA4 W_RDATA5 W_RDATA6 W_RDATA7 W_RDATA8 W_RDATA9 W_RDATA10 W_RDATA11 W_RDATA12
XCORE VDD VSS INP INN VREFP VREFN VCM CLK PD
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5 D4_0 D4_1 D4_2 D4_3 D4_4 D4_5 F0 F1 F2
+ CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3 CAL_THERM4 CAL_THERM5 CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7 CAL_SHIFT core
XDIG VDD VSS CLK RST_N PD CAL_REQ W_WE W_ADDR0 W_ADDR1 W_ADDR2
+ W_WDATA0 W_WDATA1 W_WDATA2 W_WDATA3 W_WDATA4 W_WDATA5 W_WDATA6 W_WDATA7 W_WDATA8 W_WDATA9 W_WDATA10 W_WDATA11 W_WDATA12
+ D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5 D4_0 D4_1 D4_2 D4_3 D4_4 D4_5 F0 F1 F2
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE_VALID CAL_DONE
+ W_RDATA0 W_RDATA1 W_RDATA2 W_RDATA3 W_RDATA4 W_RDATA5 W_RDATA6 W_RDATA7 W_RDATA8 W_RDATA9 W_RDATA10 W_RDATA11 W_RDATA12
+ CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3 CAL_THERM4 CAL_THERM5 CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7 CAL_SHIFT digital
.ends birpipe
