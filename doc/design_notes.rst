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
   which the comparator changes it, so the clock tree's delay left no hold margin. ``dout`` is now captured on the
   falling edge, half a period after it settles, and the run counter reads that flop.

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
