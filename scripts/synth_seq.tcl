# Sequencer synthesis to sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set output $::env(SEQ_OUT)

# Keep to the cells a stock flow places
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *_0 -dont_use *fa_* -dont_use *ha_* -dont_use *dlx* -dont_use *sdf* -dont_use *edf*}

read_liberty -lib $liberty
read_slang rtl/ctdsm_seq.sv
synth -top ctdsm_seq -flatten
dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys rename -enumerate -pattern g%
stat -liberty $liberty
write_verilog -noattr $output/ctdsm_seq_gates.v
write_json $output/ctdsm_seq_gates.json
