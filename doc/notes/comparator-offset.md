# Comparator offset above its budget

The `comparator_offset` bench places 27 comparators on the ladder, as in the converter: four sub-ADCs of six
at plus and minus 1/8, 3/8 and 5/8 of Vref, and the flash's three at minus 1/2, 0 and plus 1/2. Each input comes
from a 200 Ohm source at VCM, the residue common mode. A binary search of ten steps (64 mV down to 0.125 mV) finds
each trip point, and two more decisions 1 mV either side of it must fall on either side. The offset is the trip
point less the tap pair's own difference, so ladder mismatch is left out.

With mismatch, the rms offset over the 27 instances was 11.1 to 14.2 mV in every one of 12 runs (4 corners, 3
samples, `signoff sim` of 2026-12-21 at 17:05), against a budget of 10 mV. The largest single offset was 35.7 mV,
well inside the 125 mV redundancy. Without mismatch the offsets are 0.1 to 2.7 mV, of opposite sign at opposite
thresholds (tt, 17:22). With 10 mV of differential input added to every instance they all moved by -9.75 to
-10.0 mV (tt, 17:25), which checks the bench's scale and sign.

The offset grows with the threshold. Over all 12 runs:

| Threshold | Instances | rms offset |
|---|---|---|
| 0 | 12 | 6.1 mV |
| 1/8 Vref | 96 | 9.3 mV |
| 3/8 Vref | 96 | 12.9 mV |
| 1/2 and 5/8 Vref | 120 | 14.4 mV |

At the middle tap the four input devices carry equal current, and their 3.1 mV each gives 6.2 mV, as measured.
At the outer thresholds the gates of each pair sit at about 0.59 and 1.21 V. The lower device then carries
little of the tail current, so the input-referred weight of the higher device's mismatch is close to two, and
the two higher devices alone give about 9 mV. The latch adds the rest. The same imbalance makes the outer
thresholds follow the input common mode: 5 mV of common mode moved them by 10 mV, of opposite sign at plus and
minus 5/8 Vref, and left the middle one in place, so the thresholds are only as good as the residue's common mode.

Not fixed here. A trial with input devices of 8/0.3 instead of 4/0.3 (not kept, tt, 17:28) gave 9.0 and 9.7 mV
for samples 1 and 2, against 11.3 and 11.7 mV, and sample 3 was the worst of the three before. Area alone would
need more than twice the input pairs, which doubles the load on every residue and the kick on the taps, and the
latch's share does not shrink with it. The row stays on the pending list.

The first check used 0.5 mV either side and failed once in 324 instances (ff_hot, sample 1, stage-1 comparator 2).
That comparator decided low at the first step and high at every later one, down to 0.4 mV below the first
input, so its memory of the previous decision was a few tenths of a mV. The check is now 1 mV either side.
