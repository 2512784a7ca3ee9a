* cinchbias array spread bench
* ----------------------------------------------------------------------------
* array_spread.sp   output spread and copy error of the drawn array on its own
* ----------------------------------------------------------------------------

* supply
Vdd  VDD  0  {vdd}

* cascode source references
.param xsink   = 0.18
.param xsource = {vdd - 0.15}

* Booster fixtures. Every cascode gate, the masters' and the outputs', comes
* from a B-source of gain 30, bounded between the rails, that holds its
* cascode source at the reference. The boosters are a leaf of their own,
* outside this configuration, so the fixture stands in for them here.
.param gain = 30
.func boost(x, ref) {vdd / 2 + vdd / 2 * tanh(gain * (ref - x) / (vdd / 2))}

* regulated masters
* Each master is one output's bottom and cascode pair with its drain near the
* outputs' 0.6 V and its source on the array's own VSS or VDD port node. A
* bounded tanh sets the bottom gate from that drain, which converges where a
* plain high-gain source found a false point.
Ibn   VDD  DN   100u
Vmn   DN   DNM  0
XMCM  DNM  VCNM XNM  0    sg13_lv_nmos  w=200u  l=3u    ng=20
XMBM  XNM  VBN  0    0    sg13_lv_nmos  w=400u  l=3u    ng=40
Bbn   VBN  0    v = 0.6 + 0.6 * tanh(10 * (v(DN) - 0.6))
Bcnm  VCNM 0    v = boost(v(XNM), xsink)
Ibp   DP   0    100u
Vmp   DPM  DP   0
XMQM  DPM  VCPM XPM  VDD  sg13_lv_pmos  w=400u  l=0.3u  ng=40
XMPM  XPM  VBP  VDD  VDD  sg13_lv_pmos  w=300u  l=0.5u  ng=30
Bbp   VBP  0    v = v(VDD) - 0.6 + 0.6 * tanh(10 * (v(DP) - 0.6))
Bcpm  VCPM 0    v = boost(v(XPM), xsource)

xdut VDD 0 VBN VBP VCN0 VCN1 VCN2 VCN3 VCP0 VCP1 VCP2 VCP3 XS0 XS1 XS2 XS3 XP0 XP1 XP2 XP3
+ SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cb_array

* outputs' boosters, each on its own cascode source port
Bcn0  VCN0  0  v = boost(v(XS0), xsink)
Bcn1  VCN1  0  v = boost(v(XS1), xsink)
Bcn2  VCN2  0  v = boost(v(XS2), xsink)
Bcn3  VCN3  0  v = boost(v(XS3), xsink)
Bcp0  VCP0  0  v = boost(v(XP0), xsource)
Bcp1  VCP1  0  v = boost(v(XP1), xsource)
Bcp2  VCP2  0  v = boost(v(XP2), xsource)
Bcp3  VCP3  0  v = boost(v(XP3), xsource)

* outputs held at 0.6 V
Vhold  HOLD  0  0.6
Vms0   HOLD     SINK0  0
Vms1   HOLD     SINK1  0
Vms2   HOLD     SINK2  0
Vms3   HOLD     SINK3  0
Vmq0   SOURCE0  HOLD   0
Vmq1   SOURCE1  HOLD   0
Vmq2   SOURCE2  HOLD   0
Vmq3   SOURCE3  HOLD   0

.control
op

* largest less smallest output, over their mean
let sinks   = vector(4)
let sources = vector(4)
let sinks[0]   = i(vms0)
let sinks[1]   = i(vms1)
let sinks[2]   = i(vms2)
let sinks[3]   = i(vms3)
let sources[0] = i(vmq0)
let sources[1] = i(vmq1)
let sources[2] = i(vmq2)
let sources[3] = i(vmq3)
let sink_spread_pct   = 100 * (vecmax(sinks) - vecmin(sinks)) / mean(sinks)
let source_spread_pct = 100 * (vecmax(sources) - vecmin(sources)) / mean(sources)
let spread_pct        = max(sink_spread_pct, source_spread_pct)
let sink0_ua   = 1e6 * i(vms0)
let source0_ua = 1e6 * i(vmq0)

* each output over its master, and the largest error of the eight
let sink_ratio   = sinks / i(vmn)
let source_ratio = sources / i(vmp)
let sink0_ratio   = sink_ratio[0]
let sink1_ratio   = sink_ratio[1]
let sink2_ratio   = sink_ratio[2]
let sink3_ratio   = sink_ratio[3]
let source0_ratio = source_ratio[0]
let source1_ratio = source_ratio[1]
let source2_ratio = source_ratio[2]
let source3_ratio = source_ratio[3]
let copy_pct = 100 * max(vecmax(abs(sink_ratio - 1)), vecmax(abs(source_ratio - 1)))

print sink0_ua source0_ua
print sink0_ratio sink1_ratio sink2_ratio sink3_ratio
print source0_ratio source1_ratio source2_ratio source3_ratio
print sink_spread_pct source_spread_pct
print spread_pct
print copy_pct
.endc
.end
