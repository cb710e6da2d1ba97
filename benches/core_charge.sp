* ctdsm core charge per DAC pulse against clock period

.param period=97.66n

* supplies, reference and control levels
vdd vdd 0 {vdd}
vref_source vref_s 0 1.2
rref vref_s vref 1k
von pwr_on 0 {vdd}
vonb pwr_onb 0 0
vrst int_rst 0 pwl(0 {vdd} 600n {vdd} 601n 0)
vrstb int_rstb 0 pwl(0 0 600n 0 601n {vdd})

* input at the common mode through its source impedance
vin_source in_s 0 0.9
rinp in_s vinp 1k
rinn in_s vinn 1k
cinp vinp 0 200f
cinn vinn 0 200f

* clock through a kit buffer
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p {period/2-200p} {period})
rclk clk_source clk_ideal 100
xbuf_clk clk_ideal 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator stand-in, a toggle flop so that up and dn pulses alternate
vstart start 0 pwl(0 0 5n 0 5.2n {vdd})
xflop_q clk qb start 0 0 vdd vdd q qb sky130_fd_sc_hd__dfrbp_1

xbias vdd 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp ctdsm_bias
xcore vdd 0 vinp vinn x1p x1n clk q qb vcm vdump ib_int1 ib_dac ib_ramp vthr int_rst int_rstb pwr_on pwr_onb ctdsm_core

.csparam half={vdd/2}

.option reltol=3e-4
.tran 20p 1.9u 0 100p
.control
save v(clk) v(x1p) v(x1n)

* nominal period, then 0.9 and 1.1 times it
compose periods values 97.66n 87.894n 107.426n
compose step values 0 0 0
let run_index = 0
while run_index < 3
  let period_now = periods[run_index]
  alterparam period = $&period_now
  reset
  echo "run $&run_index at period $&period_now s"
  run

  * differential step of x1 over four pulses, two up and two down, after the bias has settled
  let x1_diff = v(x1p) - v(x1n)
  meas tran edge1 when v(clk)=half rise=1 td=1.35u
  meas tran edge2 when v(clk)=half rise=2 td=1.35u
  meas tran edge3 when v(clk)=half rise=3 td=1.35u
  meas tran edge4 when v(clk)=half rise=4 td=1.35u
  meas tran edge5 when v(clk)=half rise=5 td=1.35u
  meas tran d1 find x1_diff at=$&edge1
  meas tran d2 find x1_diff at=$&edge2
  meas tran d3 find x1_diff at=$&edge3
  meas tran d4 find x1_diff at=$&edge4
  meas tran d5 find x1_diff at=$&edge5
  let step_now = (abs(d2 - d1) + abs(d3 - d2) + abs(d4 - d3) + abs(d5 - d4))/4
  let step[run_index] = step_now
  echo "run $&run_index x1 step per pulse $&step_now V"
  destroy all
  let run_index = run_index + 1
end

let charge_shift = 100*max(abs(step[1]/step[0] - 1), abs(step[2]/step[0] - 1))
let step_mv = step[0]*1e3
echo "charge_shift_pct = $&charge_shift"
echo "x1_step_mv = $&step_mv"
.endc
.end
