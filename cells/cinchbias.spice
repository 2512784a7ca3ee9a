* ----------------------------------------------------------------------------
* cinchbias.spice   top level of the bias macro
* ----------------------------------------------------------------------------
.subckt cinchbias VDD VSS RANGE SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3

xref   VDD VSS PREF NREF                                  cb_reference
xbank  VDD VSS RANGE PREF NREF DBN VCNR VBNR VBPR VCPR cb_bank
xgen   VDD VSS RANGE DBN VCNR VBNR VBPR VCPR          cb_biasgen
xfilt  VDD VSS VBNR VCNR VBPR VCPR VBN VCN VBP VCP
+      SOURCE0 SOURCE1 SOURCE2 SOURCE3                    cb_filter
xarray VDD VSS VBN VCN VBP VCP SINK0 SINK1 SINK2 SINK3
+      SOURCE0 SOURCE1 SOURCE2 SOURCE3                    cb_array
xwires VDD VSS PREF NREF DBN VCNR VCPR VBNR VBPR cinchbias_wires
.ends
