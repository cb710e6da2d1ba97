Core layout
===========

The core (``ctdsm_core``: first integrator, feedback DAC and pulse generator) is drawn by
``layout/ctdsm_core.py`` with ``klayout.db``. The script reads every device's type, size and nets from
the schematic files when it runs, so a change of size or a new device in a schematic needs no edit of
the script. The floorplan, the matched groups and the routing are the script's own.

.. image:: ctdsm_core_layout.png
   :width: 50%

Building
--------

You draw the core and its picture with::

   make layout        # build/layout/ctdsm_core.gds
   make layout-png    # doc/ctdsm_core_layout.png

The GDS is never committed. ``signoff extract signoff/ctdsm_core.toml ctdsm_core`` extracts it with
Magic and runs the LVS match in seconds, which is the quickest check after a change.

Devices
-------

``layout/devices.py`` draws every device that the core uses, with the layers and enclosures of the
kit's Magic generators:

========================  =========================================================================
Device                    Drawing
========================  =========================================================================
nfet_01v8, pfet_01v8      fingers with 0.29 um source and drain, gate strap above, own body tap
pfet_01v8_lvt             as above, with lvtn over the gates
nfet_03v3_nvt             as above, with hvi, hvntm, lvtn and the lvNative marker
res_high_po (0.35, 1.41)  straight segments of at most 50 um in series under one rpm marker
cap_mim_m3_1              met3 bottom plate, top plate brought out on met4 to a met3 pad
substrate tap             tap strip with its met1 rail, beside resistor and capacitor rows
========================  =========================================================================

A device whose diffusion would be wider than 26 um is split into parallel units, and a device wider
than 10 um gets a second tap at its far end, so that every diffusion lies within 15 um of a tap.
Netgen merges the units and the series resistor segments, so LVS compares them with the schematic's
single device.

Floorplan
---------

The devices are placed in rows, bottom to top:

======================  =====================================================================
Row                     Contents
======================  =====================================================================
DAC NMOS                sink, diode and copy units interleaved, 2 dummies each end
DAC PMOS                source and diode units interleaved, 2 dummies each end, DAC resistors
DAC other               cascodes, steering switches, line filter capacitors, power-down clamps
DAC filter              PMOS bypass and pseudo-resistor, NMOS bypass, release inverter
DAC hold                release timer, NMOS replica and pseudo-resistor
pulse logic             kit cells between tap cells
td1 delay               td1 ramp source, switches and capacitors, the ramp's bias mirrors
td2 ramp                the detector's inverter and power-down clamps, the detector, ramp
                        capacitors and ramp sources, kept together
int1 pair               input pair in ABBA units with dummies, tails, degeneration resistors
                        (ABBA, one dummy each end), averaging resistors
int1 folding sources    ABBA units in two rows, one dummy each end of each row
int1 output and bias    cascodes, sinks, reset switches, bias and common-mode devices
int1 capacitors         the four integration capacitors in ABBA order
======================  =====================================================================

A device that the floorplan does not name is placed in a spare row at the top, and the script
reports it. The floorplan names every device of the present schematics.

The DAC's filter devices and release timer sit in two rows beside the DAC, so that their nodes stay
short. From the spare rows, the spine of ``bypass_b`` ran beside ``pgate`` and the pseudo-resistor's
inner node carried 30 fF, and the DAC's source moved 1.4 to 1.9 % after valid (design notes, "DAC
source moving after valid in the extracted core").

The detector's inverter and clamps share the ramp row so that the detector's nodes stay in one
channel. With spines across the core they took 52 and 60 fF and lengthened td2 by 10 ns (design
notes, "Detector wiring lengthened td2").

Routing
-------

Every terminal has a met2 stub that rises to the channel above its row, where each net has one
met3 trunk. Nets that reach more than one channel, and every port, are joined by vertical met2
spines beside the rows, on the side nearer the net's pins, so that the trunks stay short. The port
spines run up to the top edge for the level above, and each port is labelled on its first trunk.
Met3 and met4 over the capacitors carry no routing.

In each channel, ``clk`` takes the lowest track, followed by ``vss`` as a shield, the pulse drives
(``up``, ``upb``, ``dn``, ``dnb``, ``dump``, ``dumpb`` and the pulse generator's internal logic
nets), ``vdd`` as a second shield, and then the ramp node, the other nets and ``vthr`` on the top
track. Two empty tracks separate each of these groups. The trunks of one channel run in parallel,
and without the shields the drives couple several femtofarads into the bias nodes above them. The
spine of ``vthr`` is always on the left, 6 um from any other spine, and the ``clk`` spine is always
the outermost on the right. This is needed because 0.5 fF from ``clk`` to ``vthr`` moves the charge
per pulse by 0.8 % for a 10 % period shift, against a limit of 0.5 %.

The DAC's filtered lines (``xdac.pgate``, ``xdac.ngate``) take the top tracks of their channels
after two empty tracks, and their spines keep two empty pitches on each side. These lines hold their
charge for milliseconds, so a step coupled in at wake-up stays on them past valid. Beside ``x1n``
and ``pdiode`` they took 50 and 107 fF, and the DAC's sink and source moved 3.1 % and 1.6 % after
valid in the modulator runs.

Sign-off
--------

``signoff/ctdsm_core.toml`` (kind analog) checks DRC, LVS and capacitance extraction of the core, holds
its area, and holds one row on the extracted core: the dac_charge bench, with the core fed by the
schematic of ``ctdsm_bias``, must keep the charge per pulse within 0.5 % for a 10 % shorter and longer
clock period. LVS compares the layout with ``circuits/ctdsm_core_lvs.spice``, the core's netlist
without the wire estimates that ``circuits/ctdsm_core.spice`` carries for schematic simulation. The
layout fault ``tests/faults/clk_beside_vthr.patch`` draws the ``clk`` spine beside the ``vthr`` spine
(about 13 fF between them), and the row must fail with it.

Note that the wiring on the detector's internal nodes (``detect_a``, ``detect_b``, ``detect_c``)
lengthens td2 by about 6.6 ns at tt, because these nodes are driven by a few microamperes. The ramp
capacitor is sized for the extracted core, and signoff/ctdsm.toml simulates the extraction in every
bench that holds the core.

Results
-------

The drawing figures and the fault come from ``signoff run signoff/ctdsm_core.toml``, and the charge
figures from the dac_charge bench in ``signoff run signoff/ctdsm.toml --only spec`` on the extracted
core.

=====================================  ==========================================
Figure                                 Value
=====================================  ==========================================
Area                                   331.1 x 1056.6 um (349,817 um2)
DRC, KLayout deck and Magic            no violation
LVS                                    match
Charge shift for a 10 % period shift   0.014 to 0.103 % over the four corners
                                       (worst ss_hot), limit 0.5 %
Charge per pulse                       1.109 pC (tt), 1.032 (ss_hot), 1.181 (ss_cold)
Pulse end to next edge at 0.9 Ts       39.7 ns (tt), 25.2 ns (ss_cold)
Layout fault clk_beside_vthr           caught, 1.11 % at tt
=====================================  ==========================================

