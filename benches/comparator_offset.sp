comparator input-referred offset, 27 instances on the ladder, binary search at the residue common mode

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VRP refp_source 0 1.40
RRP refp_source vrefp 5
CRP vrefp 0 100n
VRN refn_source 0 0.40
RRN refn_source vrefn 5
CRN vrefn 0 100n
VCMS vcm_source 0 0.90
RCM vcm_source vcm 5
CCM vcm 0 100n
VPD pd 0 0

* LADDER
XLAD vdd 0 vrefp vrefn pd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder
CWT3 t3 0 20f $ wire, tap bus
CWT4 t4 0 20f
CWT5 t5 0 20f
CWT7 t7 0 20f
CWT8 t8 0 20f
CWT9 t9 0 20f
CWT11 t11 0 20f
CWT12 t12 0 20f
CWT13 t13 0 20f

* STROBE
VCLK clk_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
RCLK clk_source clk 50

* SEARCH STEPS
* One step after each of the first ten decisions, 64 mV and then halved nine times. The step's
* current (in uA, into the 1 pF search capacitor) flows while the strobe is low, exactly 50 ns a
* cycle, and changes only while the strobe is high, at the clock's own breakpoints.
VRATE rate 0 pwl(0 0 10.2n 0
+ 60n 1.28 110.2n 1.28
+ 160n 0.64 210.2n 0.64
+ 260n 0.32 310.2n 0.32
+ 360n 0.16 410.2n 0.16
+ 460n 0.08 510.2n 0.08
+ 560n 0.04 610.2n 0.04
+ 660n 0.02 710.2n 0.02
+ 760n 0.01 810.2n 0.01
+ 860n 0.005 910.2n 0.005
+ 960n 0.0025 1010.2n 0.0025
+ 1060n 0)

* CHECK
* Two more decisions, 1 mV above and below the trip point found, must fall on either side. The
* comparator's memory of its last decision, a few tenths of a mV at ff_hot, can turn the smallest
* search steps, so a 0.5 mV check failed once in 324 instances.
VPROBE probe 0 pwl(0 0 910.2n 0 960n 1m 1010.2n 1m 1060n -1m)

* SEARCH LOOP
* The differential input is the threshold plus the search voltage on d, from a 200 Ohm source.
* After each decision d steps away from the side that the comparator chose.
.subckt search VDD VCM CLK STROBE RATE PROBE TP TN thr=0
BINP inp_source 0 v = v(VCM) + ({thr} + v(d) + v(PROBE))/2
BINN inn_source 0 v = v(VCM) - ({thr} + v(d) + v(PROBE))/2
RINP inp_source inp 200
RINN inn_source inn 200
XCMP VDD 0 inp inn TP TN CLK q qb comparator
CQ q 0 12f $ next-stage gates
CQB qb 0 12f
CD d 0 1p
RD d 0 1e12
BSTEP 0 d i = 1e-6*v(RATE)*(1 - v(STROBE)/v(VDD))*(1 - 2*v(q)/v(VDD))
.ends search

* STAGES 1 TO 4
XS1C1 vdd vcm clk clk_source rate probe t3 t13 search thr=-0.625
XS1C2 vdd vcm clk clk_source rate probe t5 t11 search thr=-0.375
XS1C3 vdd vcm clk clk_source rate probe t7 t9 search thr=-0.125
XS1C4 vdd vcm clk clk_source rate probe t9 t7 search thr=0.125
XS1C5 vdd vcm clk clk_source rate probe t11 t5 search thr=0.375
XS1C6 vdd vcm clk clk_source rate probe t13 t3 search thr=0.625
XS2C1 vdd vcm clk clk_source rate probe t3 t13 search thr=-0.625
XS2C2 vdd vcm clk clk_source rate probe t5 t11 search thr=-0.375
XS2C3 vdd vcm clk clk_source rate probe t7 t9 search thr=-0.125
XS2C4 vdd vcm clk clk_source rate probe t9 t7 search thr=0.125
XS2C5 vdd vcm clk clk_source rate probe t11 t5 search thr=0.375
XS2C6 vdd vcm clk clk_source rate probe t13 t3 search thr=0.625
XS3C1 vdd vcm clk clk_source rate probe t3 t13 search thr=-0.625
XS3C2 vdd vcm clk clk_source rate probe t5 t11 search thr=-0.375
XS3C3 vdd vcm clk clk_source rate probe t7 t9 search thr=-0.125
XS3C4 vdd vcm clk clk_source rate probe t9 t7 search thr=0.125
XS3C5 vdd vcm clk clk_source rate probe t11 t5 search thr=0.375
XS3C6 vdd vcm clk clk_source rate probe t13 t3 search thr=0.625
XS4C1 vdd vcm clk clk_source rate probe t3 t13 search thr=-0.625
XS4C2 vdd vcm clk clk_source rate probe t5 t11 search thr=-0.375
XS4C3 vdd vcm clk clk_source rate probe t7 t9 search thr=-0.125
XS4C4 vdd vcm clk clk_source rate probe t9 t7 search thr=0.125
XS4C5 vdd vcm clk clk_source rate probe t11 t5 search thr=0.375
XS4C6 vdd vcm clk clk_source rate probe t13 t3 search thr=0.625

