ladder tap accuracy, current, power-down leakage and kick recovery

.param qhigh=59f qlow=21f $ four comparators of 6/0.6 inputs, measured at tt

* SUPPLY AND REFERENCES
VDD vdd 0 {vdd}
VREFP refpsrc 0 1.4
VREFN refnsrc 0 0.4
RREFP refpsrc refp 5
RREFN refnsrc refn 5
CREFP refp 0 100n
CREFN refn 0 100n

* POWER-DOWN
* Active to 2 us, then power-down
VPD pd 0 pwl(0 0 2u 0 2.001u {vdd})

* DEVICE UNDER TEST
* Pin ammeters, so that the 100 nF recharge stays out of the current figures
VMP refp lrefp 0
VMN refn lrefn 0
XLAD vdd 0 lrefp lrefn pd t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 ladder

* TAP LOADS
* Eight comparator reference inputs and the run to four stages on each tap
.subckt tapload T
C1 T 0 80f $ eight reference inputs, gate load without their input resistors
C2 T 0 100f $ wire to four stages
.ends tapload
XL1 t1 tapload
XL2 t2 tapload
XL3 t3 tapload
XL4 t4 tapload
XL5 t5 tapload
XL6 t6 tapload
XL7 t7 tapload
XL8 t8 tapload
XL9 t9 tapload
XL10 t10 tapload
XL11 t11 tapload
XL12 t12 tapload
XL13 t13 tapload
XL14 t14 tapload
XL15 t15 tapload

* KICK
* One strobe of four comparators on the +5/8 pair, drawn in 0.2 ns. The comparators' input
* filters spread it over about 1.2 ns, so this is the harder case. Gates on T13 take about
* three times the channel charge of those on T3.
IKICKP t13 0 pwl(0 0 1u 0 1.00005u {qhigh/0.2n} 1.0002u {qhigh/0.2n} 1.00025u 0)
IKICKN t3 0 pwl(0 0 1u 0 1.00005u {qlow/0.2n} 1.0002u {qlow/0.2n} 1.00025u 0)

.control
set num_threads=1
save t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 vmp#branch vmn#branch vdd#branch
tran 0.02n 4u 0 0.05n
let worst = 0
let k = 1
while k < 16
  let ideal = 0.4 + k*0.0625
  meas tran vt find v(t$&k) at=0.9u
  let err = abs(vt - ideal)
  if err gt worst
    let worst = err
  end
  let k = k + 1
end
let tap_error_mv = worst*1e3
meas tran iact avg vmp#branch from=0.5u to=0.9u
meas tran ipdp avg vmp#branch from=3.5u to=4u
meas tran ipdn avg vmn#branch from=3.5u to=4u
meas tran ipdd avg vdd#branch from=3.5u to=4u
let current_ua = iact*1e6
let pd_current_ua = (abs(ipdp) + abs(ipdn) + abs(ipdd))*1e6
* threshold error of the pair against its value before the kick
let thr = v(t13) - v(t3)
meas tran thr0 find thr at=0.99u
let dthr = abs(thr - thr0)
meas tran kick max dthr from=1u to=1.1u
meas tran tset when dthr=0.5m fall=last from=1u to=1.1u
meas tran kcm min v(t13) from=1u to=1.1u
meas tran v13 find v(t13) at=0.99u
let kick_mv = kick*1e3
let kick_cm_mv = (v13 - kcm)*1e3
let kick_settle_ns = (tset - 1u)*1e9
echo "tap_error_mv = $&tap_error_mv"
echo "current_ua = $&current_ua"
echo "pd_current_ua = $&pd_current_ua"
echo "kick_mv = $&kick_mv"
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_settle_ns = $&kick_settle_ns"
.endc

.end
