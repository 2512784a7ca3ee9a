* ----------------------------------------------------------------------------
* cinchbias.spice   top level of the bias macro
* ----------------------------------------------------------------------------
.subckt cinchbias VDD VSS RANGE PD TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3

xref   VDD VSS PD PREF NREF                               cb_reference
xbank  VDD VSS RANGE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+      PREF NREF DBN VXNR VBNR DBP VXPR                   cb_bank
xgen   VDD VSS RANGE DBN VXNR VBNR VBPR VXPR
+      VCNM XNM VCPM XPM DBP PREF NREF PD                 cb_biasgen
xfilt  VDD VSS VBNR VXNR VBPR VXPR VBN VXN VBP VXP
+      SOURCE0 SOURCE1 SOURCE2 SOURCE3                    cb_filter
xarray VDD VSS VBN VBP VCN0 VCN1 VCN2 VCN3 VCP0 VCP1 VCP2 VCP3
+      XS0 XS1 XS2 XS3 XP0 XP1 XP2 XP3
+      SINK0 SINK1 SINK2 SINK3 SOURCE0 SOURCE1 SOURCE2 SOURCE3 cb_array

* power-down clamps on the array's gate lines
xpower VDD VSS PD VBN VBP VCNM VCN0 VCN1 VCN2 VCN3
+      VCPM VCP0 VCP1 VCP2 VCP3                           cb_power

* boosters, masters first
xbnm   VDD VSS PREF VXN XNM VCNM                          cb_boostn
xbn0   VDD VSS PREF VXN XS0 VCN0                          cb_boostn
xbn1   VDD VSS PREF VXN XS1 VCN1                          cb_boostn
xbn2   VDD VSS PREF VXN XS2 VCN2                          cb_boostn
xbn3   VDD VSS PREF VXN XS3 VCN3                          cb_boostn
xbpm   VDD VSS PREF NREF VXP XPM VCPM                     cb_boostp
xbp0   VDD VSS PREF NREF VXP XP0 VCP0                     cb_boostp
xbp1   VDD VSS PREF NREF VXP XP1 VCP1                     cb_boostp
xbp2   VDD VSS PREF NREF VXP XP2 VCP2                     cb_boostp
xbp3   VDD VSS PREF NREF VXP XP3 VCP3                     cb_boostp

xwires VDD VSS PREF NREF DBN DBP VXNR VXPR VBNR VBPR VXN VXP
+      XS0 XS1 XS2 XS3 XP0 XP1 XP2 XP3
+      VCN0 VCN1 VCN2 VCN3 VCP0 VCP1 VCP2 VCP3           cinchbias_wires
.ends
