* cb_bank as extracted, for the rules tests
.subckt cb_bank VDD VSS
.ends cb_bank
