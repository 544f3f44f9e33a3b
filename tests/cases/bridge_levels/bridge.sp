output bridges and inverters at the supply
.include ../../../spice/digital.spice

* SUPPLY AND INPUTS
* The power-on calibration holds CAL_EN high from 1.75 to 4.15 us.
VSUP VDD_SRC 0 {vdd}
VIDD VDD_SRC VDD 0
VSS VSS 0 0
VCLK CLK 0 PULSE(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
VRST_N RST_N 0 PWL(0 0 170n 0 170.2n {vdd})
VPD PD 0 0
VW_WE W_WE 0 0
VW_ADDR0 W_ADDR0 0 0
VW_ADDR1 W_ADDR1 0 0
VW_ADDR2 W_ADDR2 0 0
VW_WDATA0 W_WDATA0 0 0
VW_WDATA1 W_WDATA1 0 0
VW_WDATA2 W_WDATA2 0 0
VW_WDATA3 W_WDATA3 0 0
VW_WDATA4 W_WDATA4 0 0
VW_WDATA5 W_WDATA5 0 0
VW_WDATA6 W_WDATA6 0 0
VW_WDATA7 W_WDATA7 0 0
VW_WDATA8 W_WDATA8 0 0
VW_WDATA9 W_WDATA9 0 0
VW_WDATA10 W_WDATA10 0 0
VW_WDATA11 W_WDATA11 0 0
VW_WDATA12 W_WDATA12 0 0
VD1_0 D1_0 0 {vdd}
VD1_1 D1_1 0 {vdd}
VD1_2 D1_2 0 {vdd}
VD1_3 D1_3 0 0
VD1_4 D1_4 0 0
VD1_5 D1_5 0 0
VD2_0 D2_0 0 {vdd}
VD2_1 D2_1 0 {vdd}
VD2_2 D2_2 0 {vdd}
VD2_3 D2_3 0 0
VD2_4 D2_4 0 0
VD2_5 D2_5 0 0
VD3_0 D3_0 0 {vdd}
VD3_1 D3_1 0 {vdd}
VD3_2 D3_2 0 {vdd}
VD3_3 D3_3 0 0
VD3_4 D3_4 0 0
VD3_5 D3_5 0 0
VD4_0 D4_0 0 {vdd}
VD4_1 D4_1 0 {vdd}
VD4_2 D4_2 0 {vdd}
VD4_3 D4_3 0 0
VD4_4 D4_4 0 0
VD4_5 D4_5 0 0
VF0 F0 0 {vdd}
VF1 F1 0 0
VF2 F2 0 0

* LOGIC AND PIN LOADS
XDIG VDD VSS CLK RST_N PD CAL_REQ W_WE W_ADDR0 W_ADDR1 W_ADDR2 W_WDATA0 W_WDATA1 W_WDATA2 W_WDATA3 W_WDATA4 W_WDATA5 W_WDATA6 W_WDATA7 W_WDATA8 W_WDATA9 W_WDATA10 W_WDATA11 W_WDATA12 D1_0 D1_1 D1_2 D1_3 D1_4 D1_5 D2_0 D2_1 D2_2 D2_3 D2_4 D2_5 D3_0 D3_1 D3_2 D3_3 D3_4 D3_5 D4_0 D4_1 D4_2 D4_3 D4_4 D4_5 F0 F1 F2 CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE_VALID CAL_DONE W_RDATA0 W_RDATA1 W_RDATA2 W_RDATA3 W_RDATA4 W_RDATA5 W_RDATA6 W_RDATA7 W_RDATA8 W_RDATA9 W_RDATA10 W_RDATA11 W_RDATA12 CAL_EN CAL_THERM0 CAL_THERM1 CAL_THERM2 CAL_THERM3 CAL_THERM4 CAL_THERM5 CAL_VCM0 CAL_VCM1 CAL_VCM2 CAL_VCM3 CAL_VCM4 CAL_VCM5 CAL_VCM6 CAL_VCM7 CAL_SHIFT digital
CCAL_REQ CAL_REQ 0 5f
CCODE0 CODE0 0 5f
CCODE1 CODE1 0 5f
CCODE2 CODE2 0 5f
CCODE3 CODE3 0 5f
CCODE4 CODE4 0 5f
CCODE5 CODE5 0 5f
CCODE6 CODE6 0 5f
CCODE7 CODE7 0 5f
CCODE8 CODE8 0 5f
CCODE9 CODE9 0 5f
CCODE_VALID CODE_VALID 0 5f
CCAL_DONE CAL_DONE 0 5f
CW_RDATA0 W_RDATA0 0 5f
CW_RDATA1 W_RDATA1 0 5f
CW_RDATA2 W_RDATA2 0 5f
CW_RDATA3 W_RDATA3 0 5f
CW_RDATA4 W_RDATA4 0 5f
CW_RDATA5 W_RDATA5 0 5f
CW_RDATA6 W_RDATA6 0 5f
CW_RDATA7 W_RDATA7 0 5f
CW_RDATA8 W_RDATA8 0 5f
CW_RDATA9 W_RDATA9 0 5f
CW_RDATA10 W_RDATA10 0 5f
CW_RDATA11 W_RDATA11 0 5f
CW_RDATA12 W_RDATA12 0 5f
CCAL_EN CAL_EN 0 5f
CCAL_THERM0 CAL_THERM0 0 5f
CCAL_THERM1 CAL_THERM1 0 5f
CCAL_THERM2 CAL_THERM2 0 5f
CCAL_THERM3 CAL_THERM3 0 5f
CCAL_THERM4 CAL_THERM4 0 5f
CCAL_THERM5 CAL_THERM5 0 5f
CCAL_VCM0 CAL_VCM0 0 5f
CCAL_VCM1 CAL_VCM1 0 5f
CCAL_VCM2 CAL_VCM2 0 5f
CCAL_VCM3 CAL_VCM3 0 5f
CCAL_VCM4 CAL_VCM4 0 5f
CCAL_VCM5 CAL_VCM5 0 5f
CCAL_VCM6 CAL_VCM6 0 5f
CCAL_VCM7 CAL_VCM7 0 5f
CCAL_SHIFT CAL_SHIFT 0 5f

* ONE INVERTER ALONE
* Input at the old fixed bridge level and at VDD
VIA VDDA 0 {vdd}
VINA INA 0 1.8
XIA INA OUTA VDDA 0 inv
VIB VDDB 0 {vdd}
VINB INB 0 {vdd}
XIB INB OUTB VDDB 0 inv

.control
set num_threads=1
save v(VDD) v(CAL_EN) v(xdig.b_cal_en) i(vidd) i(via) i(vib)
tran 0.5n 4.6u
meas tran vdd_v find v(VDD) at=3u
meas tran bridge_high_v find v(xdig.b_cal_en) at=3u
meas tran cal_en_v find v(CAL_EN) at=3u
meas tran cal_start_s when v(CAL_EN)=0.9 rise=1
meas tran i_vdd avg i(vidd) from=2.2u to=4.0u
meas tran i_inv_old avg i(via) from=2.2u to=4.0u
meas tran i_inv_new avg i(vib) from=2.2u to=4.0u
let inverter_old_na = -i_inv_old * 1e9
let inverter_new_na = -i_inv_new * 1e9
let output_cells_ua = i_vdd * 1e6
print inverter_old_na inverter_new_na output_cells_ua
.endc
.end
