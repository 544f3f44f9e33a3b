comparator decision time, polarity and kickback at 5 mV overdrive

.param thr=0.625
.param od=5m
.param vcm=0.9

* SUPPLY AND CLOCK
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
RCLK clksrc clk 50

* THRESHOLD TAPS
* Each reference pin sees the ladder's tap resistance.
VREFP refpsrc 0 {vcm+thr/2}
VREFN refnsrc 0 {vcm-thr/2}
RREFP refpsrc refp 1k
RREFN refnsrc refn 1k
CREFP refp 0 10f $ wire
CREFN refn 0 10f $ wire

* SIGNAL
* Overdrive alternates sign every cycle and changes mid-reset, so every decision toggles Q.
VDIF dif 0 pwl(0 {-od} 85n {-od} 85.1n {od} 185n {od} 185.1n {-od} 285n {-od} 285.1n {od}
+ 385n {od} 385.1n {-od} 485n {-od} 485.1n {od})
BINP inpsrc 0 v={vcm+(thr+v(dif))/2}
BINN innsrc 0 v={vcm-(thr+v(dif))/2}
RINP inpsrc inp 200
RINN innsrc inn 200

* DEVICE UNDER TEST
XCMP vdd 0 inp inn refp refn clk q qb comparator

* OUTPUT LOAD
* Next-stage gates and a digital input on each output
CQ q 0 12f
CQB qb 0 12f

.control
set num_threads=1
let worst = 0
let wrong = 0
let kick = 0
let qkick = 0
foreach threshold 0.625 0.125 -0.125 -0.625
  alterparam thr = $threshold
  reset
  save clk q qb refp refn refpsrc vdd
  tran 50p 560n
  let vh = 0.5*v(vdd)[0]
  let ref0 = v(refp)[0]
  let refn0 = v(refn)[0]
  * decisions at the clock edges of cycles 2 to 6
  let k = 1
  while k < 6
    let tk = 10n + k*100n - 1n
    meas tran dq trig v(clk) val=$&vh td=$&tk rise=1 targ v(q) val=$&vh td=$&tk cross=1
    meas tran dqb trig v(clk) val=$&vh td=$&tk rise=1 targ v(qb) val=$&vh td=$&tk cross=1
    let tout = tk + 30n
    meas tran qend find v(q) at=$&tout
    let want = (k % 2)
    let got = qend gt vh
    if got ne want
      let wrong = wrong + 1
    end
    let dk = max(dq, dqb)
    if dk > worst
      let worst = dk
    end
    let k = k + 1
  end
  meas tran pmax max v(refp) from=5n to=560n
  meas tran pmin min v(refp) from=5n to=560n
  meas tran nmax max v(refn) from=5n to=560n
  meas tran nmin min v(refn) from=5n to=560n
  let kp = max(pmax - ref0, ref0 - pmin)
  let kn = max(nmax - refn0, refn0 - nmin)
  let kk = max(kp, kn)
  if kk > kick
    let kick = kk
  end
  * charge drawn from the tap over the decision
  let irefp = (v(refpsrc) - v(refp))/1k
  meas tran qk integ irefp from=209n to=213n
  if abs(qk) > qkick
    let qkick = abs(qk)
  end
  echo "threshold $threshold: last dq = $&dq dqb = $&dqb kick_p = $&kp kick_n = $&kn"
end
let decision_ns = worst*1e9
let correct = wrong eq 0
let kickback_mv = kick*1e3
let kick_fc = qkick*1e15
echo "decision_ns = $&decision_ns"
echo "correct = $&correct"
echo "kickback_mv = $&kickback_mv"
echo "kick_fc = $&kick_fc"
.endc

.end
