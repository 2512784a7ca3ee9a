* ----------------------------------------------------------------------------
* cinchbias_wires.spice   estimated wire loads of the top level
* ----------------------------------------------------------------------------
* Each load is the route length from the floorplan times 0.2 fF/um, the
* Metal2 area and fringe capacitance to substrate of a 0.2 um line with
* neighbours on both sides. The block-to-block nets run about 40 to 60 um,
* the boosters sit in a row along the array's edge 30 um from the pins they
* sense and drive, and the booster bias and reference lines run 120 um
* along that row. The array and the boosters are drawn, so their own nets
* come from their extractions, and the loads below on XS, XP, VCN and VCP
* stand only for the routes between those cells, which no layout holds yet.
* The filter capacitors lie over the array and the output pins sit on its
* edge.
* No coupling between nets is modelled.
.subckt cinchbias_wires VDD VSS PREF NREF DBN DBP VXNR VXPR VBNR VBPR VXN VXP
+ XS0 XS1 XS2 XS3 XP0 XP1 XP2 XP3 VCN0 VCN1 VCN2 VCN3 VCP0 VCP1 VCP2 VCP3

* reference to bank and along the booster row, 180 um
CPREF   PREF     VDD  36f
CNREF   NREF     VSS  36f

* bank to generator, 40 um
CDBN    DBN      VSS  8f
CDBP    DBP      VSS  8f
CVXNR   VXNR     VSS  8f
CVXPR   VXPR     VSS  8f

* generator to filter, 40 um
CVBNR   VBNR     VSS  8f
CVBPR   VBPR     VSS  8f

* filtered references along the booster row, 120 um
CVXN    VXN      VSS  24f
CVXP    VXP      VSS  24f

* array to boosters, 30 um
CXS0    XS0      VSS  6f
CXS1    XS1      VSS  6f
CXS2    XS2      VSS  6f
CXS3    XS3      VSS  6f
CXP0    XP0      VSS  6f
CXP1    XP1      VSS  6f
CXP2    XP2      VSS  6f
CXP3    XP3      VSS  6f
CVCN0   VCN0     VSS  6f
CVCN1   VCN1     VSS  6f
CVCN2   VCN2     VSS  6f
CVCN3   VCN3     VSS  6f
CVCP0   VCP0     VSS  6f
CVCP1   VCP1     VSS  6f
CVCP2   VCP2     VSS  6f
CVCP3   VCP3     VSS  6f

.ends
