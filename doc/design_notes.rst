Design notes
============

Each note records a failure met while ctdsm was designed, what caused it and how it was fixed. Read
them before you change the block that they name.

Sequencer
---------

Enable unknown at time zero
   The Icarus test of ``ctdsm_seq`` reported unknown outputs for the first cycles, because ``en`` was
   x until the testbench drove it and the asynchronous clear never fired. The testbench now drives
   ``en`` low at time zero, as the chip's enable logic does.

Overload detector hold time
   In the plan the run counter read ``dout`` on the rising edge of the gated clock, the same edge on
   which the comparator changes it, so the clock tree's delay left no hold margin. ``dout`` is now
   captured on the falling edge, half a period after it settles, and the run counter reads that flop.

Yosys renaming in a Tcl script
   ``rename`` inside ``yosys -c`` is Tcl's own command and renamed a Tcl procedure instead of the
   module. The synthesis script calls ``yosys rename``.

Sequencer current left out of the supply current
   ``d_cosim`` draws nothing from ``vdd``, so the modulator bench cannot see the sequencer's clock tree
   and counters. The gate netlist at transistor level draws 3.43 uA at tt while converting
   (bench seq_current). Running it inside the modulator deck costs about 1.5 min of CPU for every
   4.5 us of transient, so it is measured by its own bench and budgeted beside ``supply_ua``.

Kit devices
-----------

Native NMOS length
   The kit's ``nfet_03v3_nvt`` model has bins only for L from 0.5 um to 0.908 um. A longer device
   fails to find a model, so the native pairs use L = 0.9 um and gain their output resistance from the
   cascodes.

Second integrator port list
   ``ctdsm_int2`` listed ``x2p x2n`` twice on its subcircuit line, so its input gates were left
   unconnected. The port list now reads ``x1p x1n x2p x2n`` as in the top cell.

Integrators
-----------

Reset switches to vcm
   The integrators were first reset by switches from each output to ``vcm``. The switches loaded the
   reference divider with all four integration capacitors, so ``vcm`` rose at about 0.3 V/us after
   power-up and was still near 0.35 V when ``int_rst`` fell. The reset now only shorts the two outputs
   of each integrator, and the common-mode loop sets their level during reset.

Power-down current in the common-mode reference follower
   In power-down ``vcm`` follows ``vref`` to 1.2 V, while a clamp held the source of the reference
   follower at ground, so each integrator drew 41 uA with the modulator off. The clamp was removed.
   The follower's current source is off in power-down, so its source floats without current.

First integrator common-mode range
   The loops bench at the locked corners puts the x1 common mode at 0.78 V (ss_hot) to 0.96 V
   (ss_cold) against 0.898 V. At ff, 1.98 V, -40 C with high resistors, outside the locked corners, the
   common-mode loop runs out of range and x1 sits at 1.72 V. The loop's correction range (diode current
   0.8 to 2.3 uA) is smaller than the spread of the folding sources against the tails and sinks. This is
   open and is taken up with the corners.

Power-down leakage of the native error pair
   At ss_hot the first integrator drew 1.41 uA in power-down, almost all of it through the native
   sense device of its common-mode error pair. Its gate and source were clamped to ground, but a native
   device conducts at zero gate drive, and the current went on through the tail clamp. A PMOS switch off
   in power-down now sits in its drain, and the integrator draws 0.11 uA there.

Second integrator common-mode range
   With an NMOS diode load on the error pair, the second integrator's common-mode loop held x2 within
   30 mV of vcm at the four locked corners, but at ff, 1.98 V, 105 C the natives' sources rose above
   the diode and x2 settled 272 mV high. The error pair now has PMOS diode loads, a 1:1 mirror of the
   sensing side feeds the cfb diode, and a 0.8 uA sink keeps the diode conducting. Every mirror from
   ``ib`` is built from the same 1 um by 2 um unit, so the folding sources track the tails.

Second integrator reset switches
   Regular switches barely conduct near vcm at ss_cold and 1.62 V, and x2 kept 272 mV through reset
   with 0.4 V on x1. Low-threshold switches bring it to 34 mV.

