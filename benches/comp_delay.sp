* comparator clock-to-q and supply current

* supplies and clock
vdd vdd 0 {vdd}
vpwr pwr_on 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 20n 200p 200p 48.63n 97.66n)
rclk clk_src clk 100

* input of alternating sign, 1 mV, about 0.9 V common mode
.param vin = 1m
vcm cm 0 0.9
vdiff dsrc 0 pulse({-vin/2} {vin/2} 0 1n 1n 96.66n 195.32n)
ep sp_src cm dsrc 0 1
en sn_src cm dsrc 0 -1
rsp sp_src vsp 3k
rsn sn_src vsn 3k
csp vsp 0 100f
csn vsn 0 100f

* comparator and its loads
xdut vdd 0 vsp vsn clk pwr_on q qb ctdsm_comp
xload_q vdd 0 q loadq comp_load_inverter
xload_qb vdd 0 qb loadqb comp_load_inverter
cpin q 0 50f
cq qb 0 10f

.subckt comp_load_inverter vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

.tran 10p 430n
.control
run
let vhalf = 0.5*v(vdd)[0]

* measure both signs after the first settled cycles
meas tran t_pos trig v(clk) val=$&vhalf rise=1 td=210n targ v(q) val=$&vhalf rise=1 td=210n
meas tran t_neg trig v(clk) val=$&vhalf rise=1 td=300n targ v(q) val=$&vhalf fall=1 td=300n
let pos_ns = t_pos*1e9
let neg_ns = t_neg*1e9
let clk_to_q_ns = max(t_pos, t_neg)*1e9
echo "clk_to_q_pos_ns = $&pos_ns"
echo "clk_to_q_neg_ns = $&neg_ns"
echo "clk_to_q_ns = $&clk_to_q_ns"

* average supply current over two whole cycles
meas tran i_avg avg i(vdd) from=214.2n to=409.5n
let supply_ua = -i_avg*1e6
echo "comp_supply_ua = $&supply_ua"
.endc
.end
