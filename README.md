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

Every figure below is from the schematic, because no block has been drawn yet. The bench figures come
from the CI run of `make check` in a fresh clone (signoff run, report in
`build/signoff/ctdsm/report.json`), and the SQNR comes from the loop model.

| Figure | Limit | Value | Corner | Run |
|---|---|---|---|---|
| Ones-density, +0.3 V DC input | 0.73 to 0.77 | 0.746 | tt | modulator |
| Ones-density at the other corners | 0.70 to 0.80 | 0.734 (ss_cold), 0.707 (ss_hot), 0.793 (ff_cold) | | modulator |
| Enable to valid | at most 3.0 us | 2.20 us (2.20 us at every corner) | tt | modulator |
| Supply current, converting, without the sequencer | at most 450 uA | 333 uA | tt | modulator |
| Sequencer current, gates at transistor level, converting | budget 10 uA | 3.43 uA | tt | seq_current |
| Power-down current at 105 C, worst clock state | at most 2.0 uA | 1.27 uA (0.89 at ss, 2.58 at ff) | tt | powerdown |
| DAC charge change, period 0.9 and 1.1 times nominal | at most 0.5 % | 0.034 % (worst 0.065 %, ff_cold) | tt | dac_charge |
| DAC charge change, 40 % and 60 % duty | at most 0.5 % | 0.038 % (worst 0.090 %, ss_cold) | tt | dac_charge |
| Pulse end to next edge at 0.9 Ts | at least 20 ns | 45.7 ns (least 45.3 ns, ss_cold) | tt | dac_charge |
| Charge per DAC pulse | | 1.171 pC | tt | dac_charge |
| First transconductor HD3 at full scale | at most -60 dBc | -64.1 dBc (worst -60.2 dBc, ff_cold) | tt | gm1_hd3 |
| First integrator common-mode loop margin | at least 55 deg | 83.0 deg (least 83.0, tt) | tt | loops |
| Second integrator common-mode loop margin | at least 55 deg | 70.8 deg (least 66.2, ss_cold) | tt | loops |
| Summer margin | at least 55 deg | 95.8 deg (least 95.7, ss_cold) | tt | loops |
| Summer common-mode loop margin | at least 55 deg | 74.5 deg (least 73.6, ff_cold) | tt | loops |
| Delay ramp amplifier margin | at least 55 deg | 70.3 deg (least 66.4, ff_cold) | tt | loops |
| Dump buffer margin | at least 55 deg | 88.0 deg (least 87.8, ff_cold) | tt | loops |
| First integrator DC gain | | 58.2 dB (least 53.8 dB, ss_cold) | tt | loops |
| Bias settling, worst of enable and supply ramp | at most 0.8 us | 0.26 us (worst 0.36 us, ss_cold) | tt | startup |
| Comparator clock to output | at most 4 ns | 0.65 ns (worst 1.25 ns, ss_cold) | tt | comp_delay |
| Model SQNR at -6 dBFS, 0.75 / 1.0 / 1.36 times Gm2/C2 | | 68.2 / 72.9 / 70.6 dB | | `make loop`, model |

Under mismatch the ones-density leaves its limits (0.641 to 0.961 over eight samples at tt), and the
power-down current at ff and 105 C is over its limit. `signoff/pending` gives each open row with its best figure.

The block currents below come from development runs of each block alone at tt with ideal bias currents,
so they don't add up to the modulator's supply current.

| Block | Budget | Measured |
|---|---|---|
| ctdsm_int1 | 125 uA | 119.5 uA |
| ctdsm_int2 | 40 uA | 38.2 uA |
| ctdsm_gres | 5 uA | 4.2 uA |
| ctdsm_sum | 45 uA | 33 uA |
| ctdsm_comp | 10 uA | 1.0 uA (comp_delay) |
| ctdsm_pulse | 60 uA | 48.4 uA |
| ctdsm_dac | 70 uA | 60 uA |
| ctdsm_bias | 60 uA | 55.1 uA |
| ctdsm_seq | leakage only | 3.43 uA while converting (seq_current) |

## Commands

```
make sim      # the whole modulator at tt through signoff sim
make check    # pytest, signoff run on every configuration in signoff/, then signoff/pending
```

`make check` needs ngspice, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT` and the `signoff`
tool, which the project requires for its sign-off. Only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failing row is listed in `signoff/pending`, with its best figure and the
reason.

One full modulator run at tt (28.8 us of transient) takes 21 min 48 s of CPU time when it runs
alone, and about 32 min when eight runs share the machine's eight cores. `make check` took 64.5 min of
wall time on this machine (450 min of CPU time). The CI run took 75 min, while three other
modulator runs shared the machine for its first 20 minutes.

## Design documents

doc/design_review.rst holds the review of the plan, with the test or run that covers each case, and
doc/design_notes.rst keeps each design failure met so far with its cause and fix. model/loop.py designs
the noise transfer function, maps it to the loop coefficients and prints the component values
(`make loop`).
