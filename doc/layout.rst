Pump core layout
================

The pump core is drawn in Magic by ``layout/mamcp_core.tcl`` (``make layout``), which places the kit's device
generators through the part scripts ``layout/core_caps.tcl``, ``layout/core_switch.tcl``, ``layout/core_drive.tcl``
and ``layout/core_head.tcl`` and wires them with painted metal and vias. The layout is written to
``build/layout/mamcp_core.gds`` and is never committed. ``signoff/mamcp_core.toml`` checks it for DRC and LVS against
``cells/mamcp_core.spice`` and simulates its extracted netlist, and ``signoff/mamcp.toml`` runs every whole-circuit
bench on that extracted netlist.

``signoff run signoff/mamcp_core.toml`` on a clean clone of commit d14f3c9 ended in SIGNOFF PASS: zero DRC errors in
the kit's KLayout deck and Magic's full rules, an LVS match, the core's row a met at every corner on the extracted
netlist (3.28 V at ss_cold, 3.47 V at ff_hot), and both planted faults caught. A wiring slip in the layout script
was caught by LVS, and a flying-capacitor unit count of 12 instead of 28 by the core's row at ss_cold (2.61 V).
Antennas, density and electromigration were not checked.

.. figure:: core_layout.png

   The drawn core, 1050 by 502 um (drawn by ``$PYTHON_EXE layout/picture.py build/layout/mamcp_core.gds
   doc/core_layout.png``). The three flying capacitors are the arrays at the top left, the rail capacitors stand
   over the VH doubler, the device row with its channel of tracks runs along the bottom, and the three precharge
   devices sit below the channel.

Floor plan
----------

The three flying capacitors are equal arrays of 28 units of 30 by 30 um, four columns wide, with their top plates
(the stage nodes) and bottom plates (the plate lines) brought out on one bus along the lower edge. Below them runs the
device row. From the left it holds the three plate drivers with S1 to S3, the two level shifters and the keeper-phase
parts between them, then S4 in its own wider cell with a 25 by 25 um boost capacitor, S4's keeper-phase pair, the
BX driver, the VH doubler, P2R, the BY driver, the header and the output hold. Each switch cell holds its switch and
keeper in one n-well tied to the node that it charges, inside a grounded substrate-tie ring, with its boost capacitor
drawn over the switch. The header contains the RUNH buffer, the gate pump's two clock drivers and its cross-coupled
pair with their capacitors above, and the 1200 um native from VIN to VIND. The doubler's plates are ten units a side in five
rows of four. The rail capacitors above the doubler are four rows of four units (VIND, VIN and two of VH), each row's bottom plate on its rail and every top plate on VSS.

The stage nodes are linked over the row on metal4, and every other net runs in a channel of metal3 tracks below the
row, with VSS on metal2. Each track runs only between its outermost drops. The precharge natives for N1 to N3 sit
below the channel, each under its switch's TO pad, from which the stage node drops to it. Their PRE, VIN and VSS
lines rise to the tracks within the same clear span, and the 100 um output hold after the header takes PRE from its
track and drops VOUT to the VOUT track. The doubler's halves, the gate pump's halves and those of each level shifter
are mirror images.

The labelled inner nets are N1 to N3, B1 to B3, VH, VIND, HG, K1 to K4, GL1, GL2, GH1, GH2, Q1, Q3, Q4 and R4, so
that the benches can probe them on the extracted netlist as on the schematic.

Well junctions
--------------

Magic extracts no junction between an n-well and the substrate. ``make wells`` (``python3 -m mamcp.wells``) reads
each n-well's area and perimeter from the drawn core and writes its junction, the kit's ``sky130_fd_pr__model__parasitic__diode_ps2nw``,
into ``benches/substrate.inc``, which schematic and extracted runs include. The pumped wells are those of the four
switch cells with their keepers, the wells on VH and the header's gate.

Extracted capacitance
---------------------

The table gives the wiring capacitance that Magic extracted from the drawn core, to VSS and in all, beside the
value that ``benches/core_schematic.inc`` places on the same net for schematic runs. That include now carries the
extracted capacitance to VSS of the core as drawn at commit 723ab25. The table is written by ``python3 -m mamcp.strays
build/extracted/mamcp_core.spice benches/core_schematic.inc`` after ``signoff extract signoff/mamcp_core.toml
mamcp_core`` of that commit.

.. list-table::
   :header-rows: 1

   * - Net
     - Estimate
     - Extracted, to VSS
     - Extracted, in all
   * - N1
     - 78 fF
     - 77.5 fF
     - 2581.9 fF
   * - N2
     - 85 fF
     - 85.2 fF
     - 2595.3 fF
   * - N3
     - 77 fF
     - 76.3 fF
     - 2597.6 fF
   * - B1
     - 428 fF
     - 427.9 fF
     - 2895.7 fF
   * - B2
     - 428 fF
     - 427.8 fF
     - 2900.3 fF
   * - B3
     - 428 fF
     - 427.9 fF
     - 2899.8 fF
   * - BX
     - 180 fF
     - 180.2 fF
     - 1099.1 fF
   * - BY
     - 194 fF
     - 193.9 fF
     - 1102.5 fF
   * - VH
     - 926 fF
     - 925.6 fF
     - 1066.7 fF
   * - K1
     - 21 fF
     - 2.1 fF
     - 40.4 fF
   * - K2
     - 21 fF
     - 2.1 fF
     - 40.4 fF
   * - K3
     - 21 fF
     - 2.1 fF
     - 40.4 fF
   * - K4
     - 21 fF
     - 3.2 fF
     - 77.7 fF
   * - GL1
     - 64 fF
     - 63.9 fF
     - 238.4 fF
   * - GL2
     - 53 fF
     - 53.1 fF
     - 175.3 fF
   * - GH1
     - 55 fF
     - 54.9 fF
     - 127.0 fF
   * - GH2
     - 28 fF
     - 28.1 fF
     - 81.5 fF
   * - Q1
     - 28 fF
     - 27.6 fF
     - 61.1 fF
   * - Q3
     - 16 fF
     - 15.8 fF
     - 44.4 fF
   * - Q4
     - 12 fF
     - 11.6 fF
     - 66.6 fF
   * - R4
     - 2 fF
     - 1.6 fF
     - 12.9 fF
   * - VIND
     - 625 fF
     - 624.7 fF
     - 1193.2 fF
   * - HG
     - 40 fF
     - 39.9 fF
     - 211.8 fF

The large totals of N1 to N3 and B1 to B3 are mostly the coupling between a flying capacitor's plates (about
2.4 pF), which lies in parallel with that capacitor. The gate nodes K1 to K3 carry about 27 fF to their gate line,
in parallel with the boost capacitor, and K4 56 fF to GL1 under its larger capacitor. VH carries 926 fF to VSS,
mostly the bottom plates of its eight hold units, against 302 fF with two, and VIND 625 fF, mostly the bottom
plates of its four rail capacitors. BX and BY carry 180 and 194 fF, the bottom plates of the doubler's ten units a
side, against 126 and 139 fF with six. The precharge drops added about 8 fF each to N1 and N2.
