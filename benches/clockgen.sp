clockgen phase gaps, early and late edges, strobes, power-down hold and supply current

* SUPPLY, CLOCK AND POWER-DOWN
VDD vdd 0 {vdd}
VCLK clksrc 0 pulse(0 {vdd} 20n 0.2n 0.2n 49.8n 100n)
RCLK clksrc clk 50
* Power-down to 325 ns, released with CLK low, asserted again at 1225 ns
VPD pdsrc 0 pwl(0 {vdd} 325n {vdd} 325.2n 0 1225n 0 1225.2n {vdd})
RPD pdsrc pd 50

* DEVICE UNDER TEST
XCG vdd 0 clk pd p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db str1 str2 pdh clockgen

* LOADS
* Phase lines to the switches of four stages
CP1 p1 0 1p
CP1B p1b 0 1p
CP1E p1e 0 1p
CP1EB p1eb 0 1p
CP1D p1d 0 1p
CP1DB p1db 0 1p
CP2 p2 0 1p
CP2B p2b 0 1p
CP2E p2e 0 1p
CP2EB p2eb 0 1p
CP2D p2d 0 1p
CP2DB p2db 0 1p
* Strobes: 15 and 12 comparator clocks of 15 fF and wire
CSTR1 str1 0 0.35p
CSTR2 str2 0 0.3p
* Hold line to the CMFB switches
CPDH pdh 0 0.5p

.control
set num_threads=1
save vdd clk pd p1 p1b p1e p1d p2 p2b p2e p2d str1 str2 pdh vdd#branch
tran 20p 1600n 0 50p
let vh = 0.5*v(vdd)[0]
* running cycles: CLK rises at 420 + 100k ns, k = 0..7
let gmin = 1
let gmax = 0
let early = 0
let delay = 0
let skew = 0
let k = 0
while k < 7
  let t0 = 419n + k*100n
  let t1 = t0 + 50n
  * P2 falls, then P1 rises
  meas tran p2f when v(p2)=$&vh fall=1 from=$&t0
  meas tran p1r when v(p1)=$&vh rise=1 from=$&t0
  * P1 falls, then P2 rises
  meas tran p1f when v(p1)=$&vh fall=1 from=$&t1
  meas tran p2r when v(p2)=$&vh rise=1 from=$&t1
  meas tran p1ef when v(p1e)=$&vh fall=1 from=$&t1
  meas tran p1dr when v(p1d)=$&vh rise=1 from=$&t0
  meas tran p1bf when v(p1b)=$&vh fall=1 from=$&t0
  let ga = p1r - p2f
  let gb = p2r - p1f
  let gmin = min(gmin, min(ga, gb))
  let gmax = max(gmax, max(ga, gb))
  let early = max(early, p1f - p1ef)
  let delay = max(delay, p1dr - p1r)
  let skew = max(skew, abs(p1bf - p1r))
  let k = k + 1
end
let gap_min_ns = gmin*1e9
let gap_max_ns = gmax*1e9
let early_ns = early*1e9
let delay_ns = delay*1e9
let skew_ns = skew*1e9
* a strobe must never be high together with its own phase
let both1 = (v(str1) gt vh) * (v(p1) gt vh)
let both2 = (v(str2) gt vh) * (v(p2) gt vh)
meas tran ov1 max both1 from=1n to=1600n
meas tran ov2 max both2 from=1n to=1600n
let strobe_ok = (ov1 lt 0.5) * (ov2 lt 0.5)
* no strobe while PD is held, and none before release
meas tran s1pd max v(str1) from=200n to=325n
meas tran s2pd max v(str2) from=200n to=325n
meas tran p2pd max v(p2) from=200n to=325n
meas tran p1pd min v(p1) from=200n to=325n
if s1pd gt vh
  let strobe_ok = 0
end
if s2pd gt vh
  let strobe_ok = 0
end
let pd_state_ok = (p1pd gt vh) * (p2pd lt vh)
* hold after release, in CLK cycles from the PD fall
meas tran pdf when v(pd)=$&vh fall=1
meas tran pdhf when v(pdh)=$&vh fall=1
let pdh_cycles = (pdhf - pdf)/100n
* first P2 pulse after release must be a full one
meas tran fp2r when v(p2)=$&vh rise=1 from=$&pdf
meas tran fp2f when v(p2)=$&vh fall=1 from=$&fp2r
let first_p2_ns = (fp2f - fp2r)*1e9
meas tran iavg avg vdd#branch from=420n to=1120n
let supply_ua = -iavg*1e6
* edge rate of P1 into its load
meas tran p1rt trig v(p1) val=0.18 rise=5 targ v(p1) val=1.62 rise=5
let p1_rise_ns = p1rt*1e9
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "early_ns = $&early_ns"
echo "delay_ns = $&delay_ns"
echo "skew_ns = $&skew_ns"
echo "strobe_ok = $&strobe_ok"
echo "pd_state_ok = $&pd_state_ok"
echo "pdh_cycles = $&pdh_cycles"
echo "first_p2_ns = $&first_p2_ns"
echo "p1_rise_ns = $&p1_rise_ns"
echo "supply_ua = $&supply_ua"
.endc

.end
