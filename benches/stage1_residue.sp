stage-1 residue: static transfer, settling, amplifier noise and summing-node capacitance
.include ../spice/stage2.spice

* SUPPLY, BIAS AND REFERENCES
VDD vdd 0 {vdd}
VPD pd 0 0
VPDH pdh 0 0
XBIAS vdd 0 pd ib1 ib2 ib3 ib4 vcmi bias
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
* The DC analyses see the amplification phase. ngspice starts a transient from the sources' DC values,
* so before the settling runs the .control block moves them to the end of sampling. The edges follow
* the clock generator at tt: the top plates open 0.5 ns before P1 falls, P2 rises 1.6 ns after it, and
* the DAC switches close 2 ns after P2.
VP1E p1e 0 dc 0 pwl(0 {vdd} 0.5n {vdd} 0.8n 0)
VP1 p1 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
VP1B p1b 0 dc {vdd} pwl(0 0 1n 0 1.3n {vdd})
VP1D p1d 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
VP1DB p1db 0 dc {vdd} pwl(0 0 1n 0 1.3n {vdd})
VP2 p2 0 dc {vdd} pwl(0 0 2.6n 0 2.9n {vdd})
VP2B p2b 0 dc 0 pwl(0 {vdd} 2.6n {vdd} 2.9n 0)
VP2D p2d 0 dc {vdd} pwl(0 0 4.6n 0 4.9n {vdd})

* INPUT AND DECISIONS
* Set from the .control block; the DC analyses take level 0, three comparators high.
VINP inp_source 0 0.9
RINP inp_source inp 200
VINN inn_source 0 0.9
RINN inn_source inn 200
VQ1 q1 0 {vdd}
VQ2 q2 0 {vdd}
VQ3 q3 0 {vdd}
VQ4 q4 0 0
VQ5 q5 0 0
VQ6 q6 0 0

* STAGE 1
XMDAC vdd 0 inp inn vrefp vrefn vcm vcmi sump sumn outp outn p1 p1b p1e p2d p1d p1db q1 q2 q3 q4 q5 q6
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 mdac1
XOTA vdd 0 sumn sump outp outn vcm ib1 p1d p1db p2 p2b pdh pd ota1

* LOAD
* Stage 2 samples the residue throughout, with its comparators in reset.
XNEXT vdd 0 outp outn vrefp vrefn vcm vcmi nop non ib2 vdd 0 vdd 0 vdd 0 vdd 0 pdh pd 0
+ t3 t5 t7 t9 t11 t13 d0 d1 d2 d3 d4 d5 stage2
VT3 t3 0 0.5875
VT5 t5 0 0.7125
VT7 t7 0 0.8375
VT9 t9 0 0.9625
VT11 t11 0 1.0875
VT13 t13 0 1.2125
CNOP nop 0 100f $ stage after next, lumped
CNON non 0 100f

* COMMON-MODE LOOPS AT THEIR STEADY STATE
* The held CMFB capacitors float at DC. These servos give them the charge that the switched
* capacitors leave after many cycles, and the inductors keep them out of the other analyses.
BC1 c1_source 0 v = v(xota.vbn) + 0.5*(v(xota.s1a) + v(xota.s1b)) - v(xota.vxref)
LC1 c1_source xota.cmc1 1e12
BC2 c2_source 0 v = v(ib1) + 0.5*(v(xota.s2a) + v(xota.s2b)) - v(vcm)
LC2 c2_source xota.cmc2 1e12
.nodeset v(outp)=0.9 v(outn)=0.9 v(xota.xa)=0.73 v(xota.xb)=0.73 v(xota.cmc1)=0.76 v(xota.cmc2)=0.64

