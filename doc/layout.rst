Pump core layout
================

The pump core is drawn in Magic by ``layout/mamcp_core.tcl`` (``make layout``), which places the kit's device
generators through the part scripts ``layout/core_caps.tcl``, ``layout/core_switch.tcl`` and ``layout/core_drive.tcl``
and wires them with painted metal and vias. The layout is written to ``build/layout/mamcp_core.gds`` and is never
committed. ``signoff/mamcp_core.toml`` checks it for DRC and LVS against ``cells/mamcp_core.spice`` and simulates its
extracted netlist, and ``signoff/mamcp.toml`` runs every whole-circuit bench on that extracted netlist.

The last ``signoff run signoff/mamcp_core.toml`` ended in SIGNOFF PASS: zero DRC errors in the kit's KLayout deck and
Magic's full rules, an LVS match, the core's row a met at every corner on the extracted netlist (3.30 V at ss_cold,
3.50 V at best), and both planted faults caught, a wiring slip in the layout script by LVS and a flying-capacitor unit
count (12 instead of 28 in the schematic and the layout alike) by the core's row at ss_cold (2.64 V in a ``signoff
sim`` of a patched copy). Antennas, density and electromigration were not checked.

.. figure:: core_layout.png

   The drawn core, about 704 by 339 um (drawn by ``$PYTHON_EXE layout/picture.py build/layout/mamcp_core.gds
   doc/core_layout.png``). The three flying capacitors are the arrays at the top left, the decoupling and the VH
   doubler stand at the right, and the device row with its channel of tracks runs along the bottom.

Floor plan
----------

The three flying capacitors are equal arrays of 28 units of 30 by 30 um, four columns wide, with their top plates
(the stage nodes) and bottom plates (the plate lines) brought out on one bus along the lower edge. Below them runs the
device row: the three plate drivers, the four switch cells, the two level shifters, the keeper-phase parts and the
footer. Each switch cell holds its switch and keeper in one n-well tied to the node that it charges, inside a
grounded substrate-tie ring, with its boost capacitor drawn over the switch. The stage nodes are linked over the row
on metal4, and every other net runs in a channel of metal3 tracks below the row, on the VSS track of metal2. The VH
doubler stands at the right end of the row with the decoupling above it. Its two halves and those of each level
shifter are mirror images.

The labelled inner nets are N1 to N3, B1 to B3, VH, VSSD, K1 to K4, GL1, GL2, GH1, GH2, Q1 and Q3, so that the
benches can probe them on the extracted netlist as on the schematic.

Extracted capacitance
---------------------

Before the core was drawn, the stray estimates in ``benches/core_schematic.inc`` stood in for its wiring. The table
sets them beside the wiring capacitance that Magic extracted from the drawn core, to VSS and in all. It is written
by ``python3 -m mamcp.strays build/extracted/mamcp_core.spice benches/core_schematic.inc`` after ``signoff extract
signoff/mamcp_core.toml mamcp_core``.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted, to VSS
     - Extracted, in all
   * - N1
     - 300 fF
     - 66.6 fF
     - 2578.8 fF
   * - N2
     - 300 fF
     - 75.7 fF
     - 2590.6 fF
   * - N3
     - 300 fF
     - 76.7 fF
     - 2593.5 fF
   * - B1
     - 360 fF
     - 479.7 fF
     - 2983.9 fF
   * - B2
     - 360 fF
     - 452.0 fF
     - 2961.0 fF
   * - B3
     - 360 fF
     - 414.8 fF
     - 2900.2 fF
   * - BX
     - 50 fF
     - 109.2 fF
     - 645.2 fF
   * - BY
     - 50 fF
     - 109.2 fF
     - 646.4 fF
   * - VH
     - 50 fF
     - 301.8 fF
     - 424.0 fF
   * - K1
     - 25 fF
     - 2.1 fF
     - 46.4 fF
   * - K2
     - 25 fF
     - 2.1 fF
     - 46.4 fF
   * - K3
     - 25 fF
     - 2.1 fF
     - 46.4 fF
   * - K4
     - 25 fF
     - 2.3 fF
     - 46.4 fF
   * - GL1
     - 60 fF
     - 47.9 fF
     - 169.5 fF
   * - GL2
     - 60 fF
     - 56.0 fF
     - 177.5 fF
   * - GH1
     - 30 fF
     - 19.0 fF
     - 39.1 fF
   * - GH2
     - 30 fF
     - 28.4 fF
     - 80.9 fF
   * - Q1
     - 20 fF
     - 28.1 fF
     - 59.2 fF
   * - Q3
     - 20 fF
     - 15.6 fF
     - 43.6 fF

The stage nodes carry less capacitance to VSS than estimated, and the plate lines more. The large totals of N1 to N3
and B1 to B3 are mostly the coupling between a flying capacitor's plates (about 2.4 pF), which lies in parallel with
that capacitor. The gate nodes K1 to K4 carry 27 fF to their gate line, in parallel with the boost capacitor, and
about 19 fF of other wiring. On the core bench at tt with no load the extracted core drew 189 uA against 162 uA for
the schematic with these estimates and 119 uA for the bare schematic. Removing groups of extracted capacitors one at
a time put 18 uA on the plate lines to VSS, 26 uA on the gate lines, gates and keeper phases, 9 uA on VH and 4 uA on
the doubler's plates.
