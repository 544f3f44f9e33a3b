# One ramp point off at ss_cold

After the switch fixes, the CI run of 2026-12-21 still gave 6.12 LSB at ss_cold against the 1.5 LSB limit, while tt,
ss_hot and ff_hot stayed under 1 LSB. The codes were 33 130 211 299 387 475 564 652 740 829 916 1005: only the
point at -0.764 V sits off the line, about 8 LSB high. The over-range point gave 1022 instead of 1023 here and at
ss_hot.

Cause: not found yet. At -0.764 V stage 1 should decide -3, and a decision of -2 would put the residue 55 mV
beyond full scale, about 7 LSB at the input. That fits a stage-1 comparator erring by more than the 125 mV that
the redundancy absorbs, with its input device near cut-off at 0.52 V and -20 C, but no run has shown it yet.

Fix: open. A residue-chain run at ss_cold with this input level comes next. The row is on the pending list.
