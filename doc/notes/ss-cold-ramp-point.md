# One ramp point off at ss_cold

After the switch fixes, the CI run of 2026-12-21 (02:57) still gave 6.12 LSB at ss_cold against the 1.5 LSB
limit, while tt, ss_hot and ff_hot stayed under 1 LSB. The codes were 33 130 211 299 387 475 564 652 740 829 916
1005: only the point at -0.764 V sat off the line, about 8 LSB high.

In the CI run of 2026-12-21 at 13:25, with the gate cells of fixed size and the absolute tolerances of 100 pA and
10 uV in the calibration deck, ss_cold gave 33 122 210 299 387 475 564 652 740 829 916 1005 and 0.78 LSB, the same
codes as ss_hot. The -0.764 V point moved by 8 LSB onto the line and no other point moved.

Cause: not confirmed. No device or size changed between the two runs, so the 130 was most likely a
numerical error of the earlier solver settings rather than a comparator beyond the redundancy. No residue-chain
run at ss_cold has looked at that conversion. The over-range point still gives 1022 at ss_cold and ss_hot, which
is the end clamp's dependence on the corner's gain error and not this fault.
