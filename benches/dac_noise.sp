* ctdsm DAC current noise in band, with its bias

* supply, reference and static controls
vdd vdd 0 {vdd}
vref_source vref_src 0 dc 1.2 ac 1
rref vref_src vref 1k
von pwr_on 0 {vdd}
vonb pwr_onb 0 0
vrst int_rst 0 0
vrstb int_rstb 0 {vdd}

* steering held with up on
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}
vdump_on dump 0 0
vdump_onb dumpb 0 {vdd}

* first integrator outputs held at the common mode
vx1p x1p 0 0.9
vx1n x1n 0 0.9

xbias vdd 0 vref pwr_on pwr_onb int_rst vcm vthr vdump ib_int1 ib_int2 ib_gres ib_sum ib_dac ib_ramp ctdsm_bias
xdac vdd 0 x1p x1n vdump ib_dac up upb dn dnb dump dumpb int_rst int_rstb pwr_on pwr_onb ctdsm_dac

* stand-ins for the bias inputs of the other blocks
xload_int1 ib_int1 ib_int1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_int2 ib_int2 ib_int2 0 0 sky130_fd_pr__nfet_01v8 w=5 nf=5 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_gres ib_gres ib_gres 0 0 sky130_fd_pr__nfet_01v8 w=2 nf=2 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_sum ib_sum ib_sum 0 0 sky130_fd_pr__nfet_01v8 w=10 nf=10 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_ramp ib_ramp ib_ramp 0 0 sky130_fd_pr__nfet_01v8 w=6 nf=6 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_vdump vdump 0 20f
cw_ib_dac ib_dac 0 10f

* differential short-circuit current into x1, as a voltage for .noise
bsense sense 0 v = 0.5*(i(vx1n) - i(vx1p))

* Use the sparse solver, because KLU gives wrong .noise results in this ngspice. The operating point
* needs gmin stepping, and .noise solves it again with the default iteration limit, so raise it.
.option sparse itl1=2000 gminsteps=50

.control
* The bitstream multiplies the DAC current by +1 and -1. A loop-model run at -6 dBFS leaves 0.32 of
* the in-band rms of the DAC's relative noise in band, referred to 0.6 V of full scale.
foreach temperature 27 105
  option temp=$temperature
  op
  let i_dac = v(sense)
  set i_dac_value = $&i_dac
  noise v(sense) vref_source dec 40 200 80k
  let i_rms = onoise_total
  let noise_uv = 1e6*i_rms/$i_dac_value*0.6*0.32
  let i_dac_ua = $i_dac_value*1e6
  let i_rms_pa = i_rms*1e12
  echo "estimate from .noise at $temperature C: I_dac $&i_dac_ua uA, $&i_rms_pa pA rms in band"
  if $temperature eq 27
    echo "dac_noise_uv = $&noise_uv"
    echo "i_dac_ua = $&i_dac_ua"
  else
    echo "dac_noise_hot_uv = $&noise_uv"
  end
end
.endc
.end