* FLASH
* Thresholds without CAL_SHIFT; the selection switches are left out.
XF1 vdd vcm clk clk_source rate probe t4 t12 search thr=-0.5
XF2 vdd vcm clk clk_source rate probe t8 t8 search thr=0
XF3 vdd vcm clk clk_source rate probe t12 t4 search thr=0.5

* KLU, and the step left to the truncation error between edges
.option klu
.control
set num_threads=1
save vdd vrefp vrefn t3 t4 t5 t7 t8 t9 t11 t12 t13
save xs1c1.d xs1c1.q xs1c2.d xs1c2.q xs1c3.d xs1c3.q xs1c4.d xs1c4.q xs1c5.d xs1c5.q xs1c6.d xs1c6.q xs2c1.d xs2c1.q xs2c2.d xs2c2.q xs2c3.d xs2c3.q
save xs2c4.d xs2c4.q xs2c5.d xs2c5.q xs2c6.d xs2c6.q xs3c1.d xs3c1.q xs3c2.d xs3c2.q xs3c3.d xs3c3.q xs3c4.d xs3c4.q xs3c5.d xs3c5.q xs3c6.d xs3c6.q
save xs4c1.d xs4c1.q xs4c2.d xs4c2.q xs4c3.d xs4c3.q xs4c4.d xs4c4.q xs4c5.d xs4c5.q xs4c6.d xs4c6.q xf1.d xf1.q xf2.d xf2.q xf3.d xf3.q
tran 1n 1160n 0 10n

* OFFSETS
* Offset is the trip point less the tap pair's own difference, so the ladder's mismatch stays out.
* The threshold is the trip point itself, ladder included, for the model.
* Outside the search range the check fails and the offset reads as the range's end, 127.9 mV.
compose positive values 3 5 7 9 11 13 3 5 7 9 11 13 3 5 7 9 11 13 3 5 7 9 11 13 4 8 12
compose negative values 13 11 9 7 5 3 13 11 9 7 5 3 13 11 9 7 5 3 13 11 9 7 5 3 12 8 4
let offsets = vector(27)
let k = 0
foreach name s1c1 s1c2 s1c3 s1c4 s1c5 s1c6 s2c1 s2c2 s2c3 s2c4 s2c5 s2c6 s3c1 s3c2 s3c3 s3c4 s3c5 s3c6 s4c1 s4c2 s4c3 s4c4 s4c5 s4c6 f1 f2 f3
  let p = positive[k]
  let m = negative[k]
  meas tran dfinal find v(x{$name}.d) at=1050n
  meas tran tp find v(t$&p) at=1000n
  meas tran tn find v(t$&m) at=1000n
  meas tran above find v(x{$name}.q) at=1050n
  meas tran below find v(x{$name}.q) at=1150n
  let offsets[k] = 1000*((p - m)/16 + dfinal - (tp - tn))
  let value = offsets[k]
  let threshold = 1000*((p - m)/16 + dfinal)
  echo "offset_{$name}_mv = $&value"
  echo "threshold_{$name}_mv = $&threshold"
  let bracketed = (above gt 0.5*v(vdd)[0]) and (below lt 0.5*v(vdd)[0])
  if bracketed = 0 and abs(dfinal) < 0.127
    echo "error: comparator {$name} did not trip between the two check decisions"
  end
  let k = k + 1
end
* REFERENCE
* The ladder's current through the host's source resistance lowers VREFP - VREFN at the pins, and every
* stage's DAC and the full scale take that difference.
meas tran reference_p find v(vrefp) at=1000n
meas tran reference_n find v(vrefn) at=1000n
let reference_v = reference_p - reference_n
echo "reference_v = $&reference_v"

let offset_mean_mv = mean(offsets)
let offset_rms_mv = sqrt(mean(offsets^2))
let offset_sigma_mv = sqrt(mean((offsets - offset_mean_mv)^2)*27/26)
let offset_max_mv = vecmax(abs(offsets))
echo "offset_mean_mv = $&offset_mean_mv"
echo "offset_rms_mv = $&offset_rms_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"
echo "offset_max_mv = $&offset_max_mv"
.endc

.end
