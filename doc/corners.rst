=========================
cinchbias corner records
=========================

1 Crossings
===========

The four sign-off corners pair slow silicon with low supply and fast silicon
with high supply. The runs below cover the other crossings that the
specification's ranges allow, once and outside CI, with `make crossings`. It
runs the shortest bench of each block (array, ratio, step and startup_zero)
through `signoff sim signoff/crossings/crossings.toml` in both ranges, with the
array extracted from its layout and the other blocks as schematics. The
corners are defined in signoff/crossings/crossings.toml as follows.

============= ======= ======= ====== ==============
Corner        Process VDD     Temp   res, cap, hbt
============= ======= ======= ====== ==============
ss_cold_high  ss      1.32 V  -40 C  wcs
ff_hot_low    ff      1.08 V  125 C  bcs
sf_cold       sf      1.08 V  -40 C  typ
sf_hot        sf      1.08 V  125 C  typ
fs_cold       fs      1.08 V  -40 C  typ
fs_hot        fs      1.08 V  125 C  typ
ss_cold_bcs   ss      1.08 V  -40 C  bcs
ss_hot_bcs    ss      1.08 V  125 C  bcs
ff_hot_wcs    ff      1.32 V  125 C  wcs
============= ======= ======= ====== ==============

The table gives array_saturation and master_loop in the 20 uA and the
100 uA range, range_ratio as the least and largest over the outputs, and
startup_zero as the settling time from rest with the least output over
nominal (startup_zero_alive). Every row was met at every crossing. The least
saturation margin is 51.8 mV (PMOS cascode, fs_hot, 100 uA), and the lowest
range ratio 4.932 (ff_hot_wcs).

============= ================= =============== ============== ==================
Corner        array_saturation  range_ratio     master_loop    startup_zero (us)
              (mV)                              (%)
============= ================= =============== ============== ==================
ss_cold_high  75.5 / 70.6       4.989 / 5.003   7.62 / 2.44    2.12, alive 0.63
ff_hot_low    79.2 / 60.5       4.939 / 4.956   6.16 / 4.02    2.92, alive 1.67
sf_cold       66.3 / 64.3       4.984 / 5.002   7.33 / 2.63    2.02, alive 0.71
sf_hot        91.3 / 56.9       4.955 / 4.978   6.71 / 2.98    1.39, alive 1.44
fs_cold       68.7 / 67.4       4.986 / 5.000   7.03 / 3.04    1.92, alive 0.73
fs_hot        91.2 / 51.8       4.964 / 4.981   6.39 / 3.07    2.79, alive 1.45
ss_cold_bcs   52.3 / 52.8       4.981 / 5.000   7.38 / 3.13    1.91, alive 0.79
ss_hot_bcs    73.4 / 62.5       4.952 / 4.996   6.79 / 1.81    1.36, alive 1.61
ff_hot_wcs    123.1 / 114.7     4.932 / 4.937   5.93 / 2.35    1.64, alive 1.34
============= ================= =============== ============== ==================

The first crossing run, before the replica strings were weighted towards
rhigh, missed array_saturation at ss_cold_bcs in the 100 uA range with
48.2 mV (bottom PMOS). With the NMOS fingers at 10 um, the same crossing gave
40.7 mV on the bottom NMOS until its string was lengthened. The causes and
fixes are in the design notes (notes 19 and 23), and array_saturation stands
as a row of the project's own configuration. The table above is the run on the
final circuit.

2 Mismatch with 300 samples
===========================

`make mismatch` runs the mismatch bench with 300 samples at tt and ss_cold in
the 100 uA range, with the array extracted from its layout, every finger of
which draws its own mismatch. Sample k runs with ngspice seed k (1 to 300),
the default of `signoff sim`. The figure is the sigma of each output's
deviation from the mean of its group (four sinks or four sources), against the
1% of the specification.

========= ============ ============
Output    tt           ss_cold
========= ============ ============
SINK0     0.196 %      0.275 %
SINK1     0.190 %      0.266 %
SINK2     0.189 %      0.265 %
SINK3     0.179 %      0.251 %
SOURCE0   0.317 %      0.427 %
SOURCE1   0.330 %      0.445 %
SOURCE2   0.301 %      0.405 %
SOURCE3   0.314 %      0.423 %
========= ============ ============

The run was made before the last change of the layout, which moved the first
n-well tie 0.06 um up (design notes, note 25) and no device. The 300-sample
run at tt behind the datasheet's mismatch plot (`make datasheet`), made after
it, gave 0.18% to 0.20% for the sinks and 0.30% for the sources,
because the extracted devices, and so their draws, are numbered anew. CI keeps
40 samples at tt, which gave 0.18% to 0.33% in its last run.
