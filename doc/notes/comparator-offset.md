# Comparator offset above its budget

The `comparator_offset` bench places 27 comparators on the ladder, as in the converter: four sub-ADCs of six
at plus and minus 1/8, 3/8 and 5/8 of Vref, and the flash's three at minus 1/2, 0 and plus 1/2. Each input comes
from a 200 Ohm source at VCM, the residue common mode. A binary search of ten steps (64 mV down to 0.125 mV) finds
each trip point, and two more decisions 1 mV either side of it must fall on either side. The offset is the trip
point less the tap pair's own difference, so ladder mismatch is left out. All 27 comparators strobe together, so
the eight on each outer tap kick it at the same time.

## Before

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

At the outer thresholds the gates of each pair sit at about 0.59 and 1.21 V. The lower device then carries
little of the tail current, so the higher device's mismatch counts about twice at the input. The same imbalance
makes the outer thresholds follow the input common mode: 5 mV of common mode moved them by 10 mV, of opposite sign
at plus and minus 5/8 Vref, and left the middle one in place.

## Cause

Three things added up, found by trials at tt with 3 samples (below).

- The kit's threshold mismatch for nfet_01v8 is 3.356 mV um over the square root of the area, times a factor
  that grows for short and narrow channels (1.29 at 4/0.3). The old 4/0.3 input devices had 4.0 mV each, not the
  3.1 mV assumed, so the two higher devices alone gave about 11 mV at the outer thresholds.
- The latch devices at 1.5/0.2 had 10.7 mV each (nfet and pfet). Their share counts most at the outer
  thresholds, where the tail current is highest and the input pair's gain ahead of the latch is lowest.
- Larger input pairs draw more channel charge from the taps. With 10 kOhm filters the kick current into a tap
  shared by eight comparators disturbed their decisions: with 6/0.6 inputs the rms offset was 8.2 mV on private
  ideal taps but 11.3 mV on the ladder, and 5 of 81 check decisions failed.

Resistor mismatch in the filters is not a cause. Ideal 10 kOhm resistors in place of the poly ones did not lower
the offset (tt, 17:36).

## Fix

| Devices | Before | After | Reason |
|---|---|---|---|
| Input pairs (XMINP, XMINN, XMREFP, XMREFN) | 4/0.3 | 6/0.6 | 2.0 mV sigma each instead of 4.0 |
| Latch (XMNL, XMNR, XMPL, XMPR) | 1.5/0.2 | 2.5/0.3 | 5.3 mV (nfet) and 6.8 mV (pfet) instead of 10.7 |
| Input filter resistors | 10 kOhm (l=9.1) | 20 kOhm (l=19.1) | half the kick current into a shared tap |

The tail, the precharge devices and the 50 fF filter capacitors are unchanged, and no device was added.

The trials, all of 2026-12-21 on the `comparator_offset` bench at tt with 3 samples unless stated:

| Trial | Taps | rms offset per sample | Run |
|---|---|---|---|
| As before | ladder | 11.3, 11.7, 13.7 mV | 17:32 |
| As before | private, ideal, 1 kOhm | 11.3, 11.8, 13.4 mV | 17:40 |
| Inputs 6/0.6 | ladder | 10.6, 11.8, 11.5 mV, 5 checks failed | 17:34 |
| Inputs 6/0.6 | private | 7.2, 8.8, 8.4 mV | 17:40 |
| Inputs 6/0.6, latch 2.5/0.3 | private | 6.3, 6.6, 6.9 mV | 17:43 |
| Inputs 6/0.6, 20 kOhm | ladder | 7.2, 8.4, 8.8 mV | 17:43 |
| Inputs 6/0.6, latch 2.5/0.3, 20 kOhm | ladder | 6.6, 6.6, 7.8 mV | 17:46 |