* SAMPLED CHARGE
* The summing nodes float at DC. A current source on each gives it net times 1e5 per second times the
* charge by which its capacitors (fF, set from the .control block) miss the charge that sampling left
* for the residue x, from level 0. Every branch then has the same admittance ratio at all frequencies,
* so the noise analysis (net 1) sees the noise gain of the capacitors, and a transient with net at 1e4
* settles on the static residue. The settling transients set net to 0.
VX x 0 dc 0 ac 1 pwl(0 0 80n 0 85n 0.25 150n 0.25 155n 0.5 220n 0.5 225n 0.75 290n 0.75 295n 1 360n 1
+ 365n 1.5 430n 1.5 435n 2 500n 2 505n -0.25 570n -0.25 575n -0.5 640n -0.5 645n -0.75 710n -0.75
+ 715n -1 780n -1 785n -1.5 850n -1.5 855n -2 920n -2)
VNET net 0 1
VKP1 kp1 0 50
VKN1 kn1 0 50
VKP2 kp2 0 50
VKN2 kn2 0 50
VKP3 kp3 0 50
VKN3 kn3 0 50
VKP4 kp4 0 50
VKN4 kn4 0 50
VKP5 kp5 0 50
VKN5 kn5 0 50
VKP6 kp6 0 50
VKN6 kn6 0 50
VKP7 kp7 0 50
VKN7 kn7 0 50
VKP8 kp8 0 50
VKN8 kn8 0 50
VKSP ksp 0 400 $ sampling capacitance of each side, fF
VKSN ksn 0 400
VKFP kfp 0 100 $ feedback capacitance of each side, fF
VKFN kfn 0 100
BQP 0 sump i = 1e-10*v(net)*(v(ksp)*(v(vcmi) - 0.9 - v(x)/8) + v(kfp)*(v(vcmi) - v(vcm) - v(sump) +
+ v(outp)) - v(kp1)*(v(sump) - v(xmdac.xu1.bp)) - v(kp2)*(v(sump) - v(xmdac.xu2.bp)) -
+ v(kp3)*(v(sump) - v(xmdac.xu3.bp)) - v(kp4)*(v(sump) - v(xmdac.xu4.bp)) - v(kp5)*(v(sump) -
+ v(xmdac.xu5.bp)) - v(kp6)*(v(sump) - v(xmdac.xu6.bp)) - v(kp7)*(v(sump) -
+ v(xmdac.xu7.bp)) - v(kp8)*(v(sump) - v(xmdac.xu8.bp)))
BQN 0 sumn i = 1e-10*v(net)*(v(ksn)*(v(vcmi) - 0.9 + v(x)/8) + v(kfn)*(v(vcmi) - v(vcm) - v(sumn) +
+ v(outn)) - v(kn1)*(v(sumn) - v(xmdac.xu1.bn)) - v(kn2)*(v(sumn) - v(xmdac.xu2.bn)) -
+ v(kn3)*(v(sumn) - v(xmdac.xu3.bn)) - v(kn4)*(v(sumn) - v(xmdac.xu4.bn)) - v(kn5)*(v(sumn) -
+ v(xmdac.xu5.bn)) - v(kn6)*(v(sumn) - v(xmdac.xu6.bn)) - v(kn7)*(v(sumn) -
+ v(xmdac.xu7.bn)) - v(kn8)*(v(sumn) - v(xmdac.xu8.bn)))

* BOOTSTRAP AT THE START OF A TRANSIENT
* A transient starts in sampling, where each bootstrap capacitor floats at DC. For the operating
* point a 100 Ohm source holds its top plate 1.6 V above the input, and lets go by 0.2 ns. The DC
* analyses leave it off.
VBOOT boot 0 dc 0 pwl(0 1 0.1n 1 0.2n 0)
BBP 0 xmdac.xbootp.ct i = 0.01*v(boot)*(v(inp) + 1.6 - v(xmdac.xbootp.ct))
BBN 0 xmdac.xbootn.ct i = 0.01*v(boot)*(v(inn) + 1.6 - v(xmdac.xbootn.ct))

* SUMMING-NODE PROBE
* For the capacitance the outputs are held at AC ground and a differential current goes into the
* summing nodes.
CHP outp 0 1e-18
CHN outn 0 1e-18
IPP 0 sump dc 0 ac 0
IPN 0 sumn dc 0 ac 0

.control
set num_threads=1

* CAPACITORS
let cs_p = vector(8)
let cs_n = vector(8)
foreach unit 1 2 3 4 5 6 7 8
  let k = $unit - 1
  let cs_p[k] = @c.xmdac.xu{$unit}.xcp.c1[capacitance]
  let cs_n[k] = @c.xmdac.xu{$unit}.xcn.c1[capacitance]
  let value = 1e15*cs_p[k]
  alter vkp{$unit} dc = $&value
  let value = 1e15*cs_n[k]
  alter vkn{$unit} dc = $&value
end
let cf_p = @c.xmdac.xcfp1.c1[capacitance] + @c.xmdac.xcfp2.c1[capacitance]
let cf_n = @c.xmdac.xcfn1.c1[capacitance] + @c.xmdac.xcfn2.c1[capacitance]
let value = 8e15*mean(cs_p)
alter vksp dc = $&value
let value = 8e15*mean(cs_n)
alter vksn dc = $&value
let value = 1e15*cf_p
alter vkfp dc = $&value
let value = 1e15*cf_n
alter vkfn dc = $&value
let gain = 8*mean(cs_p)/cf_p

* AMPLIFIER NOISE
* Output noise at a zero residue, integrated over the closed loop's whole band and divided by the
* stage gain: the amplifier, the DAC switches and the bias, but not the sampled kT/C.
noise v(outp, outn) vx dec 10 1k 10g
setplot noise2
let amplifier_noise_v = onoise_total/const.gain
echo "amplifier_noise_v = $&amplifier_noise_v"

