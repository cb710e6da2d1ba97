* ctdsm density gain over temperature
.include circuits/ctdsm_core.spice

.param vin=0

* supply, reference and static controls
vdd vdd 0 {vdd}
vref_source vref_s 0 1.2
rref vref_s vref 1k
vpwr pwr_on 0 {vdd}
vpwrb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}

* input through 1 kOhm sources
vinp_source inp_s 0 {0.9 + vin/2}
vinn_source inn_s 0 {0.9 - vin/2}
rinp inp_s vinp 1k
rinn inn_s vinn 1k

* first integrator outputs held at the common mode to read the current
vx1p x1p 0 0.9
vx1n x1n 0 0.9

* clock through a kit buffer
vclk clk_s 0 pulse(0 {vdd} 20n 200p 200p 48.63n 97.66n)
xclk clk_s 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* comparator stand-in, a toggle flop so that up and dn pulses alternate
vstart start 0 pwl(0 0 5n 0 5.2n {vdd})
xflop_q clk qb start 0 0 vdd vdd q qb sky130_fd_sc_hd__dfrbp_1

* core, its bias and the other blocks that the bias feeds
xbias vdd 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp ctdsm_bias
xcore vdd 0 vinp vinn x1p x1n clk q qb vcm vdump ib_int1 ib_dac ib_ramp vthr int_rst int_rstb pwr_on pwr_onb
+ ctdsm_core
xint2 vdd 0 x1p x1n x2p x2n vcm ib_int2 int_rst int_rstb pwr_on pwr_onb ctdsm_int2
xgres vdd 0 x2p x2n x1p x1n ib_gres pwr_on pwr_onb ctdsm_gres
xsum vdd 0 x1p x1n x2p x2n vsp vsn vcm ib_sum pwr_on pwr_onb ctdsm_sum

.csparam half={vdd/2}
.option reltol=3e-4
.tran 20p 460n 0 100p

.control
* sweep the temperature range at this corner's process and supply
* Each temperature runs four cycles at +0.3 V and at -0.3 V with up and dn pulses alternating. The pulses
* cancel in the net charge of the four cycles, which leaves the input's, and the input's sign alternates
* in each cycle's magnitude, which leaves the pulse's.
compose temps values -40 27 105
compose excess values 0 0 0
let index = 0
while index < 3
  let temp_now = temps[index]
  compose net values 0 0
  compose pulse values 0 0
  let run_index = 0
  while run_index < 2
    let input_now = 0.3 - 0.6*run_index
    alterparam vin = $&input_now
    reset
    * set the temperature after reset, which restores the deck's own
    option temp = $&temp_now
    run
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
    let net[run_index] = q1 + q2 + q3 + q4
    let pulse[run_index] = (abs(q1) + abs(q2) + abs(q3) + abs(q4))/4
    destroy all
    let run_index = run_index + 1
  end
  let charge = (pulse[0] + pulse[1])/2
  let signal = abs(net[0] - net[1])/8
  let excess[index] = signal/(2*charge)
  echo "at $&temp_now C: input charge $&signal C a cycle at 0.3 V, charge per pulse $&charge C"
  let index = index + 1
end

let density_cold = 0.5 + excess[0]
let density_room = 0.5 + excess[1]
let density_hot = 0.5 + excess[2]
let tc = (excess[2] - excess[0])/excess[1]/145*1e6
echo "density_cold = $&density_cold"
echo "density_room = $&density_room"
echo "density_hot = $&density_hot"
echo "gain_tc_ppm = $&tc"
.endc
.end
