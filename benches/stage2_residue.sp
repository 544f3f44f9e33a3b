stage-2 residue: static transfer, settling, amplifier noise and summing-node capacitance
.include ../spice/stage2.spice

* SUPPLY, BIAS AND REFERENCES
VDD vdd 0 {vdd}
VPD pd 0 0
VPDH pdh 0 0
XBIAS vdd 0 pd ib1 ib2 ib3 ib4 vcmi bias
VIB1 vdd ib1 0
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
* As in the stage-1 deck, with the sampling phase (P2 in the converter) called PS and the
* amplification phase PA. The DC analyses see amplification, and the .control block moves the DC
* values to the end of sampling before the settling runs.
VPSE pse 0 dc 0 pwl(0 {vdd} 0.5n {vdd} 0.8n 0)
VPS ps 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
VPSB psb 0 dc {vdd} pwl(0 0 1n 0 1.3n {vdd})
VPSD psd 0 dc 0 pwl(0 {vdd} 1n {vdd} 1.3n 0)
VPSDB psdb 0 dc {vdd} pwl(0 0 1n 0 1.3n {vdd})
VPA pa 0 dc {vdd} pwl(0 0 2.6n 0 2.9n {vdd})
VPAB pab 0 dc 0 pwl(0 {vdd} 2.6n {vdd} 2.9n 0)
VPAD pad 0 dc {vdd} pwl(0 0 4.6n 0 4.9n {vdd})

* INPUT AND DECISIONS
* The 200 Ohm sources stand for stage 1's output. Set from the .control block; the DC analyses take
* level 0, three comparators high.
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
VQB1 qb1 0 0
VQB2 qb2 0 0
VQB3 qb3 0 0
VQB4 qb4 0 {vdd}
VQB5 qb5 0 {vdd}
VQB6 qb6 0 {vdd}

* STAGE 2
XMDAC vdd 0 inp inn vrefp vrefn vcmi sump sumn outp outn ps psb pse pad psd psdb
+ q1 q2 q3 q4 q5 q6 qb1 qb2 qb3 qb4 qb5 qb6 mdac2
XOTA vdd 0 sumn sump outp outn vcm ib2 psd psdb pa pab pdh pd ota2

* LOAD
* Stage 3 samples the residue throughout, with its comparators in reset.
XNEXT vdd 0 outp outn vrefp vrefn vcm vcmi nop non ib3 vdd 0 vdd 0 vdd 0 vdd 0 pdh pd 0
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
BC2 c2_source 0 v = v(ib2) + 0.5*(v(xota.s2a) + v(xota.s2b)) - v(vcm)
LC2 c2_source xota.cmc2 1e12
.nodeset v(outp)=0.9 v(outn)=0.9 v(xota.xa)=0.74 v(xota.xb)=0.74 v(xota.cmc1)=0.77 v(xota.cmc2)=0.65

