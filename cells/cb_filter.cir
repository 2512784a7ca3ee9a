* ----------------------------------------------------------------------------
* cb_filter.cir   bias line filters, each to its own rail
* ----------------------------------------------------------------------------
.subckt cb_filter VDD VSS VBNR VCNR VBPR VCPR VBN VCN VBP VCP SOURCE0 SOURCE1 SOURCE2 SOURCE3

* series resistors
* 20 kohm, pole near 2 MHz with the line capacitors
XRBN  VBNR  VBN   VSS  rppd      w=0.5u  l=38u  b=0  m=1
XRCN  VCNR  VCN   VSS  rppd      w=0.5u  l=38u  b=0  m=1
XRBP  VBPR  VBP   VSS  rppd      w=0.5u  l=38u  b=0  m=1
XRCP  VCPR  VCP   VSS  rppd      w=0.5u  l=38u  b=0  m=1

* NMOS lines to VSS
* 4 pF, bottom-gate ripple under 0.8 mV
XCBN  VBN   VSS        cap_cmim  w=52u   l=52u  m=1
* 2 pF
XCCN  VCN   VSS        cap_cmim  w=37u   l=37u  m=1

* PMOS lines to VDD
XCBP  VBP   VDD        cap_cmim  w=52u   l=52u  m=1
XCCP  VCP   VDD        cap_cmim  w=37u   l=37u  m=1

* source pins to VSS
* 2 pF, the cascode drain couples about 0.2 pF to VDD
XCS0  SOURCE0  VSS     cap_cmim  w=36u   l=36u  m=1
XCS1  SOURCE1  VSS     cap_cmim  w=36u   l=36u  m=1
XCS2  SOURCE2  VSS     cap_cmim  w=36u   l=36u  m=1
XCS3  SOURCE3  VSS     cap_cmim  w=36u   l=36u  m=1
.ends
