* pawgap reference

.subckt pawgap vref done trim4 trim3 trim2 trim1 trim0 clk rst_n slope5 slope4 slope3 slope2 slope1 slope0 vdd dvdd vss

Xcore trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0 vref va vb ready hold vdd dvdd vss pawgap_core
Xcomp va vb en az strobe comp vdd dvdd vss pawgap_comp
Xcal clk rst_n ready hold comp slope5 slope4 slope3 slope2 slope1 slope0
+ trim4 trim3 trim2 trim1 trim0 code5 code4 code3 code2 code1 code0 en az strobe done dvdd vss pawgap_cal

* estimated wire loads
Cwire_va va vss 20f
Cwire_vb vb vss 20f
Cwire_ready ready vss 5f
Cwire_hold hold vss 5f

.ends pawgap
