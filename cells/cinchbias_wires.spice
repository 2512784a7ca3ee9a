* ----------------------------------------------------------------------------
* cinchbias_wires.spice   estimated wire loads of the top level
* ----------------------------------------------------------------------------
* Each load is the route length from the floorplan times 0.2 fF/um, the
* Metal2 area and fringe capacitance to substrate of a 0.2 um line with
* neighbours on both sides. The block-to-block nets run about 40 to 60 um and
* the outputs 100 um to the pins. The lines inside the array come from its
* extracted layout. No coupling between nets is modelled.
.subckt cinchbias_wires VDD VSS PREF NREF DBN VCNR VCPR VBNR VBPR VBN VCN VBP VCP
+ SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3

* reference to bank, 60 um
CPREF   PREF     VDD  12f
CNREF   NREF     VSS  12f

* bank to generator, 40 um
CDBN    DBN      VSS  8f
CVCNR   VCNR     VSS  8f
CVCPR   VCPR     VSS  8f

* generator to filter, 40 um
CVBNR   VBNR     VSS  8f
CVBPR   VBPR     VSS  8f

* filter to the array edge, 40 um
CVBN    VBN      VSS  8f
CVCN    VCN      VSS  8f
CVBP    VBP      VSS  8f
CVCP    VCP      VSS  8f

* outputs to pins, 100 um
CSINK0    SINK0    VSS  20f
CSINK1    SINK1    VSS  20f
CSINK2    SINK2    VSS  20f
CSINK3    SINK3    VSS  20f
CSOURCE0  SOURCE0  VSS  20f
CSOURCE1  SOURCE1  VSS  20f
CSOURCE2  SOURCE2  VSS  20f
CSOURCE3  SOURCE3  VSS  20f
.ends
