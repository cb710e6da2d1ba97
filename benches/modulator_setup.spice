* ctdsm modulator bench setup

* sequencer co-simulation models
.model seq_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
* Outputs change 1 ns after the clock edge. With 10 ps, a step that ngspice cut back just after a
* sequencer output fell before the co-simulator's time, and Icarus stopped with a time reversal.
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ctdsm_seq.vvp"] delay=1n
.model seq_dac dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* modulator supply, and a separate one for the bench drivers
vsupply vdd 0 {vdd}
vdriver vdrv 0 {vdd}

* reference from the bandgap
vref_source vref_s 0 1.2
rref vref_s vref 1k

* input through 1 kOhm sources, driven at inp_s and inn_s
rinp inp_s vinp 1k
rinn inn_s vinn 1k
cinp vinp 0 200f
cinn vinn 0 200f

* oscillator clock through a kit buffer
vclk_source clk_s 0 pulse(0 {vdd} 20n 300p 300p {period/2-300p} {period})
xclk clk_s 0 0 vdrv vdrv clk sky130_fd_sc_hd__buf_4

* enable at 1 us
ven_source en_s 0 pwl(0 0 1u 0 1.0003u {vdd})
xen en_s 0 0 vdrv vdrv en sky130_fd_sc_hd__buf_2

* modulator and its output load
xdut vdd 0 vinp vinn vref clk en dout valid ovr ctdsm
cdout dout 0 50f
covr ovr 0 20f
cvalid valid 0 20f

