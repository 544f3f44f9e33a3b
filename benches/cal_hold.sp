stage-1 DAC levels held through amplification while the calibration controls change
* The controls change exactly on the rising CLK edge, the earliest that the logic can move them, and the
* DAC's bottom plates must keep their amplification level until P2 has fallen and stage 2 has sampled.
* Conversion 0 is ordinary (D1 = 0), 1 forces level 6 with unit 7 on VCM, 2 forces level 0 with unit 2
* on VCM, 3 forces level 1 with unit 2 on VCM, and 4 is ordinary again. The edges at 150, 250, 350 and
* 450 ns end the amplification of conversions 0 to 3.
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
VCMI VCMI 0 0.55

* CLOCK
VCK clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCK clk_source CLK 50
VPD PD 0 0
XCLK VDD 0 CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB STR1 STR2 PDH clockgen
CWP1 P1 0 340f $ wire and stages 2 to 4, lumped
CWP1B P1B 0 340f
CWP1E P1E 0 340f
CWP1D P1D 0 340f
CWP1DB P1DB 0 340f
CWP2D P2D 0 340f

* INPUT AND DECISIONS
VINP inp_source 0 0.9
RINP inp_source INP 200
VINN inn_source 0 0.9
RINN inn_source INN 200
VQ1 Q1 0 {vdd}
VQ2 Q2 0 {vdd}
VQ3 Q3 0 {vdd}

* CALIBRATION CONTROLS
VEN cal_en 0 pwl(0 0 150n 0 150.2n {vdd} 450n {vdd} 450.2n 0)
VT0 cal_therm0 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0 350n 0 350.2n {vdd} 450n {vdd} 450.2n 0)
VT1 cal_therm1 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
VT2 cal_therm2 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
VT3 cal_therm3 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
VT4 cal_therm4 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
VT5 cal_therm5 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)
VV1 cal_vcm1 0 pwl(0 0 250n 0 250.2n {vdd} 450n {vdd} 450.2n 0)
VV6 cal_vcm6 0 pwl(0 0 150n 0 150.2n {vdd} 250n {vdd} 250.2n 0)

XDUT VDD 0 INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2D P1D P1DB Q1 Q2 Q3 0 0 0
+ cal_en cal_therm0 cal_therm1 cal_therm2 cal_therm3 cal_therm4 cal_therm5
+ 0 cal_vcm1 0 0 0 0 cal_vcm6 0 mdac1
CLP OUTP 0 300f $ stands for the amplifier's output
CLN OUTN 0 300f
RSP SUMP VCMI 1g $ DC path for the summing nodes, which float in amplification
RSN SUMN VCMI 1g

.tran 0.1n 460n
.control
set num_threads=1
save P2 xdut.xu2.bp xdut.xu2.bn xdut.xu3.bp xdut.xu3.bn xdut.xu4.bp xdut.xu4.bn xdut.xu5.bp xdut.xu5.bn
+ xdut.xu6.bp xdut.xu6.bn xdut.xu7.bp xdut.xu7.bn
run

* HOLD
* Each unit's differential bottom plate 5 ns before the edge against its value when P2 has fallen.
foreach unit 2 3 4 5 6 7
  let plate{$unit} = v(xdut.xu{$unit}.bp) - v(xdut.xu{$unit}.bn)
end
let worst = 0
foreach edge 150e-9 250e-9 350e-9 450e-9
  let before = $edge - 5e-9
  meas tran p2_fall when v(P2)=0.9 fall=1 td=$&before
  foreach unit 2 3 4 5 6 7
    meas tran held find plate{$unit} at=$&before
    meas tran after find plate{$unit} at=$&p2_fall
    let moved = 1000*abs(after - held)
    if moved > worst
      let worst = moved
    end
  end
end
echo "dac_hold_mv = $&worst"
.endc
.end