* SAMPLED CHARGE
* As in the stage-1 deck: a current source on each summing node gives it net times 1e5 per second
* times the charge by which its capacitors (fF, set from the .control block) miss the charge that
* sampling left for the residue x, from level 0.
VX x 0 dc 0 ac 1 pwl(0 0 80n 0 85n 0.25 150n 0.25 155n 0.5 220n 0.5 225n 0.75 290n 0.75 295n 1 360n 1
+ 365n 1.5 430n 1.5 435n 2 500n 2 505n -0.25 570n -0.25 575n -0.5 640n -0.5 645n -0.75 710n -0.75
+ 715n -1 780n -1 785n -1.5 850n -1.5 855n -2 920n -2)
VNET net 0 1
VKP1 kp1 0 12.5
VKN1 kn1 0 12.5
VKP2 kp2 0 12.5
VKN2 kn2 0 12.5
VKP3 kp3 0 12.5
VKN3 kn3 0 12.5
VKP4 kp4 0 12.5
VKN4 kn4 0 12.5
VKP5 kp5 0 12.5
VKN5 kn5 0 12.5
VKP6 kp6 0 12.5
VKN6 kn6 0 12.5
VKP7 kp7 0 12.5
VKN7 kn7 0 12.5
VKP8 kp8 0 12.5
VKN8 kn8 0 12.5
VKSP ksp 0 100 $ sampling capacitance of each side, fF
VKSN ksn 0 100
VKFP kfp 0 25 $ feedback capacitance of each side, fF
VKFN kfn 0 25
BQP 0 sump i = 1e-10*v(net)*(v(ksp)*(v(vcmi) - 0.9 - v(x)/8) + v(kfp)*(v(vcmi) - v(vcm) - v(sump) +
+ v(outp)) - v(kp1)*(v(sump) - v(xmdac.xu1.bp)) - v(kp2)*(v(sump) - v(xmdac.xu2.xc.bp)) -
+ v(kp3)*(v(sump) - v(xmdac.xu3.xc.bp)) - v(kp4)*(v(sump) - v(xmdac.xu4.xc.bp)) - v(kp5)*(v(sump) -
+ v(xmdac.xu5.xc.bp)) - v(kp6)*(v(sump) - v(xmdac.xu6.xc.bp)) - v(kp7)*(v(sump) -
+ v(xmdac.xu7.xc.bp)) - v(kp8)*(v(sump) - v(xmdac.xu8.bp)))
BQN 0 sumn i = 1e-10*v(net)*(v(ksn)*(v(vcmi) - 0.9 + v(x)/8) + v(kfn)*(v(vcmi) - v(vcm) - v(sumn) +
+ v(outn)) - v(kn1)*(v(sumn) - v(xmdac.xu1.bn)) - v(kn2)*(v(sumn) - v(xmdac.xu2.xc.bn)) -
+ v(kn3)*(v(sumn) - v(xmdac.xu3.xc.bn)) - v(kn4)*(v(sumn) - v(xmdac.xu4.xc.bn)) - v(kn5)*(v(sumn) -
+ v(xmdac.xu5.xc.bn)) - v(kn6)*(v(sumn) - v(xmdac.xu6.xc.bn)) - v(kn7)*(v(sumn) -
+ v(xmdac.xu7.xc.bn)) - v(kn8)*(v(sumn) - v(xmdac.xu8.bn)))

* SUMMING-NODE PROBE
CHP outp 0 1e-18
CHN outn 0 1e-18
IPP 0 sump dc 0 ac 0
IPN 0 sumn dc 0 ac 0

.control
set num_threads=1

* CAPACITORS
let cs_p = vector(8)
let cs_n = vector(8)
let cs_p[0] = @c.xmdac.xu1.xcp.c1[capacitance]
let cs_n[0] = @c.xmdac.xu1.xcn.c1[capacitance]
foreach unit 2 3 4 5 6 7
  let k = $unit - 1
  let cs_p[k] = @c.xmdac.xu{$unit}.xc.xcp.c1[capacitance]
  let cs_n[k] = @c.xmdac.xu{$unit}.xc.xcn.c1[capacitance]
end
let cs_p[7] = @c.xmdac.xu8.xcp.c1[capacitance]
let cs_n[7] = @c.xmdac.xu8.xcn.c1[capacitance]
foreach unit 1 2 3 4 5 6 7 8
  let k = $unit - 1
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
* As in the stage-1 deck, from a transient in which x steps through the residues 0, 0.25, 0.5, 0.75,
* 1, 1.5, 2, -0.25, -0.5, -0.75, -1, -1.5 and -2 V, 70 ns each, with net at 1e4.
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
* The error is the residue 45 ns after PA rises less the residue 73 ns after it.
setplot const
let supply = @vdd[dc]
alter vnet dc = 0
alter vpse dc = $&supply
alter vps dc = $&supply
alter vpsb dc = 0
alter vpsd dc = $&supply
alter vpsdb dc = 0
alter vpa dc = 0
alter vpab dc = $&supply
alter vpad dc = 0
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
    let vq = supply - vq
    alter vqb{$comparator} dc = $&vq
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