Not kept: a tail of 2/0.15 was worse (7.1, 6.9, 8.3 mV, tt, 17:50), precharge devices of 1/0.3 and 1.5/0.3
changed nothing (tt, 17:50), and at ff_hot a latch of 3/0.3 (18:06) or 4/0.4 (18:03, one failed check) and inputs
of 7/0.6 (18:06) gave no gain. Filters of 30 and 40 kOhm gave 5.9, 6.0, 7.2 and 5.4, 5.6, 6.8 mV at ff_hot
(18:09), but they delay the input further (below). Inputs of 9/0.4 gave 5.9 to 8.0 mV over the 12 runs (18:13),
but at ss_hot, sample 2, one comparator at plus 3/8 Vref decided low 1 mV above its trip point, so the row had no
value there. The 6/0.6 inputs passed every check of the 12 runs.

## After

Over 4 corners and 3 samples, `signoff sim` of 2026-12-21 at tt (17:53) and at the other corners (17:58), every
check decision fell on its side:

| Corner | Sample 1 | Sample 2 | Sample 3 | Largest offset |
|---|---|---|---|---|
| tt | 6.58 mV | 6.58 mV | 7.83 mV | 20.1 mV |
| ss_cold | 6.11 mV | 6.07 mV | 7.45 mV | 19.4 mV |
| ss_hot | 6.09 mV | 6.32 mV | 7.44 mV | 18.6 mV |
| ff_hot | 7.44 mV | 7.45 mV | 8.49 mV | 21.4 mV |

By threshold over the 12 runs the rms offset is 3.1 mV at 0, 5.6 mV at 1/8 Vref, 7.8 mV at 3/8 Vref and 7.7 mV at
1/2 and 5/8 Vref. The outer thresholds still follow the input common mode, since the structure is unchanged. That
was not measured again.

## Side effects

The input filter now has a time constant of about 1.2 ns instead of 0.6 ns. At a full-scale 3.3 MHz input the
stage-1 comparators therefore see the input up to about 25 mV late, against about 12 mV before. This is a
threshold error of its own, inside the 125 mV redundancy together with the largest offset.

Each input and each reference pin of a comparator presents, at tt and from an AC run at 1 to 10 MHz:

| State | Before | After |
|---|---|---|
| Reset (strobe low), input at 0.59 to 1.21 V | 57.2 to 57.4 fF | 61.3 to 61.9 fF |
| Decided (strobe high) | 61.4 to 64.0 fF | 76.3 to 83.3 fF |

The residue settles while its comparators are in reset, so it carries about 4.3 fF more per comparator, 26 fF more
for a stage's six, and each ladder tap 34 fF more for its eight. The settling row at tt gave 0.0127 mV (18:19)
against 0.0153 mV before (limit 1 mV). The loop benches, which load each amplifier with the real next stage, still
meet every row at every corner (`signoff sim`, 18:19 to 18:25). The lowest phase margin over the corners:

| Row | Before | After |
|---|---|---|
| phase_margin (ota1_loop) | 75.2 deg | 75.6 deg |
| phase_margin_back (ota2_loop) | 69.8 deg | 70.9 deg |
| cm_loop_first | 77.3 deg | 75.3 deg |
| cm_loop_out | 62.0 deg | 63.9 deg |
| cm_loop_back_first | 83.5 deg | 78.2 deg |
| cm_loop_back_out | 75.1 deg | 78.5 deg |

The `comparator` bench (5 mV overdrive, decisions alternating, 1 kOhm taps), before (17:30) and after (18:19):

| Figure | ss_cold before | ss_cold after | tt before | tt after |
|---|---|---|---|---|
| decision_ns | 0.697 | 0.977 | 0.533 | 0.775 |
| correct | 1 | 1 | 1 | 1 |
| kickback_mv | 6.53 | 7.54 | 8.36 | 10.12 |
| kick_fc | 6.00 | 12.62 | 6.65 | 14.69 |

The decision stays well inside 2 ns, and every decision came out right, so no memory of the last decision showed.
The charge drawn from a tap over a decision is about twice what it was, because the gates are three times larger,
but the 20 kOhm filters spread it, so the peak on the tap rose by about a fifth. The `ladder` bench, with its kick
raised to four of the new comparators (59 fC on the upper tap and 21 fC on the lower one, drawn in 0.2 ns, which
is harsher than the filtered kick), gave a 50.4 mV kick that settled within 0.5 mV in 1.52 ns, against 17.2 mV and
1.19 ns with the old charge (tt, 18:03). This is inside the ladder's 2 ns.