Second integrator power-down
   The followers and the native error pair drew 28 to 40 uA in power-down, because vcm rises to vref
   there and a native conducts at zero gate drive. They now run from a rail that a PMOS switch
   disconnects in power-down.

First integrator noise and distortion
   The first cut's split tails (14 um² each) put about 240 uVrms of flicker noise into the band. Every
   current source that reaches x1 is now large, long and degenerated with res_high_po_1p41, and the
   integrator gives 34.5 uVrms at 27 C (int1_noise). The new tails have so high an output resistance
   that they removed a partial cancellation of the native pair's body effect, which sets HD3, and
   gm1_hd3 fell to -54 to -58 dBc. Tail current buys only about 1.5 dB of HD3 for each 10 %, so the
   fold current and the fold degeneration were raised instead, which keeps the output cascodes out of
   deep weak inversion at the input peaks.

First integrator wake-up
   At power-up the large cascode gates were kicked above vdd, the common-mode sink gates were pulled
   down slowly and made x1 ring, and the folding-source gate slewed. During int_rst the cascode gate is
   now held low, a second replica is switched in and the sink gates are pulled down, which draws about
   30 uA in reset only. The common-mode loop's matched error loads removed a 50 mV offset that came
   from the short natives' drain-voltage dependence.

First integrator common-mode loop at fast and hot crossings
   With x1 on vcm, the error pair's gate sits about 0.95 V at fast transistors and 105 C while its
   drain sits on the diode node at 0.85 V, so the pair leaves saturation, the loop does not close and
   x1 settles at 1.18 V (int1_dc_gain 14.7 dB at ff_hot_low in the crossing runs). A resistor of
   150 kOhm under each of the pair's drains lifted them by 0.15 V and brought x1 to 0.92 to 0.95 V at
   those crossings, but its pole cut the loop's margin to 46 deg at ss_cold, so it was not kept. This
   is open.

First integrator wake-up at ss_cold
   At ss_cold the bias input of the first integrator (about 12 pF of tail and replica gates) charged
   from 10 uA for 1.2 us, so the folding-source gate came down only after int_rst fell, from the
   one-finger replica alone, in about 4 us. The folds then lifted the tails' drains out of triode and
   kicked the bias input 0.28 V high, and the fold nodes kicked the released cascode gate to 1.46 V,
   which cut x1 off. x1's common mode reached vcm 5 us after valid. A native follower from vcm now
   precharges the bias input during reset, and the replica boost and the cascode-gate clamp stay on
   until 0.45 us after int_rst falls, timed by the same hold node as the DAC's filters.

First integrator common mode in the loop
   In the whole modulator x1's common mode sat at 0.73 V at tt, 0.68 V at ss_hot and 0.41 V at ss_cold,
   and the density read 0.777 at tt and 0.867 at ss_hot against 0.731 predicted by bench gain. Two
   faults added up. The DAC's filtered PMOS line took its level at the fall of int_rst while pdiode
   was still 75 mV high, so the source ran at 22 uA against a 32 uA sink for the rest of the run (see
   DAC filters and wake-up). The surplus sink current pulled x1 down and drained vdump to 0.38 V,
   because the dump buffer can source only 4 uA. The common-mode loop could not hold x1 against it,
   because its sinks balanced at 54 times one fold finger less 27 times the error tail, which left an
   11 uA surplus even with no DAC current, and its heavily degenerated error pair turned that into
   120 mV. The sinks now copy the diode 27 times, the error tail is 2 I_tail / 27, and the fold
   finger's copy has the fold's switch, degeneration with its contact ends, and cascode. The sense side
   diode gets its own native follower, so both error drains sit within 25 mV. x1's common mode now lies
   within 15 mV of vcm at every corner with the DAC idle (scratch loop bench). Its higher level costs
   the DC gain at ss_hot 1.4 dB, because the fold sources have about 0.16 V across them at 1.62 V. A
   lower cascode bias restored 51.5 dB there but took gm1_hd3 to -58.5 dBc, so it was not kept.

