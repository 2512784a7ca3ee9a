* cinchbias array spread bench
* ----------------------------------------------------------------------------
* array_spread.sp   output spread of the drawn array on its own
* ----------------------------------------------------------------------------

* supply
Vdd  VDD  0  {vdd}

* bias masters
* Each master is one output's bottom and cascode pair with its drain near the
* outputs' 0.6 V. A bounded tanh sets the bottom gate from that drain, which
* converges where a plain high-gain source found a false point, and the
* cascode gate sits 0.3 V beyond the bottom gate.
Ibn   VDD  DN   100u
XMCM  DN   VCN  XNM  0    sg13_lv_nmos  w=200u  l=3u    ng=20
XMBM  XNM  VBN  0    0    sg13_lv_nmos  w=400u  l=3u    ng=40
Bbn   VBN  0    v = 0.6 + 0.6 * tanh(10 * (v(DN) - 0.6))
Bcn   VCN  0    v = v(VBN) + 0.3
Ibp   DP   0    100u
XMQM  DP   VCP  XPM  VDD  sg13_lv_pmos  w=400u  l=0.3u  ng=40
XMPM  XPM  VBP  VDD  VDD  sg13_lv_pmos  w=300u  l=0.5u  ng=30
Bbp   VBP  0    v = v(VDD) - 0.6 + 0.6 * tanh(10 * (v(DP) - 0.6))
Bcp   VCP  0    v = v(VBP) - 0.3

xdut VDD 0 VBN VCN VBP VCP SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cb_array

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
print sink0_ua source0_ua
print sink_spread_pct source_spread_pct
print spread_pct
.endc
.end
