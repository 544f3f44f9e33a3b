# Loop deck includes after the gate-cell change

The clean-clone CI run of 2026-12-21 at 19:07 ended `signoff/ota1.toml` in SIGNOFF FAIL: all four `ota1_loop` runs
stopped with "unknown subckt ... inv_hvt".

Cause: in kind analog only ota1 is a listed cell, so `benches/ota1_loop.sp` brings its load (stage 2, its
comparators, mdac2, ota2, the bias cell and their gate cells) in with `.include`. The power-down change moved the
comparator outputs and the MDAC logic to high-threshold cells (inv_hvt, nand2_hvt, nor2_hvt_0p84), and the deck's
include list was not updated. In `signoff/birpipe.toml` the same deck passed, because there every library cell is
supplied. The command bench `cm_loop` had the same gap in its `cell` list and was mended before that run.

Fix: the deck includes the three high-threshold cells (commit 08702be). `signoff run signoff/ota1.toml` then ended
in SIGNOFF PASS, and so did the clean-clone CI run of 19:58 (commit 8abcf3b).
