* ctdsm sequencer in co-simulation
.subckt ctdsm_seq clk en dout pwr_on int_rst valid ovr vdd vss

* bridges and logic
aseq_in [clk en dout] [clk_d en_d dout_d] seq_adc
aseq [clk_d en_d dout_d] [pwr_on_d int_rst_d valid_d ovr_d] null seq_logic
aseq_out [pwr_on_d int_rst_d valid_d ovr_d] [pwr_on_i int_rst_i valid_i ovr_i] seq_dac

* kit buffers give the outputs real edges and drive
xb0 pwr_on_i vss vss vdd vdd pwr_on sky130_fd_sc_hd__buf_2
xb1 int_rst_i vss vss vdd vdd int_rst sky130_fd_sc_hd__buf_2
xb2 valid_i vss vss vdd vdd valid sky130_fd_sc_hd__buf_2
xb3 ovr_i vss vss vdd vdd ovr sky130_fd_sc_hd__buf_2

.ends ctdsm_seq
