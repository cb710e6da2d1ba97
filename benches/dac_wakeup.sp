* ctdsm DAC currents and dump level at valid, from power-down
.include circuits/ctdsm_core.spice

.param cycle=97.66n
.param wake=1

* supply, reference and input
vdd vdd 0 {vdd}
vref_source vref_src 0 1.2
rref vref_src vref 1k
vin_source vin_src 0 0.9
rinp vin_src vinp 1k
rinn vin_src vinn 1k

* first integrator outputs held at the common mode
vx1p x1p 0 0.9
vx1n x1n 0 0.9

* sequencer stand-in: pwr_on at 0.1 us, int_rst for 12 cycles, valid 8 cycles later
* With wake = 0 the bias starts powered and out of reset, which gives the final currents.
vpwr_source pwr_source 0 pwl(0 {vdd*(1-wake)} 100n {vdd*(1-wake)} 100.2n {vdd})
vrst_source rst_source 0 pwl(0 0 100n 0 100.2n {vdd*wake} {100n+12*cycle} {vdd*wake} {100.2n+12*cycle} 0)
xpwr_b pwr_source 0 0 vdd vdd pwr_onb sky130_fd_sc_hd__inv_2
xpwr pwr_onb 0 0 vdd vdd pwr_on sky130_fd_sc_hd__inv_4
xrst_b rst_source 0 0 vdd vdd int_rstb sky130_fd_sc_hd__inv_2
xrst int_rstb 0 0 vdd vdd int_rst sky130_fd_sc_hd__inv_4

* clock through a kit buffer, first rising edge at 0.1 us + 20 ns
vclk clk_source 0 pulse(0 {vdd} 120n 200p 200p {cycle/2-200p} {cycle})
rclk clk_source clk_ideal 100
xbuf_clk clk_ideal 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator stand-in, a toggle flop so that up and dn pulses alternate
vstart start 0 pwl(0 0 105n 0 105.2n {vdd})
xflop_q clk qb start 0 0 vdd vdd q qb sky130_fd_sc_hd__dfrbp_1

* drawn core fed by the bias
xcore vdd 0 vinp vinn x1p x1n clk q qb vcm vdump ib_int1 ib_dac ib_ramp vthr
+ int_rst int_rstb pwr_on pwr_onb ctdsm_core
xbias vdd 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp ctdsm_bias

* stand-ins for the bias inputs of the other blocks
xload_int2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_gres ib_gres ib_gres 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_sum ib_sum ib_sum 0 0 sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates between the bias and the core, and the control lines
cw_vcm vcm 0 30f
cw_vthr vthr 0 10f
cw_vdump vdump 0 20f
cw_ib_int1 ib_int1 0 10f
cw_ib_dac ib_dac 0 10f
cw_ib_ramp ib_ramp 0 10f
cw_pwr pwr_on 0 20f
cw_pwrb pwr_onb 0 20f
cw_rst int_rst 0 20f
cw_rstb int_rstb 0 20f

.csparam first_start={100n+20*cycle}
.csparam first_end={100n+21*cycle}
.csparam second_end={100n+22*cycle}
.tran 50p {100n+22*cycle} 0 200p
.control
save v(vdump) i(vx1p) i(vx1n) v(clk)

* Take the charges of the two cycles after valid, an up and a dn pulse, once from power-down and once
* from the powered state. Across the two cycles, the charge into x1n in one less the charge out of x1p
* in the other leaves twice the source or twice the sink charge, and the first integrator's
* common-mode output current drops out.
compose wakes values 1 0
compose first values 0 0
compose second values 0 0
compose dump_level values 0 0
let run_index = 0
while run_index < 2
  let wake_now = wakes[run_index]
  alterparam wake = $&wake_now
  reset
  echo "run with wake = $&wake_now"
  run
  let into_n = -i(vx1n)
  let out_of_p = i(vx1p)
  meas tran n_first integ into_n from=first_start to=first_end
  meas tran p_first integ out_of_p from=first_start to=first_end
  meas tran n_second integ into_n from=first_end to=second_end
  meas tran p_second integ out_of_p from=first_end to=second_end
  meas tran dump_avg avg v(vdump) from=first_start to=second_end
  let first[run_index] = abs(n_first - p_second)/2
  let second[run_index] = abs(n_second - p_first)/2
  let dump_level[run_index] = dump_avg
  destroy all
  let run_index = run_index + 1
end

let first_error = 100*abs(first[0]/first[1] - 1)
let second_error = 100*abs(second[0]/second[1] - 1)
let dac_valid_pct = max(first_error, second_error)
let vdump_valid_mv = 1000*abs(dump_level[0] - dump_level[1])
let source_sink_pct = 100*abs(first[1]/second[1] - 1)
let first_pc = first[1]*1e12
let second_pc = second[1]*1e12
echo "final charges of the source and the sink: $&first_pc pC and $&second_pc pC"
echo "dac_valid_pct = $&dac_valid_pct"
echo "vdump_valid_mv = $&vdump_valid_mv"
echo "source_sink_pct = $&source_sink_pct"
.endc
.end
