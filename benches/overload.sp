* ctdsm overload and recovery
.include circuits/ctdsm_core.spice
.include circuits/ctdsm.spice
.include benches/ctdsm_seq_cosim.spice
.param period=97.66n
.include benches/modulator_setup.spice

* input at 1.1 times full scale from 3.5 us to 8 us, then at +0.3 V differential
vinp_source inp_s 0 pwl(0 1.05 3.5u 1.05 3.51u 1.23 8u 1.23 8.01u 1.05)
vinn_source inn_s 0 pwl(0 0.75 3.5u 0.75 3.51u 0.57 8u 0.57 8.01u 0.75)

.save v(clk) v(en) v(dout) v(valid) v(ovr) v(vinp) v(vinn) v(xdut.xcore.up) v(xdut.xcore.dn)

* KLU factors and solves in two thirds of the default solver's time. The device loads take three
* quarters of the run, so the whole run gains about 5 %.
.option klu
.tran 0.5n 28u 0 0.5n

.control
* Restore trtol, which the XSPICE devices cut to 1 for the whole deck.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=9
run
* time points, rejected steps, iterations and CPU time
rusage all
wrdata overload.txt v(clk) v(en) v(dout) v(valid) v(ovr) v(vinp) v(vinn) v(xdut.xcore.up) v(xdut.xcore.dn)
.endc
.end
