* Calibration FSM

.subckt pawgap_cal clk rst_n ready hold comp trim4 trim3 trim2 trim1 trim0 en az strobe done dvdd vss

* Sample the inputs
* Keep in_low equal to in_high. A band between them gives 'x', and Verilog
* takes both 0 to x and x to 1 as a posedge, so each clock edge would clock twice.
ain [%vd(hold vss) %vd(comp vss) %vd(ready vss) %vd(rst_n vss) %vd(clk vss)]
+ [hold_d comp_d ready_d rst_n_d clk_d] cal_in
.model cal_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* Run the compiled FSM
acal [hold_d comp_d ready_d rst_n_d clk_d]
+ [done_d strobe_d az_d en_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal_core
.model cal_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pawgap_cal_cosim.vvp"]

* Drive the outputs
aout [done_d strobe_d az_d en_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [%vd(done_i vss) %vd(strobe_i vss) %vd(az_i vss) %vd(en_i vss)
+ %vd(trim4_i vss) %vd(trim3_i vss) %vd(trim2_i vss) %vd(trim1_i vss) %vd(trim0_i vss)] cal_out
.model cal_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=1n t_fall=1n

* Buffer the outputs
xdone   done   done_i   dvdd vss sg13g2_buf_1
xstrobe strobe strobe_i dvdd vss sg13g2_buf_1
xaz     az     az_i     dvdd vss sg13g2_buf_1
xen     en     en_i     dvdd vss sg13g2_buf_1
xtrim4  trim4  trim4_i  dvdd vss sg13g2_buf_1
xtrim3  trim3  trim3_i  dvdd vss sg13g2_buf_1
xtrim2  trim2  trim2_i  dvdd vss sg13g2_buf_1
xtrim1  trim1  trim1_i  dvdd vss sg13g2_buf_1
xtrim0  trim0  trim0_i  dvdd vss sg13g2_buf_1

.ends pawgap_cal
