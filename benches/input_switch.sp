stage-1 input switch resistance across the input range
* In the third sampling phase the input ramps from 0.4 V to 1.4 V in 10 ns. One unit's switch resistance is its
* drain-source voltage over its current, and the eight units in parallel give the resistance seen from the pin.
* The source has the host's 200 Ohm, and the clock generator switches the array as in the converter.
VSUP VDD 0 {vdd}
VRP VREFP 0 1.40
VRN VREFN 0 0.40
VCMS VCM 0 0.90
VCMI VCMI 0 0.55
VCK clk_source 0 pulse(0 {vdd} 0 0.2n 0.2n 49.8n 100n)
RCK clk_source CLK 50
VPD PD 0 0
XCLK VDD 0 CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB STR1 STR2 PDH clockgen
CWP1 P1 0 340f $ wire and stages 2 to 4, lumped
CWP1B P1B 0 340f
CWP1E P1E 0 340f
CWP1D P1D 0 340f
CWP1DB P1DB 0 340f
CWP2D P2D 0 340f
VIN in_source 0 pwl(0 0.4 220n 0.4 230n 1.4 240n 1.4)
RIN in_source INP 200
VINN inn_source 0 0.9
RINN inn_source INN 200
XDUT VDD 0 INP INN VREFP VREFN VCM VCMI SUMP SUMN OUTP OUTN P1 P1B P1E P2D P1D P1DB 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac1
CLP OUTP 0 300f $ stands for the amplifier's output
CLN OUTN 0 300f

.tran 0.1n 245n
.control
set num_threads=1
save v(inp) v(xdut.xu2.bp) @m.xdut.xu2.xp.xminp.msky130_fd_pr__nfet_01v8[id]
run
let unit_current = @m.xdut.xu2.xp.xminp.msky130_fd_pr__nfet_01v8[id]
let unit_ohm = abs(v(xdut.xu2.bp) - v(inp)) / (abs(unit_current) + 1e-12)
meas tran unit_ohm_worst max unit_ohm from=220.5n to=229.5n
meas tran unit_current_least min unit_current from=220.5n to=229.5n
meas tran unit_ohm_best min unit_ohm from=220.5n to=229.5n
let worst = unit_ohm_worst / 8
echo "input_switch_ohm = $&worst"
.endc
