Design review
=============

The plan of ctdsm was reviewed before design work started. Each row below is a failing case that the
review showed by hand or with a small loop model, the fix that the design carries, and the bench or row
that covers it. A row whose bench is not built yet names the place where it will come, and the item is on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The MOS delay capacitor has no process corner in this kit, so res_high_po alone moves the DAC
       charge by +19 % at ss_hot and -17 % at ff_cold, and the half-scale density leaves 0.70 to 0.80.
     - high
     - A PTAT share of about 13 % in the delay's charging current cancels the resistor's temperature
       coefficient. The typical gain is centred between ss_hot and ff_cold (tt density near 0.744).
       res_xhigh_po is not used, because ngspice loses its temperature coefficient.
     - Rows density_typical and density_corners (bench modulator). td2 at every corner from
       benches/delay.sp.
   * - R2
     - A second-order one-bit loop at OSR 64 falls below 66 dB SQNR at the ends of the Gm/C spread
       (-25 % / +36 %) with an out-of-band gain of 3.
     - high
     - NTF with an out-of-band gain of 2.0 and a zero pair at fB/sqrt(3) from the resonator ctdsm_gres,
       designed for the worst corner.
     - model/loop.py prints the SQNR at 0.75, 1.0 and 1.36 times Gm2/C2. Row model_sndr (pending,
       model not built).
   * - R3
     - Noise on the DAC charge was missing from the noise budget and takes SNDR near 65.8 dB.
     - high
     - td2 jitter at most 11 ps rms (ramp current at least 24 uA) and DAC bias lines filtered near
       100 kHz, with the filter bypassed while int_rst is high.
     - Model bench with .noise of ctdsm_pulse and ctdsm_bias (pending).
   * - R4
     - A free-running clock costs 2.3 to 2.6 uA in the sequencer's flops and 1 to 2 uA in the clock
       buffers of the comparator and pulse generator in power-down.
     - high
     - Only the two synchroniser flops see the free-running clock. Every other flop is behind
       sky130_fd_sc_hd__dlclkp, and clk enters ctdsm_comp and ctdsm_pulse through a gate held off by
       pwr_on.
     - Row powerdown_current (bench powerdown, clock running, stopped high and stopped low, with the
       sequencer's gates at transistor level).
   * - R5
     - The current budget closes only on paper once HD3 and noise fixes are counted (434 to 457 uA).
     - medium
     - Block budgets of 125, 40, 5, 45, 10, 60, 70 and 60 uA (415 uA in all).
     - Row supply_current (bench modulator) and the block current table in the README.
   * - R6
     - A full-scale input overloads the loop at the high-gain corner, with no detection or recovery.
     - medium
     - The sequencer counts equal bits and, past a run of 32, resets the integrators for two cycles,
       drops valid and raises ovr until en falls.
     - tests/test_seq.py (lasting and passing overload), and rows overload_recovery and
       overload_missing_pulses (bench overload, on transistors at tt and ff_cold).
   * - R7
     - Fixed-width pulses do not remove accumulated period jitter, which caps SNR near 58 dB at 1 % rms.
     - medium
     - The model prints SNDR with accumulated period jitter too, and the datasheet states the period
       jitter that keeps SNDR within 2 dB of its jitter-free value.
     - Model bench (pending).
   * - R8
     - int_rst is released 1.055 us after pwr_on at a short period, while the locked start-up row
       allows 1.5 us.
     - medium
     - A row of the project's own holds bias settling to 0.8 us from zero state and after a supply
       ramp.
     - Row bias_settle_fast (bench startup, on the blocks that the bias feeds), missed (see
       signoff/pending), and rows wakeup_short_x1_cm, wakeup_short_dac and wakeup_short_dump at 0.9 Ts
       and ss_cold.
   * - R9
     - A pulse taken from the clock level ends at the falling edge and follows the duty cycle.
     - medium
     - The pulse is a latch set by td1 after the rising edge and cleared by td2 of its own output.
     - Rows dac_charge_shift and dac_duty_shift (bench dac_charge), and the planted fault
       tests/faults/pulse_falling_edge.patch.
   * - R10
     - DAC switching loads the first integrator and a shared dump node floats to a rail.
     - medium
     - The dump node is held at the x1 common mode by a buffer, and the switched drain capacitance
       stays at 5 fF or less a side.
     - int1_dc_gain_db from the loops bench and charge_pc from the dac_charge bench.
   * - R11
     - The pulse ends too late at ss_hot for the summer to settle before the next edge.
     - low
     - td1 8 ns and td2 34 ns end the pulse by 48 ns at ss_hot.
     - Row dac_pulse_end (bench dac_charge, pulse end at 0.9 Ts).
   * - R12
     - The full modulator run may exceed its CPU budget.
     - low
     - The CPU time of the typical run is printed by the modulator bench and recorded in the README.
     - Bench modulator (cpu time in its log).
   * - S1
     - After an overload reset it was not stated whether valid returns, so a user may wait for it forever,
       or valid may rise again within a lasting overload.
     - medium
     - Only ovr lasts until en falls. valid returns once the loop has run for more than the run limit
       (33 cycles) after the release without another overload.
     - tests/cases/seq_tb.sv (lasting and passing overload).
   * - S2
     - The supply-current row leaves out the running sequencer, because d_cosim draws nothing from vdd.
     - medium
     - The sequencer's gate netlist is run at transistor level while converting, driven by the
       modulator run's own clock, enable and bitstream, and its current is added to supply_ua.
     - Row supply_current (bench modulator, second circuit written by measure/sequencer.py).
   * - S3
     - The overload detector sampled dout on the edge that changes it, with no guaranteed hold time.
     - medium
     - dout is captured on the falling edge of the gated clock, half a period after it changes, and
       the run counter reads that flop.
     - rtl/ctdsm_seq.sv. The hold check with a minimum input delay of 0 comes with the flow (pending).

The first transistor-level cut was reviewed again, with block simulations, operating points of the
sign-off's own decks with their mismatch draws, short transients and ``.noise`` runs. The rows below
are that review and the review of the changed plan that followed it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R13
     - The DAC reference was the 0.6 uA difference of larger currents in a replica of the first
       transconductor, which gave the charge per pulse a mismatch sigma of 25 to 28 %.
     - high
     - I_dac is vref/4 across a res_high_po_1p41 resistor in an amplifier loop, mirrored by
       strong-inversion devices of at least 100 um² each.
     - Rows dac_charge_sigma (bench dac_charge, 8 samples) and density_mismatch (bench modulator).
   * - R14
     - A 1 ns maximum step lost up to 163 of 256 DAC pulses in one mismatch sample, and no figure
       counted them.
     - high
     - The modulator's measurement counts the pulses of every cycle after valid and fails a run that
       lost one. The maximum step is chosen by that count.
     - Row missing_pulses (bench modulator, every corner and sample).
   * - R15
     - Native followers and short regular-Vt PMOS leaked 2.58 uA in power-down at ff_cold and 105 C.
     - high
     - Series switches on native devices, high-Vt PMOS in the comparator, the summer's outputs held
       at vdd in power-down.
     - Row powerdown_current (bench powerdown, clock running, stopped high and stopped low).
   * - R16
     - gm1_hd3 fed the first integrator from an ideal 10 uA source; on the real bias HD3 was
       -58.5 dBc at ff_cold.
     - high
     - The bench takes its bias from ctdsm_bias, and the tail is derived from vref across res_high_po.
     - Row gm1_hd3 at every corner, and its own row with 8 mismatch samples.
   * - R17
     - valid rose while x1's common mode, the DAC's filtered lines and vdump were still moving.
     - high
     - Large bias gates are driven during reset, and each bypass conducts at its node's voltage. The
       DAC's filters take their level 0.45 us after reset, and the PMOS line's pseudo-resistor takes its
       gate from pcas. In the drawn core the filtered lines keep a gap from every other wire. The
       source and sink are read through a copy of one DAC unit at the DAC's line and drain voltages.
     - Rows x1_cm_at_valid, vdump_at_valid, dac_source_at_valid and dac_sink_at_valid (bench modulator),
       and the wakeup_short rows at 0.9 Ts and ss_cold.
   * - R18
     - dac_charge fed the pulse generator and DAC from ideal references, so the extracted row could not
       see the core's most sensitive node (vthr).
     - high
     - dac_charge runs ctdsm_core fed by ctdsm_bias; the layout keeps clk and the pulse drives away
       from vthr and the ramp node.
     - Row dac_charge_shift; the planted layout fault.
   * - R19
     - At the crossings the poly width follows the transistor corner and widens td2 to +18 % and -17 %.
     - medium
     - Every resistor that sets a gain ratio is 1.41 um wide.
     - The crossing runs (doc/crossings.rst, outside CI).
   * - R20
     - The first integrator's common-mode loop ran out of range at ff_cold under mismatch and at the
       crossings.
     - medium
     - Folding sources biased from the tail's own unit, with a correction range of about ±30 %. The
       sinks balance at exactly the fold less the tail, from a matched fold-finger copy and an error
       tail of 2 I_tail / 27.
     - x1_cm_v of the modulator bench, the loops bench and the crossing runs.
   * - R21
     - CI took 33 to 60 minutes, most of it in the modulator runs.
     - medium
     - ``set xtrtol=7``, the largest step that loses no pulse, only the measured nodes saved.
     - cpu_minutes of every run of modulator length, and the CI wall time in the README.
   * - R22
     - Three of the four planted faults were neither built nor listed.
     - low
     - Each fault comes with the part that it tests and is listed until then.
     - signoff/pending and the faults check.
   * - R23
     - Larger tails alone do not give the HD3 margin, because a PTAT tail is smallest where the
       signal current is largest.
     - high
     - The tail follows vref over res_high_po, sized for -63 dBc at ff_cold at -3 sigma.
     - Row gm1_hd3 and its mismatch row.
   * - R24
     - A step that merely passes hides a short self-timed clear in the pulse latch.
     - high
     - The clear lasts at least 1 ns at ff_cold. The step is chosen by the pulse count and a run at half
       the step changes nothing.
     - Row missing_pulses, and the narrowest internal pulse printed by dac_charge. A later run at half
       the step moved the density by one bit and the widths at ss_cold by 0.27 ns (open, see
       signoff/pending and the design notes).
   * - R25
     - Twenty runs of modulator length would take CI beyond 30 minutes.
     - high
     - Each run within about 8 CPU minutes, the sequencer's gates in a short second circuit, overload
       rows at tt and ff_cold only.
     - cpu_minutes of every run of modulator length.
   * - R26
     - The sequencer alone can take the 1.0 uA power-down budget at ff and 105 C.
     - medium
     - Budget 0.6 uA for the sequencer and 0.4 uA for the analog blocks.
     - Row powerdown_current with the gates at transistor level.
   * - R27
     - The density budget does not close when its terms add linearly.
     - medium
     - Centre the gain on the extracted core at each corner, add random terms as a root sum of
       squares, and choose the delay resistor by a gain bench over temperature.
     - Density rows on the extracted core; the crossing runs.
   * - R28
     - The first integrator's in-band noise was about 240 uVrms, mostly flicker of the split tails,
       against 35 uVrms.
     - high
     - Current sources sized for flicker.
     - The int1 .noise bench and its row.
   * - R29
     - The DAC's bias-line filter passed its own resistors' noise, about 130 uVrms at the input against
       20 uVrms.
     - high
     - A filter pole well below the band, bypassed in reset, and mirror devices sized for flicker.
     - The DAC .noise bench and its row.
   * - R30
     - +0.6 V DC raises ovr at tt. Power-down with the clock running exceeds 2.0 uA from a clkbuf_1
       driver, or at ss, 1.98 V, 105 C.
     - medium
     - No circuit change. The README's tables state both.
     - Documents only.