First integrator noise and DC gain
   The integrator as first drawn gave 36.7 uVrms at 27 C (int1_noise) and 48.1 dB of DC gain at
   ss_hot (loops), where the folding sources keep about 0.16 V at 1.62 V. Longer output cascodes gave
   34.17 uVrms but took gm1_hd3 to -59.53 dBc at ss_hot and the core to 352,156 um². Folding-source
   degeneration cut to 0.14 V with wider cascodes gave 35.43 uVrms. The kept change leaves the
   cascodes as drawn and makes these changes:

   * The native input pair is 80 um in 16 fingers.
   * The folding-source degeneration is cut to 0.14 V, with the replica, the boost replica and the
     error pair's finger copies scaled to match. The cascode bias resistor is left as it was, so the
     folding sources gain the 36 mV.
   * Every NMOS unit runs at about 0.30 V, and the sinks and their copies (cfb, the matching diode and
     the NMOS cascode bias) carry 1.5 times their resistors.
   * The sink gate buffer and its matching follower are four times wider.

   The degeneration was lengthened from 88 to 89.75 um a side, because the wider pair's 2/gm is lower
   and its body effect changes. With x1 held at 0.9 V and the bias from ctdsm_bias, the integrator's
   transconductance is 18.63 uS at tt in both designs (scratch bench), and the gain bench on the
   extracted core gives a density of 0.74357 at 27 C against 0.74367 before. The wider pair also
   moves the gain's temperature coefficient at tt from -309 to -227 ppm/K. On the schematic the change
   gives 34.50 uVrms at 27 C (39.29 at 105 C) and the figures below, and the integrator draws
   150.1 uA at tt (151.4 uA before). Over its 8 mismatch samples at tt, gm1_hd3 lies between -66.44
   and -64.05 dBc.

   ==========================  ========  ========  ========  ========
   Schematic                   tt        ss_hot    ss_cold   ff_cold
   ==========================  ========  ========  ========  ========
   int1_dc_gain (dB)           55.00     51.28     55.45     57.38
   gm1_hd3 (dBc)               -65.76    -61.26    -76.10    -68.81
   int1_cmfb_pm (deg)          70.39     74.45     67.66     69.49
   ==========================  ========  ========  ========  ========

   The drawn core grows to 331.1 by 1054.7 um (349,188 um²) with the floorplan unchanged, and DRC and
   LVS stay clean. The modulator on the extracted core then gives the figures below, with those of the
   core as drawn before in parentheses. The state at valid improves at tt and the slow corners, but
   x1's common mode at valid is 171.3 mV from its final value at ff_cold, against 78.4 mV before.
   Neither change has been analysed yet.

   ==========================  =============  =============  =============  =============
   Extracted core              tt             ss_hot         ss_cold        ff_cold
   ==========================  =============  =============  =============  =============
   Ones-density                0.742 (0.746)  0.711 (0.715)  0.719 (0.719)  0.793 (0.793)
   x1_cm_at_valid_mv           37.6 (47.1)    15.8 (75.3)    32.6 (126.2)   171.3 (78.4)
   vdump_at_valid_mv           11.3 (8.5)     10.9           20.2 (24.3)    0.9
   DAC source at valid (%)     1.60 (1.70)    1.84 (1.90)    0.44 (1.40)    1.80 (1.51)
   DAC sink at valid (%)       0.09 (0.08)    0.01           0.00 (1.10)    0.99
   Missing pulses              0              0              0              0
   supply_ua                   383.6 (385.7)  342.6          330.0          438.9
   ==========================  =============  =============  =============  =============

   The wakeup_short bench at 0.9 Ts and ss_cold gives 35.1 mV for x1's common mode (53.3 mV before),
   0.79 % for the DAC (1.62 % before) and 10.3 mV for the dump node.

First integrator common mode after valid
   The row x1_cm_at_valid compares the two cycles after valid with the end of the run, and it passes
   at three corners while x1's common mode is still moving. In the modulator waveforms of the spec run
   on commit 2924841 the common mode at ss_cold sits at 1.36 V from 0.3 to 2 us after valid and comes
   back near 0.89 V only 3.3 us after it. At tt and ff_cold it rings by about ±150 mV with a period
   near 1 us until 1.3 us after valid, so the figure at valid depends on where the ringing stands then
   (36.8 mV at tt, 166.9 mV at ff_cold). The measurement now compares every two-cycle window after
   valid with the end of the run, for x1's common mode and for vdump. Recomputed from the same
   waveforms, x1 lies up to 139 mV off at tt and 481 mV at ss_cold, and vdump up to 10.9 mV. The
   loop's large-signal recovery after reset is the suspected cause, not yet shown.

