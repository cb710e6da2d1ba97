# ctdsm

ctdsm is a second-order, one-bit continuous-time delta-sigma modulator on SKY130 for rail-voltage and
load-current telemetry. It converts a ±0.6 V differential input (0.9 V common mode) into a bitstream at
10.24 MHz (OSR 64, 80 kHz band). Its feedback DAC delivers delayed return-to-zero current pulses of fixed
width (td1 = 8 ns after the clock edge, td2 = 34 ns wide), so that clock-edge jitter does not change the
charge of a pulse.

```
vinp, vinn -> ctdsm_int1 -> x1 -> ctdsm_int2 -> x2
                  ^ DAC pulses      x1, x2 -> ctdsm_sum -> ctdsm_comp -> dout
ctdsm_dac <- ctdsm_pulse <- clk, q  x2 -> ctdsm_gres -> x1
en, clk, dout -> ctdsm_seq -> pwr_on, int_rst, valid, ovr;  vref -> ctdsm_bias -> every block
```

## Status

The modulator is not complete. Every cell except ctdsm_gres exists as a transistor-level subcircuit
in `circuits/`, but the whole modulator has not converted yet. Every row that is not met or not built
is listed in `signoff/pending`, which `make check` prints.

| Figure | Value | Corner | Run | Source |
|---|---|---|---|---|
| gm1 HD3 at full scale | -64.1 dBc (-60.2 dBc at ff_cold) | tt | gm1_hd3 | schematic |
| Bias settling, worst of enable and supply ramp | 0.26 us | tt | startup | schematic |
| Sequencer current while converting | 3.43 uA | tt | seq_current | schematic (gates) |
| Model SQNR at -6 dBFS, 0.75 / 1.0 / 1.36 times Gm2/C2 | 68.2 / 72.9 / 70.6 dB | - | `make loop` | model |

## Commands

```
make sim      # the whole modulator at tt through signoff sim
make check    # pytest, signoff run on every configuration in signoff/, then signoff/pending
```

`make check` needs the `signoff` tool, which the project requires for sign-off. Only a last line of
`SIGNOFF PASS` is signed off. The CPU time of a full modulator run and the wall time of a CI run have
not been measured yet.
