ota1 input-referred offset, ten instances in amplification, operating point

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VVCM vcm_src 0 0.9
RVCM vcm_src vcm 5
CVCM vcm 0 100n

* CLOCKS, AMPLIFICATION PHASE
VPA pa 0 {vdd}
VPAB pab 0 0
VPS ps 0 0
VPSB psb 0 {vdd}
VPDH pdh 0 0
VPD pd 0 0

* NULLING LOOP
* The gates sit at VCMI and take minus the differential output, so each amplifier's output settles
* near balance and its differential input equals its offset to within 1/(1 + A). The CMFB nodes take
* the switched-capacitor loops' steady state.
.subckt nulled VDD VCM PS PSB PA PAB PDH PD
IB ibias 0 20u
XOTA VDD 0 xp xn outp outn VCM ibias PS PSB PA PAB PDH PD ota1
BSP xp 0 v = 0.55 - 0.5*(v(outp)-v(outn))
BSN xn 0 v = 0.55 + 0.5*(v(outp)-v(outn))
BC1 c1_src 0 v = v(xota.vbn) + 0.5*(v(xota.s1a)+v(xota.s1b)) - v(xota.vxref)
BC2 c2_src 0 v = v(ibias) + 0.5*(v(xota.s2a)+v(xota.s2b)) - v(VCM)
LC1 c1_src xota.cmc1 1e12
LC2 c2_src xota.cmc2 1e12
* Typical levels as a first guess: from them Newton converges in about 15 iterations, against some
* 2,000 of gmin stepping from the default start.
.nodeset v(xp)=0.55 v(xn)=0.55 v(outp)=0.9 v(outn)=0.9 v(xota.xa)=0.735 v(xota.xb)=0.735
+ v(xota.fa)=0.27 v(xota.fb)=0.27 v(xota.cmc1)=0.76 v(xota.cmc2)=0.64
+ v(xota.s1a)=0.735 v(xota.s1b)=0.735 v(xota.s2a)=0.9 v(xota.s2b)=0.9
.ends nulled

X1 vdd vcm ps psb pa pab pdh pd nulled
X2 vdd vcm ps psb pa pab pdh pd nulled
X3 vdd vcm ps psb pa pab pdh pd nulled
X4 vdd vcm ps psb pa pab pdh pd nulled
X5 vdd vcm ps psb pa pab pdh pd nulled
X6 vdd vcm ps psb pa pab pdh pd nulled
X7 vdd vcm ps psb pa pab pdh pd nulled
X8 vdd vcm ps psb pa pab pdh pd nulled
X9 vdd vcm ps psb pa pab pdh pd nulled
X10 vdd vcm ps psb pa pab pdh pd nulled

* From the default start the Sparse solver found no operating point with more than four amplifiers.
.option klu

.control
set num_threads=1
op
let offsets = vector(10)
let k = 0
foreach n 1 2 3 4 5 6 7 8 9 10
  let offsets[k] = 1000*(v(x{$n}.xp) - v(x{$n}.xn))
  let value = offsets[k]
  let output = v(x{$n}.outp) - v(x{$n}.outn)
  echo "offset_x{$n}_mv = $&value"
  if abs(output) > 0.5
    echo "error: amplifier x{$n} did not settle near balance"
  end
  let k = k + 1
end
let offset_rms_mv = sqrt(mean(offsets^2))
let offset_max_mv = vecmax(abs(offsets))
echo "offset_rms_mv = $&offset_rms_mv"
echo "offset_max_mv = $&offset_max_mv"
.endc

.end
