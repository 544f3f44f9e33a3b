# Power-down current at ff_hot

The first whole-converter wake run at ff_hot gave 21.6 uA into VDD over the last 0.5 us of power-down, against a
limit of 10 uA. The reference and VCM pins carried almost nothing, and the current was flat between CLK edges, so
it is static and not the running clock.

A private run of the core at ff_hot with each block's supply through its own source, and a second one that split
the clock generator, stage 1 and stage 2 down to their instances, put the current here:

| Block | Current in power-down |
|---|---|
| clock generator | 12.3 uA, of which 10.1 uA in the six phase drivers |
| stage 1 | 2.7 uA (MDAC logic 1.7, amplifier 0.2, comparators 0.14 each) |
| stages 2 to 4 | 1.4 to 1.6 uA each (MDAC 0.6, amplifier 0.2, comparators 0.14 each) |
| flash, ladder, bias | 0.4, 0.12 and 0.04 uA |

## Cause

Almost all of it is the minimum-length PMOS. We measured single devices at ff_hot (an operating point with 1.89 V
across the off device, 2026-12-21 at 16:18):

| Device, l = 0.15 um unless given | Off current at ff_hot | On current, ratio to pfet_01v8 (tt, ss_cold, ff_hot) |
|---|---|---|
| pfet_01v8 | 8 to 44 nA/um (about 35 at w of 0.84 um and up) | 1 |
| pfet_01v8, l = 0.18 um | 0.08 to 2.3 nA/um | 0.77, 0.74, 0.87 |
| pfet_01v8_hvt | 0.005 to 0.07 nA/um | 0.73, 0.71, 0.68 |
| nfet_01v8 | 0.003 to 0.09 nA/um | |

In power-down every gate holds its state, so each holds either its NMOS or its PMOS off, and the PMOS half is what
leaks. The six phase drivers hold 294 um of PMOS off, about 10 uA at 35 nA/um. In each comparator it is the two
output inverters and one NOR of the SR latch, not the tail switch as first thought, since the tail NMOS leaks
under 1 nA.

## Fix

Every gate in the clock generator, the comparators and the MDAC logic now has the kit's high-threshold PMOS,
1.4 times as wide so that the pull-up matches at tt and ss_cold. These are new fixed-size cells (`inv_hvt`,
`inv_hvt_0p84`, `inv_hvt_1`, `inv_hvt_2p5`, `inv_hvt_3`, `inv_hvt_4`, `inv_hvt_5`, `inv_hvt_10`, `inv_hvt_20`,
`nand2_hvt`, `nor2_hvt`, `nor2_hvt_0p84`). The standard cells stay as they are for the amplifiers, bias, ladder
and flash. `inv_1`, `inv_3`, `inv_5` and `inv_20` had no other user and were removed.

The delay cells of the clock generator keep standard devices. With high-threshold PMOS in them the gap grew from
2.07 to 2.42 ns and the late delay from 2.79 to 3.50 ns at ss_cold, because their drain load and their inverter's
trip point set those delays. They leak about 0.2 uA, which we accept.

## Results

Clock generator, `benches/clockgen.sp` with added 10 to 90% edge measures on every phase, before (16:30 to 16:35)
and after (16:52 to 16:57) on 2026-12-21. The plain bench through `signoff sim` gave the same figures, before at
ss_cold, ff_hot and tt (16:21 to 16:27) and after at ss_cold and ff_hot (18:30 to 18:34).

| Figure | ss_cold before, after | tt before, after | ff_hot before, after |
|---|---|---|---|
| gap_min_ns | 2.072, 2.169 | 1.590, 1.654 | 1.330, 1.408 |
| gap_max_ns | 2.079, 2.172 | 1.592, 1.655 | 1.331, 1.409 |
| early_ns | 0.702, 0.740 | 0.527, 0.554 | 0.422, 0.437 |
| delay_ns | 2.795, 2.809 | 2.180, 2.191 | 1.890, 1.899 |
| skew_ns | 0.104, 0.114 | 0.067, 0.070 | 0.055, 0.065 |
| first_p2_ns | 47.97, 47.89 | 48.45, 48.41 | 48.72, 48.65 |
| p1_rise_ns (0.18 to 1.62 V) | 0.451, 0.430 | 0.302, 0.283 | 0.233, 0.232 |
| P1 fall, 10 to 90% (ns) | 0.206, 0.210 | 0.191, 0.194 | 0.191, 0.194 |
| supply_ua | 237.3, 244.0 | 251.3, 258.4 | 278.7, 274.3 |

strobe_ok, pd_state_ok and pdh_cycles (2.96) are unchanged at all three corners. Every other phase line and both
strobes moved like P1, within 7% of their edge times. The gaps grew by 0.06 to 0.1 ns, which only adds to the
non-overlap.

Comparator, `signoff sim comparator --corner ss_cold`: the decision for 5 mV of overdrive took 0.746 ns against
0.697 ns before (2026-12-21, 16:57 and 16:22), within the 2 ns limit. The kickback stayed at 6.5 mV.

Whole converter, `signoff sim wake`:

| Corner | pd_current_ua | wake_time_us | Run (2026-12-21) |
|---|---|---|---|
| ff_hot | 3.44 (21.56 before) | 1.68 | 17:26 to 18:03, 36.6 CPU minutes |
| ss_hot | 0.67 (0.85 before) | 1.68 | 17:49 to 18:29, 39.5 CPU minutes |

The settling bench at ss_hot (`signoff sim`, 2026-12-21 at 18:34, 6.7 CPU minutes) gave 0.106 mV, against
0.057 mV in the CI run at 13:25, still under a ninth of the 1 mV limit. The MDAC logic causes it. A copy with the
standard gates back in mdac1 and mdac2 and everything else unchanged gave 0.023 mV (18:42), and its settled
residue lay 0.30 mV lower (0.98636 against 0.98666 V). The high-threshold gates therefore move the settled
residue as well as its tail, by a path not yet found. Standard gates there would add back about 3.5 uA at ff_hot.
Which MDAC gates can keep high-threshold PMOS without moving the residue is still open, and `cal_ramp` has not
been run with this change.

Each run gave the same 22 valid codes (601) before the sleep and after the wake as before the change. In
power-down at ff_hot the strobes now rest at 17 nV instead of 57 uV in the clockgen bench.
