* calibration FSM alone through d_cosim, comparator high in the trials of bits 4 and 1, fuses changed after the release

* host inputs
Vclk clk 0 pulse(0 1.2 0.5u 5n 5n 495n 1u)
Vrst rst_n 0 pwl(0 0 2.2u 0 2.205u 1.2)
Vready ready 0 1.2
Vhold hold 0 1.2
Vcomp comp 0 pwl(0 0 24u 0 24.005u 1.2 25u 1.2 25.005u 0 36u 0 36.005u 1.2 37u 1.2 37.005u 0)

* fuses 101100 at the release, 010011 from 10 us
Vfuse5 fuse5 0 pwl(0 1.2 10u 1.2 10.005u 0)
Vfuse4 fuse4 0 pwl(0 0 10u 0 10.005u 1.2)
Vfuse3 fuse3 0 pwl(0 1.2 10u 1.2 10.005u 0)
Vfuse2 fuse2 0 pwl(0 1.2 10u 1.2 10.005u 0)
Vfuse1 fuse1 0 pwl(0 0 10u 0 10.005u 1.2)
Vfuse0 fuse0 0 pwl(0 0 10u 0 10.005u 1.2)

* FSM between bridges, ports ordered as in the cal subcircuit
ain [fuse5 fuse4 fuse3 fuse2 fuse1 fuse0 hold comp ready rst_n clk]
+ [fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d hold_d comp_d ready_d rst_n_d clk_d] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6
acal [fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d hold_d comp_d ready_d rst_n_d clk_d]
+ [slope5_d slope4_d slope3_d slope2_d slope1_d slope0_d
+ done_d strobe_d az_d en_d trim4_d trim3_d trim2_d trim1_d trim0_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["@VVP@"]
aout [slope5_d slope4_d slope3_d slope2_d slope1_d slope0_d
+ done_d strobe_d az_d en_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [slope5 slope4 slope3 slope2 slope1 slope0 done strobe az en trim4 trim3 trim2 trim1 trim0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high=1.2 out_undef=0.6 t_rise=1n t_fall=1n

.control
tran 10n 60u
write @RAW@ v(clk) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(slope5) v(slope4) v(slope3) v(slope2) v(slope1) v(slope0)
.endc
.end
