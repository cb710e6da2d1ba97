* bias start-up from zero state and after a supply ramp

* enable after 100 ns at full supply
vdd_en vdd_en 0 {vdd}
ven pwr_en 0 pwl(0 0 100n 0 101n {vdd})
ebn pwr_enb 0 vdd_en pwr_en 1
vref_en vref_en 0 1.2
xen vdd_en 0 vref_en pwr_en pwr_enb 0 en_vcm en_vthr en_vdump en_int1 en_int2 en_gres en_sum en_dac en_ramp ctdsm_bias
xen_load vdd_en en_vcm en_vthr en_vdump en_int1 en_int2 en_gres en_sum en_dac en_ramp en_i1 en_i2 en_ig en_is en_id en_ir bias_load

* supply ramp over 10 us with pwr_on tied high
vdd_ramp vdd_ramp 0 pwl(0 0 10u {vdd})
vref_ramp vref_ramp 0 pwl(0 0 10u 1.2)
vgnd_ramp pwr_rampb 0 0
xramp vdd_ramp 0 vref_ramp vdd_ramp pwr_rampb 0 rp_vcm rp_vthr rp_vdump rp_int1 rp_int2 rp_gres rp_sum rp_dac rp_ramp ctdsm_bias
xramp_load vdd_ramp rp_vcm rp_vthr rp_vdump rp_int1 rp_int2 rp_gres rp_sum rp_dac rp_ramp rp_i1 rp_i2 rp_ig rp_is rp_id rp_ir bias_load

* stand-ins for the blocks fed by the bias
.subckt bias_load vdd vcm vthr vdump int1 int2 gres sum dac ramp i1 i2 ig is id ir
vm1 int1 i1 0
xd1 i1 i1 0 0 sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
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
cvcm vcm 0 100f
cvthr vthr 0 30f
cdump vdump 0 500f
idump vdump 0 2u
.ends

.tran 2n 14u uic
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
let supply_ua = -i(vdd_en)[t_end]*1e6
echo "vcm_v = $&vcm_v"
echo "vthr_v = $&vthr_v"
echo "vdump_v = $&vdump_v"
echo "ib_dac_ua = $&dac_ua"
echo "ib_ramp_ua = $&ramp_ua"
echo "ib_int1_ua = $&int1_ua"
echo "bias_supply_ua = $&supply_ua"

* time of the last excursion beyond 1% of the final value, per output
let late_en = 0
let late_rp = 0
foreach sig v(en_vcm) v(en_vthr) v(en_vdump) i(v.xen_load.vm1) i(v.xen_load.vm2) i(v.xen_load.vmg) i(v.xen_load.vms) i(v.xen_load.vmd) i(v.xen_load.vmr)
  let wave = $sig
  let outside = abs(wave - wave[t_end]) gt 0.01*abs(wave[t_end])
  let last = vecmax(time*outside)
  if last > late_en
    let late_en = last
  end
end
foreach sig v(rp_vcm) v(rp_vthr) v(rp_vdump) i(v.xramp_load.vm1) i(v.xramp_load.vm2) i(v.xramp_load.vmg) i(v.xramp_load.vms) i(v.xramp_load.vmd) i(v.xramp_load.vmr)
  let wave = $sig
  let outside = abs(wave - wave[t_end]) gt 0.01*abs(wave[t_end])
  let last = vecmax(time*outside)
  if last > late_rp
    let late_rp = last
  end
end
let settle_enable_us = (late_en - 100n)*1e6
let settle_ramp_us = (late_rp - 10u)*1e6
let settle_us = max(settle_enable_us, settle_ramp_us)
echo "settle_enable_us = $&settle_enable_us"
echo "settle_ramp_us = $&settle_ramp_us"
echo "settle_us = $&settle_us"
.endc
.end
