* ctdsm modulator at half scale
.include circuits/ctdsm_core.spice
.include circuits/ctdsm.spice
.include benches/ctdsm_seq_cosim.spice
.param period=97.66n
.include benches/modulator_setup.spice

* input at +0.3 V differential, 0.9 V common mode
vinp_source inp_s 0 1.05
vinn_source inn_s 0 0.75

* Save only what the measurement reads, because every node of a 28.8 us run costs memory and time.
* The DAC's cascode currents give its source and sink at valid without the common-mode motion of x1.
.save v(clk) v(en) v(dout) v(valid) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.vdump)
+ v(xdut.xcore.up) v(xdut.xcore.dn) @m.xdut.xcore.xdac.xmp_cas.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xdac.xmn_cas.msky130_fd_pr__nfet_01v8[id]

* The largest step that loses no DAC pulse at any corner or sample, see the design notes.
* The truncation error check misses the flips of the pulse generator's gates, which land inside one
* step, so this cap over the whole cycle sets where each pulse starts and ends.
* KLU factors and solves in two thirds of the default solver's time. The device loads take three
* quarters of the run, so the whole run gains about 5 %.
.option klu
.tran 0.5n 28.8u 0 0.5n

.control
* Restore trtol, which the XSPICE devices cut to 1 for the whole deck.
set xtrtol=7
set wr_singlescale
set wr_vecnames
set numdgt=9
run
* time points, rejected steps, iterations and CPU time
rusage all
wrdata modulator.txt v(clk) v(en) v(dout) v(valid) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.vdump) v(xdut.xcore.up) v(xdut.xcore.dn) @m.xdut.xcore.xdac.xmp_cas.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xdac.xmn_cas.msky130_fd_pr__nfet_01v8[id]
.endc
.end