Bias
----

DAC reference loop
   The vref-to-current amplifier first oscillated. With compensation, its output then sat below its
   load gates, so the load ran in triode and the loop had almost no gain. A narrow native follower
   (with a series switch for power-down) and 4 by 4 um loads raised the output level. The PTAT core
   with large long-channel PMOS settled in 1.8 us and now runs 2 uA branches with l = 4 um devices.

DAC filter replica and power-down
   The operating point failed at ss_cold and ss_hot because of 0.42 by 20 um replica sinks in the DAC
   line filters, now stacks of 0.42 by 8 um devices. The replica's power-down clamp pulled pdiode down
   and turned the PMOS source on, so the bias and DAC drew 124 uA asleep. The clamp was removed.

DAC filters and wake-up
   The reference chain charges about 10 pF on ndiode and again on pdiode from 9.86 uA, after the bias
   itself has started, and the filters took their level when int_rst fell 1.25 us after pwr_on. pgate
   was then 75 mV off and held there by the 40 Hz pole. The PMOS line's pseudo-resistor took its gate
   from a replica fed by 0.04 uA, which slewed for microseconds and, after the bypass opened, moved
   pgate by 3 mV through the channel capacitance. Each line now has one 3.4 pF capacitor instead of
   two, the NMOS replica runs at 0.05 uA to keep the pole, the PMOS pseudo-resistor's gate sits on
   pcas, and the bypass opens 0.45 us after int_rst falls, from a node that reset charges and a
   resistor discharges. The lines then take their level within 1 mV of the diodes.

