* comparator clock-to-q, memory and supply current

* supplies
vdd vdd 0 {vdd}
vdd_comp vdd_comp 0 {vdd}
vpwr pwr_on 0 {vdd}

* clock through a kit buffer
.param period = 97.66n
vclk clk_source 0 pulse(0 {vdd} 20n 200p 200p 48.63n {period})
rclk clk_source clk_ideal 100
xbuf_clk clk_ideal 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
cw_clk clk 0 10f

* Each side steps 60 ns after a rising edge, while the latch is in reset, and reaches the next edge
* through the summer's output resistance. Edges 0 to 8 see +100, -100, +1, -1, +100, -1, +1, -100
* and +1 mV, so q toggles at every edge from the second, and each small input follows a large or
* small one of the other sign.
.param cm = 0.9
.param big = 100m
.param small = 1m
.param tstep = 80n
vsp_source sp_source 0 pwl(0 {cm+big/2}
+ {tstep} {cm+big/2} {tstep+1n} {cm-big/2}
+ {tstep+period} {cm-big/2} {tstep+period+1n} {cm+small/2}
+ {tstep+2*period} {cm+small/2} {tstep+2*period+1n} {cm-small/2}
+ {tstep+3*period} {cm-small/2} {tstep+3*period+1n} {cm+big/2}
+ {tstep+4*period} {cm+big/2} {tstep+4*period+1n} {cm-small/2}
+ {tstep+5*period} {cm-small/2} {tstep+5*period+1n} {cm+small/2}
+ {tstep+6*period} {cm+small/2} {tstep+6*period+1n} {cm-big/2}
+ {tstep+7*period} {cm-big/2} {tstep+7*period+1n} {cm+small/2})
vsn_source sn_source 0 pwl(0 {cm-big/2}
+ {tstep} {cm-big/2} {tstep+1n} {cm+big/2}
+ {tstep+period} {cm+big/2} {tstep+period+1n} {cm-small/2}
+ {tstep+2*period} {cm-small/2} {tstep+2*period+1n} {cm+small/2}
+ {tstep+3*period} {cm+small/2} {tstep+3*period+1n} {cm-big/2}
+ {tstep+4*period} {cm-big/2} {tstep+4*period+1n} {cm+small/2}
+ {tstep+5*period} {cm+small/2} {tstep+5*period+1n} {cm-small/2}
+ {tstep+6*period} {cm-small/2} {tstep+6*period+1n} {cm+big/2}
+ {tstep+7*period} {cm+big/2} {tstep+7*period+1n} {cm-small/2})

* summer output resistance and wiring
rsp sp_source vsp 100k
rsn sn_source vsn 100k
csp vsp 0 40f
csn vsn 0 40f

xdut vdd_comp 0 vsp vsn clk pwr_on q qb ctdsm_comp

* loads: pulse generator gates, dout driver, sequencer input and wiring (estimate)
xload_up q vdd 0 0 vdd vdd up_load sky130_fd_sc_hd__nand2_1
xload_dn qb vdd 0 0 vdd vdd dn_load sky130_fd_sc_hd__nand2_1
xload_dout q 0 0 vdd vdd dout sky130_fd_sc_hd__buf_4
cup_load up_load 0 5f
cdn_load dn_load 0 5f
cdout dout 0 100f
cw_q q 0 8f
cw_qb qb 0 5f

.tran 10p 830n
.control
run
let half = 0.5*v(vdd)[0]
let edge = 20n
compose big_input values 1 1 0 0 1 0 0 1 0
let errors = 0

* check every decision 15 ns after its edge
let want = 1
let k = 0
repeat 9
  let sample = edge + k*97.66n + 15n
  let q_at = -1
  meas tran q_at find v(q) at=$&sample
  let got = q_at gt half
  if q_at lt 0
    let errors = errors + 1
  else
    if got ne want
      let errors = errors + 1
      echo "decision at edge $&k is wrong"
    end
  end
  let want = 1 - want
  let k = k + 1
end

* time q and qb at each toggle, with 1 mV and 100 mV inputs kept apart
let worst_small = 0
let worst_big = 0
let rising = 1
let k = 2
repeat 7
  let start = edge + k*97.66n - 2n
  let tq = -1
  let tqb = -1
  if rising
    meas tran tq trig v(clk) val=$&half rise=1 td=$&start targ v(q) val=$&half rise=1 td=$&start
    meas tran tqb trig v(clk) val=$&half rise=1 td=$&start targ v(qb) val=$&half fall=1 td=$&start
  else
    meas tran tq trig v(clk) val=$&half rise=1 td=$&start targ v(q) val=$&half fall=1 td=$&start
    meas tran tqb trig v(clk) val=$&half rise=1 td=$&start targ v(qb) val=$&half rise=1 td=$&start
  end
  if tq lt 0 or tqb lt 0 or tq gt 50n or tqb gt 50n
    let errors = errors + 1
    echo "no output edge after edge $&k"
  end
  let delay = max(tq, tqb)
  if big_input[k]
    let worst_big = max(worst_big, delay)
  else
    let worst_small = max(worst_small, delay)
  end
  let rising = 1 - rising
  let k = k + 1
end
echo "comp_errors = $&errors"

* report only when every decision and edge was found
let clk_to_q_1mv_ns = worst_small*1e9
let clk_to_q_100mv_ns = worst_big*1e9
let clk_to_q_ns = max(worst_small, worst_big)*1e9
if errors = 0
  echo "clk_to_q_1mv_ns = $&clk_to_q_1mv_ns"
  echo "clk_to_q_100mv_ns = $&clk_to_q_100mv_ns"
  echo "clk_to_q_ns = $&clk_to_q_ns"
else
  echo "clk_to_q_ns is not printed, because a decision or an output edge is missing"
end

* average comparator current over seven whole cycles
let t_from = edge + 97.66n
let t_to = edge + 8*97.66n
meas tran i_avg avg i(vdd_comp) from=$&t_from to=$&t_to
let comp_ua = -i_avg*1e6
echo "comp_ua = $&comp_ua"
.endc
.end
