* cb_array as extracted, for the rules tests
.subckt cb_array VDD VSS
.ends cb_array
