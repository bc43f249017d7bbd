mamcp datasheet
===============

mamcp boosts a thermoelectric generator's 0.9 to 1.1 V into at least 2.7 V at 100 uA, with every capacitor on the
die. A three-stage Dickson pump on 40 pF MIM flying capacitors does the boosting. Its four charge-transfer switches
are 5 V PMOS devices, each in an n-well tied to the node that it charges. Each switch gate is kicked down through a
0.34 pF boost capacitor by a gate line that swings 0 to VH, where VH is about 2 VIN from a small cross-coupled
doubler. Outside its own window each gate is tied to its well by a keeper, so that every switch is off before either
of its plates moves.

A beta-multiplier bias starves a five-stage ring oscillator. The phase generator halves its clock and makes the plate
phases P1 and P2, with the gate phases G1 and G2 nested inside them. A sequencer starts the pump 16 oscillator clocks
after power-down ends, and a hysteretic comparator on a resistive divider reports power-good.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Range
     - Function
   * - VIN
     - supply
     - 0.9 to 1.1 V
     - generator input and the only supply
   * - VSS
     - ground
     - 0 V
     - substrate and return
   * - VOUT
     - output
     - up to 4.4 V unloaded
     - pumped output, which needs 100 pF to VSS
   * - PD
     - input
     - 0 or VIN
     - power-down while high
   * - VREF
     - input
     - 0.6 V
     - power-good reference from the node
   * - PG
     - output
     - 0 or VIN
     - high once VOUT has passed the rising threshold

Operation
---------

While PD is high every block is off, the plates sit at VSS and PG is low. VOUT stays connected to the power-good
divider, which draws about 1.5 uA from it. When PD falls, the bias starts within about 1 us, the oscillator follows,
and RUN rises 16 oscillator clocks later. The pump then charges VOUT, and PG rises 10 sampling clocks after the
comparator trips, at about 2.55 V. PG falls two low samples after VOUT drops below about 2.45 V, and at once when PD
rises. The comparator is held in its rising-threshold state during power-down, and the sequencer counts power-good
only once RUN is high, so PG never rises on the falling threshold after a short power-down.

The pump runs at half the oscillator frequency, about 18 MHz at typical, 15 MHz at ss_cold and 12 MHz at ff_hot.

Performance
-----------

Every figure in this section comes from one ``signoff run signoff/mamcp.toml`` on schematic netlists (no block is
drawn yet), with the wire loads, strays and substrate PNPs of ``cells/mamcp_top.spice``. The pump figures are the
``pump`` bench's, averaged over whole clock periods by ``mamcp/pump_post.py``.

.. list-table:: Steady state at 1.0 V input and 100 uA (``pump``)
   :header-rows: 1

   * - Corner
     - VOUT
     - Input current
     - Efficiency
     - Ripple
     - Pump clock
   * - tt
     - 3.43 V
     - 591 uA
     - 58.0 %
     - 45 mV
     - 18.1 MHz
   * - ss_cold
     - 3.41 V
     - 562 uA
     - 60.7 %
     - 44 mV
     - 16.0 MHz
   * - ff_hot
     - 3.31 V
     - 578 uA
     - 57.2 %
     - 69 mV
     - 14.0 MHz

At 0.9 V input and 100 uA VOUT is 2.93 V at tt, 2.81 V at ss_cold and 2.93 V at ff_hot. With no load at tt the macro
draws 211 uA and VOUT sits at 3.92 V. No switch returned more than 0.03 % of the load charge per period at any
corner. In power-down at ff_hot and 1.1 V it draws 1.21 uA.

.. figure:: wake_tt.png

   Wake-up at tt with 100 uA (``wake``, schematic, drawn by ``python3 -m mamcp.plots wake`` from its run folder). PD falls at 0.1 us, RUN rises near 1.2 us, and PG rises at
   4.9 us with VOUT at 3.02 V. The comparator's response to a fast VOUT ramp takes most of the time between the
   threshold crossing and PG.

.. figure:: ripple_tt.png

   VOUT over three pump periods at tt with 100 uA (``pump``, schematic, drawn by ``python3 -m mamcp.plots ripple``). S4 feeds the output during P1 only.

.. list-table:: Wake-up and power-good (``wake``, ``pgth``, ``powerup``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - PD falling to PG rising, 1.0 V, 100 uA
     - 4.82 us
     - 7.56 us
     - 4.23 us
   * - PD falling to VOUT at 2.0 V, 0.9 V, 20 uA
     - 2.69 us
     - 4.75 us
     - 2.12 us
   * - PG rising threshold, 30 mismatch samples
     - 2.518 to 2.575 V
     -
     -

Simulation time
---------------

Each whole-circuit bench runs one ngspice thread. The analysis times at tt from the same run are 239 s for
``pump`` at 1.0 V and 100 uA, 286 s with no load, 221 s for ``wake`` at 1.0 V, 277 s for ``powerup``, 197 s for
``rewake`` and 242 s for ``stress`` (ff_hot). The block benches are shorter: 45 s for ``bias`` and 7 s for one
``pgth`` sample. The spec check of that run took 24 minutes on 8 cores. Since the ``wake`` bench stops once its
figures are decided, the same check in ``.ci/run`` on a clean clone took 16 minutes, with the same worst figures.

Area
----

The core has not been drawn yet, so the area is an estimate from its MIM capacitance, which dominates it. The flying
capacitors take 66 units of 30 by 30 um (59,400 um2). The VH doubler and its reservoir, the decoupling and the boost
capacitors take about 16,000 um2 more. Counting the blocks' own capacitors and devices, the macro will be near
0.09 mm2.
