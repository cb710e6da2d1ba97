* ctdsm DAC charge per pulse against clock period and duty cycle

.param period=97.66n duty=0.5

* supplies and references
vdd vdd 0 {vdd}
vthr vthr 0 0.599
vdump vdump 0 0.9
von pwr_on 0 {vdd}
vonb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}

* bias currents at their typical values
idac vdd ib_dac 9.116u
iramp vdd ib_ramp 6.163u

* first integrator outputs held at the common mode
vx1p x1p 0 0.9
vx1n x1n 0 0.9

* clock through a kit buffer
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p {duty*period-200p} {period})
rclk clk_source clk_ideal 100
xbuf_clk clk_ideal 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator stand-in, a toggle flop so that up and dn pulses alternate
vstart start 0 pwl(0 0 5n 0 5.2n {vdd})
xflop_q clk qb start 0 0 vdd vdd q qb sky130_fd_sc_hd__dfrbp_1

xpulse vdd 0 clk q qb ib_ramp vthr pwr_on pwr_onb up upb dn dnb dump dumpb ctdsm_pulse
xdac vdd 0 x1p x1n vdump ib_dac up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb ctdsm_dac

* wiring from the pulse generator to the switches, about 60 um each
cw_up up 0 6f
cw_upb upb 0 6f
cw_dn dn 0 6f
cw_dnb dnb 0 6f
cw_dump dump 0 6f
cw_dumpb dumpb 0 6f

.csparam half={vdd/2}

* Tighten reltol, because at the default the step control leaves about 0.15% of noise on the charge
* of a pulse, a third of the limit.
.option reltol=3e-4
.tran 20p 460n 0 100p
.control
save v(clk) v(up) v(dn) i(vx1p) i(vx1n)

* list the runs, nominal period, 0.9 and 1.1 times it, then 40% and 60% duty
compose periods values 97.66n 87.894n 107.426n 97.66n 97.66n
compose duties values 0.5 0.5 0.5 0.4 0.6
compose charge values 0 0 0 0 0
compose pulse_end values 0 0
let run_index = 0
while run_index < 5
  let period_now = periods[run_index]
  let duty_now = duties[run_index]
  alterparam period = $&period_now
  alterparam duty = $&duty_now
  reset
  echo "run $&run_index at period $&period_now s and duty $&duty_now"
  run

  * average the first four cycles, two up and two down pulses
  meas tran edge1 when v(clk)=half rise=1
  meas tran edge2 when v(clk)=half rise=2
  meas tran edge3 when v(clk)=half rise=3
  meas tran edge4 when v(clk)=half rise=4
  meas tran edge5 when v(clk)=half rise=5
  let injected = (i(vx1n) - i(vx1p))/2
  meas tran q1 integ injected from=$&edge1 to=$&edge2
  meas tran q2 integ injected from=$&edge2 to=$&edge3
  meas tran q3 integ injected from=$&edge3 to=$&edge4
  meas tran q4 integ injected from=$&edge4 to=$&edge5
  let charge_now = (abs(q1) + abs(q2) + abs(q3) + abs(q4))/4
  let charge[run_index] = charge_now
  echo "run $&run_index charge per pulse $&charge_now C"

  * time the end of the third pulse to the next edge at the short period
  if run_index eq 1
    let drive = v(up) + v(dn)
    meas tran pulse_fall when drive=half fall=1 td=$&edge3
    let pulse_end[0] = edge4 - pulse_fall
  end
  destroy all
  let run_index = run_index + 1
end

let period_shift = 100*max(abs(charge[1]/charge[0] - 1), abs(charge[2]/charge[0] - 1))
let duty_shift = 100*max(abs(charge[3]/charge[0] - 1), abs(charge[4]/charge[0] - 1))
let pulse_end_ns = pulse_end[0]*1e9
let charge_pc = charge[0]*1e12
echo "charge_shift_pct = $&period_shift"
echo "duty_shift_pct = $&duty_shift"
echo "pulse_end_ns = $&pulse_end_ns"
echo "charge_pc = $&charge_pc"
.endc
.end
