# Converter model

The model follows a conversion through the pipeline with the parameters of one corner and mismatch seed, then
runs the same calibration and correction as rtl/birpipe_digital.sv, bit for bit. All voltages are differential.

Each parameter deck draws its own mismatch. ngspice takes the draws in the order in which it expands a deck's
instances, so the same seed gives different devices in different decks, and the model's sample shares its seed with
a converter run but not its draw.

## Stages

Stage 1 samples the input through its switch. The switch's resistance, read from the tracking table at the input
level (the negative side at the mirrored level), times each side's sampling array gives a lag, and the held input
is the input less that lag times its slope. The comparators see the input itself.

Each MDAC stage then:

- decides on its six thresholds, where a level exactly on a threshold gives 0;
- puts unit 1 on VREFP, unit 8 on VREFN and units 2 to 7 on the levels of comparators 1 to 6;
- transfers every unit's charge onto its own side's feedback capacitors, which gives the residue of an
  infinite-gain amplifier;
- closes the loop around the amplifier at the stage's feedback factor, Cf / (Cs + Cf + Cp), using the input that
  the amplifier needs to hold each output of the transfer table (the table is taken with the same capacitors);
- holds the output at the table's last point beyond its ends, which lie in the amplifier's clipping;
- adds the settling error at the residue, which is also the step, since the output starts from its reset.

The static transfer of each amplifier is taken at ideal residues of 0, +-0.25, +-0.5, +-0.75, +-1, +-1.5 and +-2 V
and interpolated linearly between them. An input of 1.1 V leaves an ideal stage-1 residue of about 1.31 V, and the
back end then takes its residue past 2 V. The last two points carry the knee and the clipped swing, so the model's
codes beyond full scale follow the transistors' own clipping. In the model bench of 2026-12-22 at 07:19 (four
corners, three samples each) the amplifiers gave:

| Corner | +-1.5 V point off the inner line | +-2 V point | Inner line at +-2 V |
|---|---|---|---|
| tt | 0.7 mV at most | 1.785 to 1.790 V | 1.87 to 2.13 V |
| ss_cold | 1.9 mV at most | 1.700 to 1.702 V | 1.87 to 2.13 V |
| ss_hot | 6.7 mV at most | 1.693 to 1.696 V | 1.87 to 2.13 V |
| ff_hot | 0.5 mV at most | 1.850 to 1.875 V | 1.87 to 2.13 V |

At ff_hot an amplifier whose offset lowers its line (1.87 V at +2 V) is only entering its clipping at the last
point.

Stages 2 to 4 take the residue before them as both comparator input and sampled input, and the flash decides on
three thresholds, a quarter of Vref higher under CAL_SHIFT. kT/C and amplifier noise are estimates, added at each
stage's input, one draw a conversion from a numpy Generator seeded with NOISE_SEED (1103). Calibration draws come
first.

## Calibration and correction

The 24 forced conversions follow the RTL's slots: stage 1 takes the forced level, every unit samples its own
level except the one on VCM, and the second pass shifts the flash. The step S, rounded to a whole LSB, and the weights
W_k = (k - 3) S come from the RTL's own register arithmetic, and the code from its formula with the constant -8
quarter LSB, the floor and the end clamp. tests/test_model_rtl.py runs the RTL in Icarus through
rtl/vectors_birpipe_digital.sv on decision vectors from the model and compares every code and stored weight.

## Functions

| Function | Returns |
|---|---|
| `parameters.load(path)`, `parameters.check(data)` | the checked parameter dict, else ParameterError |
| `pipeline.calibrated_codes(parameters, inputs, slopes=0.0, seed=NOISE_SEED)` | codes after the converter's own calibration |
| `pipeline.calibrate(parameters, rng)` | S and the seven weights |
| `pipeline.codes(parameters, inputs, slopes, weights, rng)` | codes with the given weights |
| `digital.step_weights(back_ends)` | S and the weights from the 24 forced back-end values |
| `digital.correct(count1, back_ends, weights)` | codes from the stage-1 popcount and back-end value |
| `spectrum.dynamic_figures(parameters, seed=NOISE_SEED)` | sndr_db and sfdr_db, 3.3 MHz tone at -1 dBFS |
| `spectrum.spectrum_figures(codes, signal_bin, amplitude=None)` | SNDR, SFDR and the largest spur of a coherent record |
| `linearity.end_figures(parameters, seed=NOISE_SEED)` | code_top, code_bottom and missing_codes |
| `linearity.missing_codes(codes)` | the codes from 0 to 1023 that a code-density record never hits |
| `linearity.dnl_inl(codes)` | inner codes, DNL and INL of a ramp record |

The test tone sits on bin 2703 of 8192 at 10 MS/s (3.2996 MHz), the odd bin nearest 3.3 MHz. A record of the
wrong length, with a sample that is not finite, with its largest tone off the signal bin, with more than -50 dBc
beside that bin, or with a fundamental more than 10% off the expected amplitude fails with MeasureError.

## Ends and code density

The model bench prints three figures beside SNDR and SFDR, each from the calibrated model at its corner and sample:

| Figure | Measurement |
|---|---|
| code_top | code for a held input of +1.063 V |
| code_bottom | code for a held input of -1.063 V |
| missing_codes | codes from 0 to 1023 that a code-density test never hits |

The code-density test converts 32768 samples of a sine of 1.04 times full scale on bin 10813 (3.2999 MHz), with
the model's noise and the input switch's lag. An odd bin of a power-of-two record spreads the samples evenly in
phase. The tone passes each end by about 20 LSB, which leaves room for the model's offset. In the model bench of
2026-12-22 at 07:19 it passed the ends by 13.6 to 30.8 LSB, and the centre codes expected 19.6 hits each.

The measurement takes the hits in the record's lowest and highest codes as the samples beyond the end transitions.
A fraction p of the record beyond a transition puts it cos(pi p) of the amplitude from the sine's centre, so with
n codes between the ends the amplitude is A = n / (cos(pi p_low) + cos(pi p_high)) LSB, and each end is passed by
A (1 - cos(pi p)) LSB. A record that passes an end by less than 2 LSB fails with MeasureError, since a sine whose
peak turns inside a code passes that code's transition by under 1 LSB and would count the codes beyond it as
missing. So does a record in which the centre codes expect fewer than 16 hits (M / (pi A)), and a record that is
not one-dimensional, holds a sample that is not a whole code from 0 to 1023, or holds fewer than four codes.
