mamcp datasheet
===============

mamcp boosts a thermoelectric generator's 0.9 to 1.1 V into at least 2.7 V at 100 uA, with every capacitor on the
die. A three-stage Dickson pump on 40 pF MIM flying capacitors does the boosting. Its four charge-transfer switches
are 5 V PMOS devices, each in an n-well tied to the node that it charges. Each switch gate is kicked down through a
0.8 pF boost capacitor by a gate line that swings 0 to VH, where VH is about 2 VIN from a small cross-coupled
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

RESULTS

Area
----

The core has not been drawn yet, so the area is an estimate from its MIM capacitance, which dominates it. The flying
capacitors take 66 units of 30 by 30 um (59,400 um2). The VH doubler and its reservoir, the decoupling and the boost
capacitors take about 16,000 um2 more. Counting the blocks' own capacitors and devices, the macro will be near
0.09 mm2.
