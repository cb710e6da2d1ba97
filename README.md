# ctdsm

ctdsm is a second-order, one-bit continuous-time delta-sigma modulator on SKY130 for rail-voltage and
load-current telemetry. It converts a ±0.6 V differential input (0.9 V common mode) into a bitstream at
10.24 MHz (OSR 64, 80 kHz band). Its feedback DAC delivers delayed return-to-zero current pulses of fixed
width (td1 = 8 ns after the clock edge, td2 = 34 ns wide), so that clock-edge jitter does not change the
charge of a pulse. Every block is a transistor-level subcircuit on the kit's devices, and the sequencer
is synthesisable SystemVerilog mapped to sky130_fd_sc_hd cells.

```
                 +------------------------ ctdsm_core ------------------------+
 vinp, vinn ---->| ctdsm_int1 (Gm1, C1) ---------------------------------------+---> x1
                 |      ^ DAC current pulses                                   |
                 | ctdsm_dac <-- up, dn, dump -- ctdsm_pulse <-- clk, q, qb     |
                 +-------------------------------------------------------------+
 x1 ---> ctdsm_int2 (Gm2, C2) ---> x2 ---> ctdsm_gres ---> x1
 x1, x2 ---> ctdsm_sum ---> vsp, vsn ---> ctdsm_comp (clk) ---> q, qb ---> dout
 en, clk, dout ---> ctdsm_seq ---> pwr_on, int_rst, valid, ovr
 vref ---> ctdsm_bias ---> vcm, vthr, vdump and the bias current of every block
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 V to 1.98 V) and ground |
| vinp, vinn | input | ±0.6 V differential full scale at 0.9 V common mode |
| vref | input | 1.2 V from the chip's bandgap, sets full scale |
| clk | input | 10.24 MHz, ±10 % |
| en | input | asserted to convert, deasserted for power-down |
| dout | output | bitstream, changes after the rising edge of clk |
| valid | output | asserted once the loop has settled after en or an overload |
| ovr | output | asserted after an overload until en falls |

## Results

Every figure below comes from the schematic unless the row says otherwise, from one `signoff run
signoff/ctdsm.toml` in a fresh clone of commit dc6db3d (report in `build/signoff/ctdsm/report.json`).
In that run the modulator's measurement at ss_cold stopped after printing its figures, because its
check on the sequencer's second circuit was a fraction of a nanosecond too strict (since relaxed), so
the ss_cold modulator figures come from that run's post.log. The drawn core's figures come from
`signoff run signoff/ctdsm_core.toml` on the extracted layout. The modulator, powerdown and
dac_charge benches of signoff/ctdsm.toml still simulate the core's schematic (see signoff/pending).

| Figure | Limit | Value | Corner | Bench | From |
|---|---|---|---|---|---|
| Ones-density, +0.3 V DC input | 0.73 to 0.77 | 0.777 (missed) | tt | modulator | schematic |
| Ones-density at the other corners | 0.70 to 0.80 | 0.777 (ss_cold), 0.867 (ss_hot, missed), 0.781 (ff_cold) | | modulator | schematic |
| Ones-density, 8 mismatch samples | 0.70 to 0.80 | 0.762 to 0.793 | tt | modulator | schematic |
| Lost DAC pulses after valid | 0 | 0 at every corner and sample | | modulator | schematic |
| Enable to valid | at most 3.0 us | 2.20 us at every corner | | modulator | schematic |
| Enable to valid at 0.9 Ts | | 1.97 us | ss_cold | wakeup_short | schematic |
| Supply current, sequencer gates included | at most 450 uA | 366.8 uA (363.4 analog, 3.4 sequencer) | tt | modulator | schematic |
| x1 common mode at valid against the end of the run | at most 50 mV | 80.7 mV (missed; 356 to 612 mV at the other corners) | tt | modulator | schematic |
| Power-down current at 105 C, clock running | at most 2.0 uA | 1.00 uA (0.43 tt, 0.83 ss) | ff_cold | powerdown | schematic |
| Power-down current at 105 C, clock stopped | stretch 0.5 uA | 0.52 uA | ff_cold | powerdown | schematic |
| DAC charge change, period 0.9 and 1.1 times nominal | at most 0.5 % | 0.054 % (worst, tt) | | dac_charge | schematic |
| DAC charge change, 40 % and 60 % duty | at most 0.5 % | 0.170 % (worst, tt) | | dac_charge | schematic |
| Charge per pulse | | 1.183 pC (1.132 to 1.190 over the corners) | tt | dac_charge | schematic |
| Charge per pulse, mismatch sigma over mean | at most 1.5 % | 1.56 % (missed) | tt | dac_charge | schematic |
| Narrowest pulse latch clear | at least 0.84 ns | 3.2 ns (ss_cold) | | dac_charge | schematic |
| DAC charge change, 0.9 and 1.1 times the period | at most 0.5 % | 0.030 % (worst 0.278 %, ss_hot) | tt | dac_charge | extracted core |
| First transconductor HD3 at full scale | at most -60 dBc | -64.3 dBc (worst -60.04, ss_hot) | tt | gm1_hd3 | schematic |
| First integrator noise, 200 Hz to 80 kHz, estimate | at most 35 uVrms | 36.7 uVrms (missed; 41.6 at 105 C) | tt, 27 C | int1_noise | schematic |
| DAC noise referred to the input, estimate | at most 20 uVrms | 10.6 uVrms (10.1 at 105 C) | tt, 27 C | dac_noise | schematic |
| First integrator common-mode loop margin | at least 55 deg | 69.9 deg (least) | tt | loops | schematic |
| Second integrator common-mode loop margin | at least 55 deg | 66.9 deg (least) | ss_cold | loops | schematic |
| Summer margin | at least 55 deg | 95.8 deg (least) | | loops | schematic |
| Summer common-mode loop margin | at least 55 deg | 73.5 deg (least) | ff_cold | loops | schematic |
| DAC reference amplifier margin | at least 55 deg | 91.5 deg (least 70.3, ss_cold) | tt | bias_loops | schematic |
| Dump buffer margin | at least 55 deg | 87.4 deg (least 87.2, ff_cold) | tt | bias_loops | schematic |
| Overload recovery, density over 128 cycles after valid returns | 0.70 to 0.80 | 0.742 (0.773 at ff_cold) | tt | overload | schematic |
| First transconductor HD3, 8 mismatch samples | at most -60 dBc | -65.1 to -63.5 dBc | tt | gm1_hd3 | schematic |
| First integrator DC gain | at least 50 dB | 52.7 dB (49.5 at ss_hot, missed) | tt | loops | schematic |
| Bias settling, worst of enable and supply ramp | at most 0.8 us | 0.54 us (worst 0.64 us, ss_hot) | tt | startup | schematic |
| Comparator clock to output | at most 4 ns | 0.74 ns (worst 1.65 ns, ss_cold) | tt | comp_delay | schematic |
| Density from block figures, 27 C | | 0.731 | tt | gain | schematic |
| Temperature coefficient of the density gain | within ±100 ppm/K | -717 ppm/K (missed; -537 to -783 elsewhere) | tt | gain | schematic |
| Drawn core | DRC and LVS clean | both clean, 300,257 um² | | ctdsm_core | layout |

The density rows fail because x1's common mode sits 0.17 to 0.49 V below vcm while the loop runs
(x1_cm_v of the modulator bench), although the first integrator holds it in its block benches, where
x1 is held at 0.9 V. `signoff/pending` gives every open row with its best figure and its reason.

One modulator run takes 17.5 to 21.5 CPU minutes with the 0.5 ns step while other runs share the
machine (cpu_minutes of the modulator bench), and the sequencer's second circuit adds about 2.5
minutes. The time step was chosen by the pulse count, see doc/design_notes.rst. The signoff run of
signoff/ctdsm.toml took 84 minutes of wall time, and signoff/ctdsm_core.toml 23 minutes, while they
shared the machine. `make check` runs the two at once.

## Layout

The core (first integrator, DAC and pulse generator) is drawn by `layout/ctdsm_core.py` with
`klayout.db` and measures 323.9 by 927.1 um (300,257 um²), of which two rows hold devices that its
floorplan does not yet place. doc/ctdsm_core_layout.rst describes the drawing, and `make layout`
writes the GDS under build/.

![ctdsm_core layout](doc/ctdsm_core_layout.png)

## Commands

```
make sim          # the whole modulator at tt through signoff sim
make check        # pytest, signoff run on every configuration in signoff/, then signoff/pending
make layout       # draw the core into build/layout/ctdsm_core.gds
make -j6 crossings  # block benches at the crossings of the specification's ranges, outside CI
```

`make check` needs ngspice, Icarus Verilog, Yosys, KLayout's Python module, Magic and Netgen, the
SKY130 kit under `$PDK_ROOT` and the `signoff` tool, which the project requires for its sign-off.
Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing row is
listed in `signoff/pending`, with its best figure and the reason.

## Design documents

doc/design_review.rst holds the review of the plan, with the test or run that covers each case, and
doc/design_notes.rst keeps each design failure met so far with its cause and fix. model/loop.py designs
the noise transfer function, maps it to the loop coefficients and prints the component values
(`make loop`).
