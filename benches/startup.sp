* bias start-up from zero state and after a supply ramp

* enable at 100 ns with the supply up, zero state
vdd_en vdd_en 0 {vdd}
ven en_src 0 pwl(0 0 100n 0 100.5n {vdd})
ren en_src pwr_en 1k
xen_inv vdd_en 0 pwr_en pwr_enb enable_inverter
vref_en vref_en_src 0 1.2
rref_en vref_en_src vref_en 1k
xen vdd_en 0 vref_en pwr_en pwr_enb 0 en_vcm en_vthr en_vdump en_int1 en_int2 en_gres en_sum en_dac en_ramp ctdsm_bias
xen_load vdd_en en_vcm en_vthr en_vdump en_int1 en_int2 en_gres en_sum en_dac en_ramp bias_load

* supply ramp from zero over 1 us, pwr_on following the supply
* The bandgap output ramps with the supply and reaches 1.2 V with it, so settling is timed from the end
* of the ramp, when every input of the bias has stopped moving.
vdd_ramp vdd_ramp 0 pwl(0 0 100n 0 1.1u {vdd})
vref_ramp vref_ramp_src 0 pwl(0 0 100n 0 1.1u 1.2)
rref_ramp vref_ramp_src vref_ramp 1k
rpwr_ramp vdd_ramp pwr_ramp 1k
rpwrb_ramp pwr_rampb 0 1k
xramp vdd_ramp 0 vref_ramp pwr_ramp pwr_rampb 0 rp_vcm rp_vthr rp_vdump rp_int1 rp_int2 rp_gres rp_sum rp_dac rp_ramp ctdsm_bias
xramp_load vdd_ramp rp_vcm rp_vthr rp_vdump rp_int1 rp_int2 rp_gres rp_sum rp_dac rp_ramp bias_load

* sequencer output stand-in
.subckt enable_inverter vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends

* stand-ins for the blocks fed by the bias
.subckt bias_load vdd vcm vthr vdump int1 int2 gres sum dac ramp
vm1 int1 i1 0
xd1 i1 i1 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=4 l=2 ad=1.16 as=1.74 pd=9.16 ps=13.74
vm2 int2 i2 0
xd2 i2 i2 0 0 sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
vmg gres ig 0
xdg ig ig 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vms sum is 0
xds is is 0 0 sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
vmd dac id 0
xdd id id 0 0 sky130_fd_pr__nfet_01v8 w=8 nf=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
vmr ramp ir 0
xdr ir ir 0 0 sky130_fd_pr__nfet_01v8 w=6 nf=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
cvcm vcm 0 300f
cvthr vthr 0 100f
cdump vdump 0 200f
idump vdump 0 1u
.ends

* Use Gear integration, because trapezoidal ringing in the diode currents outlives every edge and is
* only cleared at the next breakpoint, which reads as a late excursion.
.option method=gear
.tran 1n 3.1u 0 5n uic
.control
run

* report final levels
let t_end = length(time) - 1
let vcm_v = v(en_vcm)[t_end]
let vthr_v = v(en_vthr)[t_end]
let vdump_v = v(en_vdump)[t_end]
let dac_ua = i(v.xen_load.vmd)[t_end]*1e6
let ramp_ua = i(v.xen_load.vmr)[t_end]*1e6
let int1_ua = i(v.xen_load.vm1)[t_end]*1e6
let int2_ua = i(v.xen_load.vm2)[t_end]*1e6
let gres_ua = i(v.xen_load.vmg)[t_end]*1e6
let sum_ua = i(v.xen_load.vms)[t_end]*1e6
let vref_ua = i(vref_en)[t_end]*(-1e6)
let supply_ua = -i(vdd_en)[t_end]*1e6
echo "vcm_v = $&vcm_v"
echo "vthr_v = $&vthr_v"
echo "vdump_v = $&vdump_v"
echo "ib_dac_ua = $&dac_ua"
echo "ib_ramp_ua = $&ramp_ua"
echo "ib_int1_ua = $&int1_ua"
echo "ib_int2_ua = $&int2_ua"
echo "ib_gres_ua = $&gres_ua"
echo "ib_sum_ua = $&sum_ua"
echo "vref_ua = $&vref_ua"
echo "bias_supply_ua = $&supply_ua"

* Time each output's last excursion beyond 1% of its final value, looking only after the stimulus has
* stopped. Before that the final value is not yet defined, and an output that tracks a moving input
* would count as settled early.
let window_en = time ge 100n
let window_rp = time ge 1.1u
let late_en = 100n
let late_rp = 1.1u
foreach sig v(en_vcm) v(en_vthr) v(en_vdump) i(v.xen_load.vm1) i(v.xen_load.vm2) i(v.xen_load.vmg) i(v.xen_load.vms) i(v.xen_load.vmd) i(v.xen_load.vmr)
  let wave = $sig
  let outside = window_en*(abs(wave - wave[t_end]) gt 0.01*abs(wave[t_end]))
  let last = vecmax(time*outside)
  if last > late_en
    let late_en = last
  end
end
foreach sig v(rp_vcm) v(rp_vthr) v(rp_vdump) i(v.xramp_load.vm1) i(v.xramp_load.vm2) i(v.xramp_load.vmg) i(v.xramp_load.vms) i(v.xramp_load.vmd) i(v.xramp_load.vmr)
  let wave = $sig
  let outside = window_rp*(abs(wave - wave[t_end]) gt 0.01*abs(wave[t_end]))
  let last = vecmax(time*outside)
  if last > late_rp
    let late_rp = last
  end
end
let settle_enable_us = (late_en - 100n)*1e6
let settle_ramp_us = (late_rp - 1.1u)*1e6
let settle_us = max(settle_enable_us, settle_ramp_us)
echo "settle_enable_us = $&settle_enable_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_us = $&settle_us"
.endc
.end
