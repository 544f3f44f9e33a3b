stage-1 capacitor units of one mismatch sample

* SUPPLY, REFERENCES AND INPUT
VDD vdd 0 {vdd}
VRP vrefp 0 1.40
VRN vrefn 0 0.40
VCM vcm 0 0.90
VCMI vcmi 0 0.55
VINP inp 0 0.90
VINN inn 0 0.90

* SAMPLING PHASE
VP1 p1 0 {vdd}
VP1B p1b 0 0
VP1E p1e 0 {vdd}
VP2D p2d 0 0
VP1D p1d 0 {vdd}
VP1DB p1db 0 0
VOUTP outp 0 0.90
VOUTN outn 0 0.90

XDUT vdd 0 inp inn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p1e p2d p1d p1db
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac1

.control
set num_threads=1
op

* UNIT VALUES
let units = vector(20)
let k = 0
foreach unit 1 2 3 4 5 6 7 8
  let units[k] = 1e15*@c.xdut.xu{$unit}.xcp.c1[capacitance]
  let units[k + 8] = 1e15*@c.xdut.xu{$unit}.xcn.c1[capacitance]
  let positive = units[k]
  let negative = units[k + 8]
  echo "cs_p{$unit}_ff = $&positive"
  echo "cs_n{$unit}_ff = $&negative"
  let k = k + 1
end
let k = 16
foreach side p n
  foreach unit 1 2
    let units[k] = 1e15*@c.xdut.xcf{$side}{$unit}.c1[capacitance]
    let value = units[k]
    echo "cf_{$side}{$unit}_ff = $&value"
    let k = k + 1
  end
end

* SPREAD AND GAIN
* The spread is taken over units 2 to 7 of both sides, which set the steps. The end units and the
* feedback units have sizes of their own.
let level_units = vector(12)
foreach index 0 1 2 3 4 5
  let level_units[$index] = units[$index + 1]
  let level_units[$index + 6] = units[$index + 9]
end
let unit_mean_ff = mean(level_units)
let unit_sigma_pct = 100*sqrt(mean((level_units - unit_mean_ff)^2)*12/11)/unit_mean_ff
let gain_p = (units[0] + units[1] + units[2] + units[3] + units[4] + units[5] + units[6] + units[7])/(units[16] + units[17])
let gain_n = (units[8] + units[9] + units[10] + units[11] + units[12] + units[13] + units[14] + units[15])/(units[18] + units[19])
echo "unit_mean_ff = $&unit_mean_ff"
echo "unit_sigma_pct = $&unit_sigma_pct"
echo "gain_p = $&gain_p"
echo "gain_n = $&gain_n"
.endc

.end