Bias start-up on the real loads
   The start-up bench first loaded the bias with NMOS diodes in place of the blocks. With the blocks
   themselves (the drawn core's extraction, both integrators, the summer and the comparator) and the
   clock running, vthr is kicked by 65 mV and the DAC line by 6 % every cycle, so every line is now
   judged on its cycle means. On those loads the dump node settled last, 1.09 us after enable at
   ff_cold, 1.39 at tt, 1.68 at ss_hot and 1.97 at ss_cold, which missed the locked 1.5 us at the slow
   corners. The DAC dumps 34.5 uA from each side into vdump, and vdump falls from 0.86 V to 0.41 V
   about 0.8 us after enable before its 4 uA buffer recovers it. The likely cause is the DAC's sink
   reaching its level before its source, which has not yet been shown node by node. The buffer now
   runs at 16 uA, which gives 0.90 us at ff_cold, 1.09 at tt, 1.29 at ss_hot and 1.39 at ss_cold
   (startup, extracted core). The dip itself remains, and the own 0.8 us row is not met. With this
   buffer and the DAC's filter rows, vdump at valid lies within 3.4 mV at every corner (modulator),
   against 11 mV at ss_cold with the filter rows alone.

Charge per pulse under mismatch
   With the vref reference the DAC current varies by 0.74 % and the ramp current by 1.0 % (sigma), but
   the charge per pulse still varied by 3.8 %, because the pulse generator's ramp mirror used 4 um²
   NMOS and 16 um² PMOS units. 64 um² units bring it to 2.9 %. Larger detector loads brought it to
   1.9 % but slowed the detector by 6 ns and moved the charge by 18 %, so they were not kept.

Density gain over temperature
   The ramp current first carried a PTAT share, which was dropped when the ramp moved to the vref loop,
   and the density gain then fell by 540 to 780 ppm/K (bench gain). Raising the PTAT share to about
   30 % centred the coefficient but raised the charge sigma from 1.56 % to 1.98 %, because the PTAT
   core's own error is common to all its outputs. The ramp capacitor's NMOS gate share rises with
   temperature and its PMOS accumulation share falls, so the ratio was moved to 62 and 164 um² and
   ib_ramp comes from the vref loop alone. This gives -53 ppm/K at tt but +157 at the slow corners and
   -106 at ff_cold, and a charge sigma of 1.48 %. An N+ diffusion ramp resistor spreads less over
   process but widened the corner-to-corner change of the coefficient, and was not kept.

Summer
------

Common-mode loop margin
   The summer's common-mode loop had 34.5 degrees at tt, because its output pole (about 3 MHz) and the
   load mirror's gate pole (about 47 MHz) were too close for a crossing near 55 MHz. Load capacitors
   fixed it only at 200 fF a side, which cut the closed-loop bandwidth to 54 MHz. Miller capacitors of
   about 40 fF from each output to the mirror gate give 74.5 degrees at tt, and the closed-loop
   bandwidth stays at 88 MHz.

Comparator power-down leakage
   The comparator drew 0.69 uA in power-down at ff and 105 C, all of it through its regular-Vt 0.15 um
   PMOS, which are off with a full vdd across them while the clock is gated. Every PMOS of the
   comparator is now high-Vt. Its leakage there falls below 1 nA, and clock to q at ss_cold grows from
   1.25 ns to 1.65 ns against the 4 ns row.

Pulse latch lost pulses at coarse time steps
   The pulse was held by a kit flop (dfrtp) clocked by delay_clock and cleared through a self-timed
   loop: the detector's clear reset the flop, the flop's output discharged the ramp, and the detector
   released the clear about 1.2 to 1.6 ns later. With a 0.5 ns maximum step the flop's Q rose and fell
   back within one step and a pulse went missing (one cycle of 256 at tt with KLU), and with a 1 to 5 ns
   step up to 57 of 256 pulses were lost and others lasted 2 ns. The flop's master-to-slave hand-over
   and the clear lasted less than one step. Two reset-dominant NOR latches now hold the pulse and its
   arming, and the ramp is held until delay_clock falls, so the clear lasts the rest of the clock's high
   phase (9.7 ns at ff_cold) and at least the delay cell's 1.8 ns where td2 outlasts that phase. A
   pulse-only bench at ff_cold then keeps all 21 pulses at 0.5, 1 and 2 ns steps.

Summer power-down leakage
   The summer held its outputs low in power-down, which put vdd across its off lvt loads and sources,
   and it drew 0.15 uA at ff and 105 C. The outputs are now pulled to vdd by high-Vt PMOS switches, so
   those devices see no drain voltage, and the summer draws below 1 nA. The comparator's tail is off
   in power-down, so its inputs at vdd draw nothing.

Drawn core
----------

Detector wiring lengthened td2
   On the first extraction of the drawn core the charge per pulse was 1.45 pC against 1.14 pC on the
   schematic at tt (dac_charge on ctdsm_core.toml). The pulse was 10 ns longer: detect_b and detect_c
   had spines across the core, because the detector's inverter sat in the logic row and its power-down
   clamps in the delay row, and took 52 and 60 fF, which the detector's 6 uA branches charge in
   several ns. The inverter and the clamps now sit in the ramp row in the order of the detector's
   nodes, and each node keeps 26 to 28 fF: the pulse is then 6.6 ns longer than on the schematic, 4.4 ns
   of it in the detector and 0.7 ns in the 70 fF of the ramp's wiring. The ramp capacitor was cut to
   78 % of its size, so the extracted charge is 1.107 pC at tt, 1.178 pC at ss_cold and 1.045 pC at
   ss_hot (dac_charge, extracted), and the schematic alone now gives less charge than the drawn core.

Detector delay in the gain's temperature coefficient
   On the extracted core the density gain's coefficient was -311 ppm/K at tt, -27 at the slow corners
   and -362 at ff_cold (bench gain). A scratch deck of the gain bench's circuit that times each part
   of td2 at -40, 27 and 105 C (runs in build/scratch, not part of CI) showed the cause. Of the 34.2 ns
   at tt, 24.5 ns is the ramp and 9.7 ns runs from the ramp passing vthr to the end of the pulse, and
   that second part grew by 1.41 ns from -40 to 105 C at tt and by 1.26 ns at ff_cold's process, but by
   only 0.46 ns at ss. Without that growth the coefficient would move by about -290 ppm/K at tt and ff
   and -80 at ss, which is what the rows missed. detect_b sits near 0.2 V until the ramp passes vthr,
   and the second stage, a copy of the loads, needed about 1 V there, which the detector's 6 uA
   branch charged through 27 fF of wiring and the stage's gate. The logic after detect_c adds a steady
   1.3 to 2.3 ns.

   The scratch figures below predict the bench's coefficient from each part's charge per pulse, with
   Gm1's share taken from the gain bench on the core as it was.

   =====================================================  ===========  ==========================
   Change, each on top of the one above                   Detector at  Coefficient, tt / ss / ff
                                                          tt (ns)      (ppm/K, predicted)
   =====================================================  ===========  ==========================
   None (core as drawn before)                            9.7          -309 / -28 / -359
   24 uA tail, 12 uA second stage, 2 by 1 um loads        8.3          -410 / -163 / -477
   Low-threshold second stage, 2 by 0.15 um               5.8          -145 / +28 / -95
   Loads 2 by 2 um for matching                           6.2          -157 / +8 / -75
   =====================================================  ===========  ==========================

   In the second step the ramp's bias mirrors moved to the delay row to make room, which shortened the
   detector nodes to 15 to 18 fF and the ramp's wiring from 65 to 46 fF. Without that fixed capacitance
   the ramp's own coefficient is less negative, which is why the second line is worse. Two more steps
   were not kept. A 32 um wide pair cut the detector only to 6.0 ns, and its gate capacitance on the
   ramp moved the coefficient at tt to -506 ppm/K. A 36 uA tail gave 5.5 ns at tt, but at 105 C the
   detector then sped up at ss and ff, and the predicted coefficient spanned -105 to +106 ppm/K once
   centred.

   With the 2 by 2 um loads the detector still spreads the coefficient over the corners by about 160
   ppm/K, so the ramp capacitor was set again to centre that spread. NMOS 2 x (8 um by 3.28 um) and
   PMOS 3 x (8 um by 6.24 um) give -76.7 ppm/K at tt, +83.1 at ss_hot and +3.9 at ff_cold (bench gain,
   extracted), with the half-scale density at 27 C at 0.7439, 0.7130 and 0.7855 against 0.7437, 0.7124
   and 0.7830 before. The detector draws 12 uA more from vdd, and the core grows to 348,179 um²
   (347,078 before), because pcas now needs a spine between the two rows. In the modulator on the
   extracted core the density stays at 0.746 at tt, 0.715 at ss_hot and 0.793 at ff_cold, with pulses
   of 34.5 to 35.1 ns at tt, and the supply current at tt rises from 385.7 to 402.6 uA (modulator). The
   low-threshold device leaks with vdd across it in power-down, which raises the power-down current at
   ff and 105 C from 1.38 to 1.40 uA (powerdown).

   Joined with the first integrator's wider input pair, the coefficient moves by about +80 ppm/K at
   every corner, to +8 at tt, +163 at the slow corners and +87 at ff_cold (gain, extracted). The
   density gain is the charge per pulse against Gm1, so an equal shift at every corner points to Gm1's
   own temperature slope, which has not been measured apart. The slow corners miss the row. Centring
   the spread again with the ramp capacitor's ratio would leave about 155 ppm/K of spread against the
   200 ppm/K window, and was not yet tried.

Charge per pulse under mismatch on the extracted core
   Before the detector was made faster the charge per pulse varied by 2.20 % over the 8 samples at
   tt (dac_charge, extracted) against 1.19 % on the schematic. With the detector above it varies by
   2.70 %, but seven samples lie within 1.104 to 1.120 pC (0.55 %) and the eighth gives 1.029 pC. In
   that sample the charges of the four cycles are 0.848, 1.093, 1.071 and 1.104 pC. Its pulse latch
   came up set and started a pulse at 13.3 ns, before the first clock edge at 20.5 ns, because the
   bench holds pwr_on high from the start and the latch has no reset until the ramp reaches vthr, so
   the first cycle holds only part of that pulse. In the chip pwr_on rises after power-up and
   resets the latch through pwr_onb. The draws of a sample follow the order of the netlist's devices,
   so sample 8 is not the same draw as before the change. The bench now counts four cycles from the
   second clock edge, because the first follows the operating point. On the merged core (wider first
   integrator pair, 16 uA dump buffer, DAC filter rows) the 8 samples give 1.083 to 1.142 pC, 
   1.79 % sigma over mean, and the row is still missed.

DAC currents in the extracted core
   The modulator's measurement read the DAC's source and sink from the cascodes' drain currents
   (``@m...[id]``), which the extracted core doesn't have: its devices are renumbered. Copies of the
   DAC's units in the bench, with their gates and drains forced to the DAC's nets, failed too, because
   signoff gives a net its extracted name (xdac_pgate) only where the deck itself holds the core, and
   the modulator's deck reaches it through ctdsm. The deck now saves the DAC's bias lines and unit
   drains under both names, and a short second circuit of one source unit and one sink unit, at the
   run's corner and sample, gives their currents at each window's mean voltages.

DAC source moving after valid in the extracted core
   On the extracted core the DAC source at valid differed from its value at the end of the run by
   1.40 to 1.90 % (modulator) and by 1.62 % at 0.9 Ts and ss_cold (wakeup_short), against 0.24 % on
   the schematic. The waveforms showed that pgate rose by 3.8 mV at tt after the filters' bypass was
   released, while pdiode stayed within 0.5 mV. A unit current moves by about 0.7 % for each mV on
   pgate at ss_cold. The release is timed from the fall of int_rst, and bypass_b rises slowly, so at
   tt and ss_cold it crosses valid or ends 2 us after it.

   The bypass, the pseudo-resistors and the release timer stood in the spare rows at the top of the
   core, about 1 mm from the DAC. Two faults of that wiring added up:

   * bypass_b's spine ran beside pgate's and took 6.7 fF. Without that capacitance (a scratch run of
     the extracted netlist at tt) pgate rose 1.4 mV instead of 3.8 mV after the release.
   * The inner node of the PMOS pseudo-resistor carried 30 fF of wire. Its devices conduct a few nA,
     so the node stayed 0.15 to 0.35 V above the line after wake-up and discharged into pgate for tens
     of microseconds. On the schematic the inner nodes follow the line.

   The routing of the filtered lines apart from every other wire (pgate to pdiode 107 to 32 fF, ngate
   to x1n 50 to 17 fF) brought the sink within 1 % at three corners but not the source. The filter
   devices and the release timer now have two rows of their own beside the DAC rows, one for the
   bypass switches, the PMOS pseudo-resistor and the release inverter, and one for the hold node, the
   NMOS pseudo-resistor and its replica. bypass_b, hold and the inner nodes are then local to their
   channel. bypass_b to pgate falls to 2.3 fF, pdiode to pgate to 7.4 fF and the inner node to 3.9 fF,
   and the core measures 348,504 um². Results on the extracted core:

   ======================  ========  =========  ==========  ======  =====================
   Figure                  Corner    Before     After       Limit   Bench
   ======================  ========  =========  ==========  ======  =====================
   DAC source at valid     tt        1.70 %     0.97 %      1 %     modulator
   DAC source at valid     ss_cold   1.40 %     0.09 %      1 %     modulator
   DAC source at valid     ss_hot    1.90 %     0.55 %      1 %     modulator
   DAC source at valid     ff_cold   1.51 %     0.46 %      1 %     modulator
   DAC sink at valid       tt        0.08 %     0.36 %      1 %     modulator
   DAC sink at valid       ss_cold   1.10 %     0.06 %      1 %     modulator
   Dump node at valid      tt        8.5 mV     0.8 mV      20 mV   modulator
   Dump node at valid      ss_cold   24.3 mV    11.0 mV     20 mV   modulator
   DAC sink at valid       ss_hot               0.25 %      1 %     modulator
   DAC sink at valid       ff_cold              0.28 %      1 %     modulator
   Dump node at valid      ss_hot               5.1 mV      20 mV   modulator
   Dump node at valid      ff_cold              0.1 mV      20 mV   modulator
   DAC source at valid     ss_cold   1.62 %     0.07 %      1 %     wakeup_short, 0.9 Ts
   Dump node at valid      ss_cold   15.1 mV    1.5 mV      20 mV   wakeup_short, 0.9 Ts
   ======================  ========  =========  ==========  ======  =====================

   Note that tt keeps little margin. There the release still crosses valid, and pgate rises 1.4 mV
   in the first 1.5 us after valid through the bypass switch's own gate overlap and the remaining
   wire. The line can't be released much earlier, because pdiode comes within 1 mV of its final
   level only about 0.6 us after int_rst falls, and valid follows 0.78 us after it. A reference that
   settles faster during reset (a boost of the diode branches) would let the release end before
   valid at every corner.

   The charge rows hold on the new drawing (dac_charge, extracted): 0.10 % for the period shift and
   0.13 % for the duty at tt, 0.14 % and 0.04 % at ss_cold, 1.108 pC and 1.179 pC per pulse, and the
   pulse ends 43.1 ns (tt) and 30.3 ns (ss_cold) before the next edge. The circuit is unchanged, so
   dac_noise stays at 11.4 uVrms.

Benches
-------

Loop breaks need the outer cells
   signoff loads a cell's file only when the deck instantiates the listed cell, so a loops deck that
   used only the ``*_core`` cells failed with an unknown subcircuit. The loops bench also builds a
   closed copy from the outer cells, which gives the first integrator's DC gain as well.

Co-simulation and rejected time steps
   ``d_cosim`` can't take back a time step. With 10 ps of output delay, ngspice sometimes cut a step
   back just after a sequencer output (pwr_on, int_rst or valid) to a time before the co-simulator's
   own, and Icarus stopped with a time reversal. This was seen at ss_cold, ss_hot, ff_cold and in a
   mismatch sample, never at tt. The co-simulation model now has 1 ns of output delay, and short runs of
   the failing cases at ss_cold, ff_cold and the mismatch sample pass those edges.

Time step of the modulator runs
   Every run of modulator length uses a 0.5 ns maximum step, ``set xtrtol=7`` and KLU. With the
   latch described above, tt runs of the same circuit gave (runs in build/scratch, not part of CI):

   ============================  ===========  ==============  ===============  ==========
   Setting                       Density      Lost pulses     Mean td2 (ns)    CPU (min)
   ============================  ===========  ==============  ===============  ==========
   1 ns, xtrtol=7                0.746094     0               33.90            12.2
   0.5 ns, xtrtol=7              0.742188     0               34.27            18.6
   0.25 ns, xtrtol=7             0.742188     0               34.31            22.7
   0.5 ns, no xtrtol             0.738281     0               34.52            24.8
   ============================  ===========  ==============  ===============  ==========

   Enable to valid was 2.1952 us in all four. At 1 ns the mean pulse width is 1.1 % short, which moves
   the density by about 0.003, so 0.5 ns is used. Halving it to 0.25 ns changes neither the density
   nor enable to valid. Without xtrtol the density is one bit of 256 lower and td2 0.7 % longer. The CPU
   times were taken with seven other simulations sharing the eight cores.

   A later check on the first integrator of dc6db3d (whole 28.8 us runs, schematic) did not repeat this.
   Halving the step moved the density by one bit at tt (0.777344 to 0.773438) and at ss_cold (0.777344
   to 0.781250), and at ss_cold it moved the narrowest and widest pulse by 0.27 and 0.23 ns and cut the
   width spread from 0.27 to 0.07 ns. The flips of the pulse generator's gates land inside one step and
   the truncation check does not reject that step, so each pulse edge follows the step grid. A 1 ns cap
   saves 26 % of the CPU time but moves the narrowest pulse by 0.45 ns. Tolerances, Gear, KLU against
   the default solver and a finer step only near the edges did not keep the widths within 0.2 ns either.
   Of the CPU time, 75 % is device evaluation at about 230 time points a cycle, 3.7 iterations each,
   and the co-simulated sequencer takes 0.2 %.

Sequencer's second circuit at ss_cold
   The modulator's measurement failed a run when the sequencer's gates raised valid later than the
   co-simulated sequencer. At ss_cold the gates were 0.2 ns later, so the run was void although every
   figure was sound. The check now allows 50 ns, far less than a clock period.

Comparisons in ngspice control blocks
   Inside ``.control``, ``>`` and ``<`` redirect output to a file, so an expression such as
   ``let got = q_at > half`` wrote a file and every comparator decision read as wrong. Use ``gt``,
   ``lt`` and ``ne``.
