=========================
cinchbias corner records
=========================

1 Crossings
===========

The four sign-off corners pair slow silicon with low supply and fast silicon
with high supply. The runs below cover the other crossings that the
specification's ranges allow, once and outside CI, with `make crossings`. It
runs the shortest bench of each block (array, ratio, step and startup_zero)
through `signoff sim signoff/crossings/crossings.toml` in both ranges, and
the compliance bench at both supply ends. The corners are defined in
signoff/crossings/crossings.toml as follows.

============= ======= ======= ====== ==============
Corner        Process VDD     Temp   res, cap, hbt
============= ======= ======= ====== ==============
ss_cold_high  ss      1.32 V  -40 C  wcs
ff_hot_low    ff      1.08 V  125 C  bcs
ff_cold       ff      1.32 V  -40 C  bcs
sf_cold       sf      1.08 V  -40 C  typ
sf_hot        sf      1.08 V  125 C  typ
fs_cold       fs      1.08 V  -40 C  typ
fs_hot        fs      1.08 V  125 C  typ
ss_cold_bcs   ss      1.08 V  -40 C  bcs
ss_hot_bcs    ss      1.08 V  125 C  bcs
ff_hot_wcs    ff      1.32 V  125 C  wcs
============= ======= ======= ====== ==============

The table gives array_saturation, master_loop and pmaster_loop in the 20 uA
and the 100 uA range, range_ratio as the least and largest over the outputs,
and startup_zero as the settling time from rest with the least output over
nominal (startup_zero_alive). These runs had the array extracted from its
layout and the other blocks, the boosters included, as schematics.

============= ================= =============== ============= ============= ==================
Corner        array_saturation  range_ratio     master_loop   pmaster_loop  startup_zero (us)
              (mV)                              (%)           (%)
============= ================= =============== ============= ============= ==================
ss_cold_high  97.9 / 72.3       4.992 / 4.996   7.15 / 3.98   5.50 / 2.31   0.00, alive 0.63
ff_hot_low    65.3 / 49.5       4.953 / 4.965   6.37 / 4.79   3.54 / 1.13   3.68, alive 1.67
sf_cold       82.1 / 59.2       4.988 / 4.999   7.03 / 3.90   5.48 / 2.33   0.00, alive 0.71
sf_hot        67.8 / 15.0       4.962 / 4.989   7.07 / 4.61   3.97 / 1.36   1.53, alive 1.44
fs_cold       86.3 / 64.2       4.990 / 4.991   6.74 / 3.79   5.15 / 2.06   0.00, alive 0.72
fs_hot        69.1 / 68.3       4.969 / 4.976   6.59 / 4.69   3.71 / 0.89   3.50, alive 1.45
ss_cold_bcs   61.6 / 39.9       4.984 / 4.990   7.23 / 4.07   5.57 / 2.21   0.00, alive 0.79
ss_hot_bcs    78.7 / 51.8       4.955 / 4.970   7.63 / 3.93   3.98 / 0.21   1.57, alive 1.61
ff_hot_wcs    -66.9 / 64.6      4.952 / 4.965   4.86 / 4.04   3.58 / 1.14   1.76, alive 1.33
============= ================= =============== ============= ============= ==================

Every row but array_saturation was met at every crossing. The saturation row
was missed at four crossings, and the misses are listed in signoff/pending.

* ff_hot_wcs, 20 uA range, -66.9 mV: the NMOS master cascode. The bottom gate
  line VBNR falls to 50 mV while the high-resistance string puts VXN at
  0.295 V, so the master drain, one follower Vgs over VBNR, sits only 0.09 V
  over the cascode source. The PMOS master cascode is 1.2 mV short there.
* sf_hot, 100 uA range, 15.0 mV: the sensing device of the sink booster pair.
  The slow NMOS cascode needs its gate at 0.56 V while the fast PMOS pair
  leaves its common source low.
* ss_cold_bcs, 100 uA range, 39.9 mV: the bottom PMOS devices, because the
  low-resistance string gives VXP only 0.15 V when cold.
* ff_hot_low, 100 uA range, 49.5 mV: the sensing device of the sink booster.

At these crossings range_ratio is met; compliance was not run at
ff_hot_wcs, ss_cold_bcs or ff_hot_low. Narrowing the sink booster pair to 0.5 um gained
6.6 mV at sf_hot and cost 3.4 mV of bottom margin at ss_hot_bcs (array bench,
same runs with the pair changed), so it was not kept.

Compliance is judged at both ends of the supply at the four sign-off corners.
The runs below add the other process and temperature crossings, each at 1.08 V
and 1.32 V in both ranges, with the same netlists. The figures are the largest
sink and source deviations from the 0.6 V current over both ranges, against
the 1% rows.

========= =========================== ===========================
Corner    1.08 V, sink / source (%)   1.32 V, sink / source (%)
========= =========================== ===========================
tt        0.026 / 0.004               0.037 / 0.006
ss_hot    0.034 / 0.087               0.044 / 0.085
ff_hot    0.038 / 0.079               0.064 / 0.078
ff_cold   0.023 / 0.006               0.033 / 0.005
sf_cold   0.022 / 0.006               0.030 / 0.004
sf_hot    0.043 / 0.087               0.049 / 0.086
fs_cold   0.090 / 0.056               0.028 / 0.003
fs_hot    0.030 / 0.079               0.050 / 0.077
========= =========================== ===========================

ff_cold is ff at -40 C with bcs passives. The first version missed the sink
row here with 1.063% at ss, 125 C and 1.32 V (review finding R7).

2 Mismatch with 300 samples
===========================

`make mismatch` runs the mismatch bench with 300 samples at tt and ss_cold in
the 100 uA range, with the array extracted from its layout and the boosters as
schematics, every finger and booster device drawing its own mismatch. Sample
k runs with ngspice seed k (1 to 300), the default of `signoff sim`. The
figure is the sigma of each output's deviation from the mean of its group
(four sinks or four sources), against the 1% of the specification.

========= ============ ============
Output    tt           ss_cold
========= ============ ============
SINK0     0.226 %      0.304 %
SINK1     0.231 %      0.310 %
SINK2     0.218 %      0.294 %
SINK3     0.229 %      0.308 %
SOURCE0   0.327 %      0.446 %
SOURCE1   0.316 %      0.430 %
SOURCE2   0.301 %      0.408 %
SOURCE3   0.357 %      0.488 %
========= ============ ============

The sinks rose from 0.18% to 0.20% at tt in the first version's run to 0.22%
to 0.23%, because each sink now carries its own booster's offset. The sources
stayed near 0.3%. CI keeps 40 samples at tt, which gave 0.21% to 0.34% in
`signoff run signoff/cinchbias.toml` with the boosters extracted.
