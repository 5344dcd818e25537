* Calibration FSM

.subckt pawgap_cal clk rst_n ready hold comp fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 trim4 trim3 trim2 trim1 trim0 slope5 slope4 slope3 slope2 slope1 slope0 en az strobe done dvdd vss

* Sample the inputs
* Keep in_low equal to in_high. A band between them gives 'x', and Verilog
* takes both 0 to x and x to 1 as a posedge, so each clock edge would clock twice.
ain [%vd(fuse5 vss) %vd(fuse4 vss) %vd(fuse3 vss) %vd(fuse2 vss) %vd(fuse1 vss) %vd(fuse0 vss)
+ %vd(hold vss) %vd(comp vss) %vd(ready vss) %vd(rst_n vss) %vd(clk vss)]
+ [fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d hold_d comp_d ready_d rst_n_d clk_d] cal_in
.model cal_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* Run the compiled FSM
* XSPICE lists each vector with its most significant bit first, so the last
* entry of each list is bit 0 of the cosim wrapper (clk and trim0).
acal [fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d hold_d comp_d ready_d rst_n_d clk_d]
+ [slope5_d slope4_d slope3_d slope2_d slope1_d slope0_d
+ done_d strobe_d az_d en_d trim4_d trim3_d trim2_d trim1_d trim0_d] cal_core
.model cal_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pawgap_cal_cosim.vvp"]

* Drive the outputs
aout [slope5_d slope4_d slope3_d slope2_d slope1_d slope0_d
+ done_d strobe_d az_d en_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [%vd(slope5_i vss) %vd(slope4_i vss) %vd(slope3_i vss) %vd(slope2_i vss) %vd(slope1_i vss) %vd(slope0_i vss)
+ %vd(done_i vss) %vd(strobe_i vss) %vd(az_i vss) %vd(en_i vss)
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
xslope5 slope5 slope5_i dvdd vss sg13g2_buf_1
xslope4 slope4 slope4_i dvdd vss sg13g2_buf_1
xslope3 slope3 slope3_i dvdd vss sg13g2_buf_1
xslope2 slope2 slope2_i dvdd vss sg13g2_buf_1
xslope1 slope1 slope1_i dvdd vss sg13g2_buf_1
xslope0 slope0 slope0_i dvdd vss sg13g2_buf_1

.ends pawgap_cal
