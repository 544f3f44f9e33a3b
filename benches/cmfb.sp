stage-1 amplifier common-mode recovery after a 300 mV upset

* Two copies of the stage-1 amplifier in its feedback network share the clocks and references, each with its
* own bias cell. In the fourth sampling phase the upset copy's outputs and first-stage outputs are held 300 mV
* above the undisturbed copy's for 5 ns, while its CMFB control nodes are held at the undisturbed copy's
* level, so each held capacitor also takes 300 mV of common-mode charge. The error is the difference between
* the copies, read at the end of each amplification.

.subckt front VDD VSS BOT VCM PD OUTP OUTN P1E P1D P1DB P2 P2B PDH
XBIAS VDD VSS PD IB1 IB2 IB3 IB4 VCMI bias
VIB2 VDD IB2 0
VIB3 VDD IB3 0
VIB4 VDD IB4 0
XOTA VDD VSS SUMN SUMP OUTP OUTN VCM IB1 P1D P1DB P2 P2B PDH PD ota1

* Zero differential input leaves every sampling unit's bottom plate at mid-reference in both phases.
XCS1P SUMP BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS2P SUMP BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS3P SUMP BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS4P SUMP BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS5P SUMP BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS6P SUMP BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS7P SUMP BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS8P SUMP BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS1N SUMN BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS2N SUMN BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS3N SUMN BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS4N SUMN BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS5N SUMN BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS6N SUMN BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS7N SUMN BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCS8N SUMN BOT sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFP1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFP2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFN1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCFN2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
CBFP OUTP VSS 10f $ bottom plates
CBFN OUTN VSS 10f
XMTP SUMP P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as in mdac1
XMTN SUMN P1E VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSHORT OUTP OUTN P1D P1DB VDD VSS tgate_lvt_2
CWSP SUMP VSS 8f $ wire
CWSN SUMN VSS 8f
CLP OUTP VSS 165f $ wire and the next stage's array and comparators, lumped
CLN OUTN VSS 165f
.ends front

* SUPPLY AND REFERENCES
VSUP VDD 0 {vdd}
VCMS vcm_source 0 0.90
RCM vcm_source VCM 5
CCM VCM 0 100n
VBOT BOT 0 0.90

* CLOCK
VCK clk_source 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
RCK clk_source CLK 50
VPD PD 0 0
XCLK VDD 0 CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB STR1 STR2 PDH clockgen
CWP1 P1 0 1p $ phase lines of the four stages, lumped
CWP1B P1B 0 1p
CWP1E P1E 0 1p
CWP1D P1D 0 1p
CWP1DB P1DB 0 1p
CWP2 P2 0 1p
CWP2B P2B 0 1p
CWPDH PDH 0 1p

* AMPLIFIERS
XREF VDD 0 BOT VCM PD RP RN P1E P1D P1DB P2 P2B PDH front
XUP VDD 0 BOT VCM PD UP UN P1E P1D P1DB P2 P2B PDH front

* UPSET
VUPSET upset 0 pwl(0 0 360n 0 360.2n 1 365n 1 365.2n 0)
.model upset_switch sw vt=0.5 vh=0 ron=20 roff=1e12
BUOP uop 0 v = v(rp) + 0.3
BUON uon 0 v = v(rn) + 0.3
BUXA uxa 0 v = v(xref.xota.xa) + 0.3
BUXB uxb 0 v = v(xref.xota.xb) + 0.3
BUC1 uc1 0 v = v(xref.xota.cmc1)
BUC2 uc2 0 v = v(xref.xota.cmc2)
SOP up uop upset 0 upset_switch
SON un uon upset 0 upset_switch
SXA xup.xota.xa uxa upset 0 upset_switch
SXB xup.xota.xb uxb upset 0 upset_switch
SC1 xup.xota.cmc1 uc1 upset 0 upset_switch
SC2 xup.xota.cmc2 uc2 upset 0 upset_switch

.option klu
.tran 1n 1370n
.control
set num_threads=1
save v(p2) v(rp) v(rn) v(up) v(un) v(xref.xota.xa) v(xref.xota.xb) v(xup.xota.xa) v(xup.xota.xb)
run
let output_shift = 500*(v(up) + v(un) - v(rp) - v(rn))
let first_shift = 500*(v(xup.xota.xa) + v(xup.xota.xb) - v(xref.xota.xa) - v(xref.xota.xb))

* END OF EACH AMPLIFICATION
* P2 falls at the end of stage 1's amplification. The upset is checked while it is held.
meas tran output_upset find output_shift at=364n
meas tran first_upset find first_shift at=364n
let t_first = 0
let t_end = 0
meas tran t_first when v(p2)=0.9 fall=1 td=370n
meas tran t_end when v(p2)=0.9 fall=10 td=370n
let at_first = t_first - 1n
let at_end = t_end - 1n
meas tran output_first find output_shift at=$&at_first
meas tran first_first find first_shift at=$&at_first
meas tran output_end find output_shift at=$&at_end
meas tran first_end find first_shift at=$&at_end
print t_first t_end output_upset first_upset output_first first_first output_end first_end
if t_end < 1.3u
  echo error: tenth amplification after the upset not found
else
  if abs(output_upset) < 250 or abs(first_upset) < 250
    echo error: the upset did not reach both stages
  else
    let worst = max(abs(output_end), abs(first_end))
    echo "output_error_mv = $&output_end"
    echo "first_stage_error_mv = $&first_end"
    echo "cm_error_mv = $&worst"
  end
end
.endc
.end
