stage-1 input switch resistance against input level, eight units in parallel

* SUPPLY, BIAS AND REFERENCES
VDD vdd 0 {vdd}
VPD pd 0 0
XBIAS vdd 0 pd ib1 ib2 ib3 ib4 vcmi bias
VIB1 vdd ib1 0
VIB2 vdd ib2 0
VIB3 vdd ib3 0
VIB4 vdd ib4 0
VRP refp_source 0 1.40
RRP refp_source vrefp 5
CRP vrefp 0 100n
VRN refn_source 0 0.40
RRN refn_source vrefn 5
CRN vrefn 0 100n
VCMS vcm_source 0 0.90
RCM vcm_source vcm 5
CCM vcm 0 100n

* PHASES
* The run starts in amplification, where the bootstrap capacitors charge, and samples from 1.5 ns.
VP2D p2d 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
VP1 p1 0 pwl(0 0 1.5n 0 1.8n {vdd})
VP1B p1b 0 pwl(0 {vdd} 1.5n {vdd} 1.8n 0)
VP1E p1e 0 pwl(0 0 1.5n 0 1.8n {vdd})
VP1D p1d 0 pwl(0 0 1.5n 0 1.8n {vdd})
VP1DB p1db 0 pwl(0 {vdd} 1.5n {vdd} 1.8n 0)

* INPUT
* The P input ramps from 0.3 V to 1.5 V in 12 ns once the switch gates have settled. A unit's
* resistance is its switch's drain-source voltage over its current.
VINP inp_source 0 pwl(0 0.3 6n 0.3 18n 1.5)
RINP inp_source inp 200
VINN inn_source 0 0.9
RINN inn_source inn 200

* STAGE 1
* The amplifier holds the outputs at the common mode while the MDAC samples. The summing nodes float
* in amplification, so a source holds them on VCMI for the operating point and lets go at once
* (ngspice takes a source's DC value for the operating point of a transient).
XDUT vdd 0 inp inn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p1e p2d p1d p1db 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac1
VOUTP outp vcm 0
VOUTN outn vcm 0
VHOLD hold 0 dc 1 pwl(0 0)
BHP 0 sump i = 1e-3*v(hold)*(v(vcmi) - v(sump))
BHN 0 sumn i = 1e-3*v(hold)*(v(vcmi) - v(sumn))

.control
set num_threads=1
save inp xdut.xu2.bp @m.xdut.xu2.xp.xminp.msky130_fd_pr__nfet_01v8[id]
tran 0.1n 18n 0 1n
* A switch that hardly conducts can still carry charge against its drop early in the ramp, which made the
* ratio negative. Magnitudes keep such a switch's resistance large and positive, as in input_switch.
let unit_ohm = abs(v(inp) - v(xdut.xu2.bp))/(abs(@m.xdut.xu2.xp.xminp.msky130_fd_pr__nfet_01v8[id]) + 1e-12)
foreach index 0 1 2 3 4 5 6 7 8 9 10
  let level = 0.4 + $index/10
  meas tran when_{$index} when v(inp)=$&level from=6n
  let at = when_{$index}
  meas tran unit_{$index} find unit_ohm at=$&at
  let level_v = level
  let switch_ohm = unit_{$index}/8
  echo "input_{$index}_v = $&level_v"
  echo "switch_{$index}_ohm = $&switch_ohm"
end
rusage totiter traniter tranpoints time
.endc
.end
