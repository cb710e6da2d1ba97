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
.save v(clk) v(en) v(dout) v(valid) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.vdump)
+ v(xdut.xcore.up) v(xdut.xcore.dn)
* The DAC's bias lines and unit drains give its source and sink at valid, through a copy of one unit
* of each in a short second circuit, without the common-mode motion of x1. They are saved under their
* schematic names and their extracted ones (xdac_pgate): a name that the netlist lacks is not saved,
* and dac.txt takes whichever was.
.save v(xdut.xcore.xdac.pgate) v(xdut.xcore.xdac.psrc) v(xdut.xcore.xdac.ngate) v(xdut.xcore.xdac.nsrc)
+ v(xdut.xcore.xdac_pgate) v(xdut.xcore.xdac_psrc) v(xdut.xcore.xdac_ngate) v(xdut.xcore.xdac_nsrc)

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
wrdata dac.txt all
* time points, rejected steps, iterations and CPU time
rusage all
wrdata modulator.txt v(clk) v(en) v(dout) v(valid) i(vsupply) v(xdut.x1p) v(xdut.x1n) v(xdut.vdump) v(xdut.xcore.up) v(xdut.xcore.dn)
.endc
.end