* SUMMING-NODE CAPACITANCE
* What each summing node carries besides the array, at 10 MHz, in the mean of the two sides.
alter chp capacitance = 1
alter chn capacitance = 1
alter ipp acmag = 1
alter ipn acmag = 1
alter ipn acphase = 180
alter vx acmag = 0
ac lin 1 10meg 10meg
let total_p = imag(1/v(sump))/(2*pi*10e6)
let total_n = imag(-1/v(sumn))/(2*pi*10e6)
let summing_parasitic_ff = 1e15*(0.5*(total_p + total_n) - 4*mean(const.cs_p) - 4*mean(const.cs_n) - 0.5*(const.cf_p + const.cf_n))
echo "summing_parasitic_ff = $&summing_parasitic_ff"
alter chp capacitance = 1e-18
alter chn capacitance = 1e-18
alter ipp acmag = 0
alter ipn acmag = 0

* STATIC TRANSFER
* Newton's method gets lost in the DC analysis of this loop away from a zero residue at the slow
* corners, so the static residues come from a transient instead. With net at 1e4 the charge sources
* pull each summing node to the sampled charge within about 1 ns, and x steps through the residues
* 0, 0.25, 0.5, 0.75, 1, 1.5, 2, -0.25, -0.5, -0.75, -1, -1.5 and -2 V, 70 ns each. The phase and
* bootstrap sources run their first 5 ns, which the first, longer step absorbs. Level 0 puts units 1
* to 4 of the P side on VREFP, so the residue is 4 input.
* The levels beyond 1 V carry the transfer past full scale. An input of 1.1 V leaves an ideal residue
* of about 1.31 V, which the back end amplifies to beyond 2 V, and at 2 V both amplifiers are at
* or near their clipped swing.
save outp outn
alter vnet dc = 1e4
tran 0.5n 920n 0 10n
let residue = v(outp) - v(outn)
let bottom_p = 0.4 + (vector(8) lt 4)
let bottom_n = 1.8 - bottom_p
* compose reads a list of bare negative numbers as one difference, so they are bracketed.
compose levels values (-2) (-1.5) (-1) (-0.75) (-0.5) (-0.25) 0 0.25 0.5 0.75 1 1.5 2
compose plateau values 12 11 10 9 8 7 0 1 2 3 4 5 6
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12
  let input = levels[$index]/4
  let ideal = 8*mean(const.cs_p*(0.9 + input/2 - bottom_p))/const.cf_p - 8*mean(const.cs_n*(0.9 - input/2 - bottom_n))/const.cf_n
  let at = 79.5n + 70n*plateau[$index]
  meas tran settled find residue at=$&at
  echo "static_ideal_{$index}_v = $&ideal"
  echo "static_settled_{$index}_v = $&settled"
end

* SETTLING
* Residues of -1, -0.5, +0.5 and +1 V from the shorted outputs, each with the DAC level that the
* converter would pair with it (inputs -1, -0.375, +0.375 and +1 V, comparators high 0, 2, 4, 6).
* The error is the residue 45 ns after P2 rises less the residue 73 ns after it.
setplot const
let supply = @vdd[dc]
alter vnet dc = 0
alter vboot dc = 1
alter vp1e dc = $&supply
alter vp1 dc = $&supply
alter vp1b dc = 0
alter vp1d dc = $&supply
alter vp1db dc = 0
alter vp2 dc = 0
alter vp2b dc = $&supply
alter vp2d dc = 0
* The transients run at a relative tolerance of 1e-3, which halves their time points and moves the
* residues by up to a few tenths of a millivolt, about a hundredth of an LSB at the stage output.
option reltol=1e-3
compose thermometer values 0 2 4 6
compose shifted values 0 0.5 1.5 2
foreach index 0 1 2 3
  setplot const
  let high = thermometer[$index]
  let step = shifted[$index] - 1
  let input = (step + high - 3)/4
  let vinp = 0.9 + input/2
  let vinn = 0.9 - input/2
  alter vinp dc = $&vinp
  alter vinn dc = $&vinn
  foreach comparator 1 2 3 4 5 6
    let vq = ({$comparator} le high)*supply
    alter vq{$comparator} dc = $&vq
  end
  tran 0.5n 76n 0 2n
  let residue = v(outp) - v(outn)
  meas tran end_of_phase find residue at=47.75n
  meas tran settled find residue at=75.75n
  let error_mv = 1000*(end_of_phase - settled)
  echo "step_{$index}_v = $&step"
  echo "transient_settled_{$index}_v = $&settled"
  echo "error_{$index}_mv = $&error_mv"
end
.endc
.end
