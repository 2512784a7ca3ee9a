* ----------------------------------------------------------------------------
* cinchbias_wires.spice   estimated wire loads of the top level
* ----------------------------------------------------------------------------
* Each load is the route length from the floorplan times 0.2 fF/um, the
* Metal2 area and fringe capacitance to substrate of a 0.2 um line with
* neighbours on both sides. The block-to-block nets run about 40 to 60 um. The
* array's nets (its bias lines and outputs) carry no load here, because they
* come from its extracted layout, the filter capacitors lie over the array and
* the output pins sit on its edge. No coupling between nets is modelled.
.subckt cinchbias_wires VDD VSS PREF NREF DBN VCNR VCPR VBNR VBPR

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

.ends
