* cinchbias sink booster gain bench
* ----------------------------------------------------------------------------
* boostn_gain.sp   open-loop DC gain of cb_boostn at a cascode gate level
* ----------------------------------------------------------------------------

.param vref  = 0.20
.param level = 0.40

* supply and references
Vdd    VDD   0     {vdd}
Vref   VREF  0     {vref}
Vlevel LEVEL 0     {level}

* VX swept about VREF
Vshift SHIFT 0     0
Ex     VX    VREF  SHIFT  0  1

* bias diodes, 10 uA each
Ipref  PREF  0     10u
XMP    PREF  PREF  VDD  VDD  sg13_lv_pmos  w=160u  l=8u  ng=20
Inref  VDD   NREF  10u
XMN    NREF  NREF  0    0    sg13_lv_nmos  w=40u   l=2u  ng=5

* booster under test, its output left open
xdut   VDD  0  PREF  VREF  VX  GATE  cb_boostn

.control
save v(GATE) v(LEVEL)
dc Vshift -0.1 0.1 20u

* slope where GATE crosses the cascode gate level
let slope = abs(deriv(v(GATE)))
meas dc cross_shift when v(GATE) = v(LEVEL)
meas dc cross_slope find slope at = cross_shift

let gain_db   = 20 * log10(cross_slope)
let offset_mv = 1e3 * cross_shift
print offset_mv
print gain_db
.endc
.end
