mamcp datasheet
===============

mamcp boosts a thermoelectric generator's 0.9 to 1.1 V into at least 2.7 V at 100 uA, with every capacitor on the
die. A three-stage Dickson pump on 50 pF MIM flying capacitors does the boosting. Its four charge-transfer switches
are 5 V PMOS devices, each in an n-well tied to the node that it charges. Each switch gate is kicked down through a
0.58 pF boost capacitor by a gate line that swings 0 to VH, where VH is about 2 VIN from a cross-coupled doubler. Outside its own window each gate is tied to its well by a keeper, so that every switch is off before either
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

While PD is high every block is off and PG is low. The plate drivers' return is open, so the bottom plates are not
driven and drift up towards VIN (0.89 V at ss_cold and 0.9 V in the ``pump`` bench before RUN rises). VOUT stays connected to the power-good
divider, which draws about 1.5 uA from it. When PD falls, the bias starts within about 1 us, the oscillator follows,
and RUN rises 16 oscillator clocks later. The pump then charges VOUT, and PG rises 10 sampling clocks after the
comparator trips, at about 2.55 V. PG falls two low samples after VOUT drops below about 2.45 V, and at once when PD
rises. The comparator is held in its rising-threshold state during power-down, and the sequencer counts power-good
only once RUN is high, so PG never rises on the falling threshold after a short power-down.

The pump runs at half the oscillator frequency. At 1.0 V that is 18.1 MHz at tt, 16.0 MHz at ss_cold and 14.0 MHz
at ff_hot, and the clock rises as VIN falls at tt and ff_hot (20.2 and 16.6 MHz at 0.9 V).

Performance
-----------

Every figure in this section comes from one ``signoff run signoff/mamcp.toml``, in which the pump core is the netlist
extracted from its layout and the other blocks are schematics with the top level's estimated wire loads and the
substrate PNPs of ``benches/substrate.inc``. The pump figures are the ``pump`` bench's, averaged over whole clock
periods by ``mamcp/pump_post.py`` once the output has settled.

.. list-table:: Steady state at 1.0 V input and 100 uA (``pump``, extracted core)
   :header-rows: 1

   * - Corner
     - VOUT
     - Input current
     - Efficiency
     - Ripple
     - Pump clock
   * - tt
     - 3.44 V
     - 672 uA
     - 51.3 %
     - 38 mV
     - 18.1 MHz
   * - ss_cold
     - 3.30 V
     - 634 uA
     - 52.1 %
     - 45 mV
     - 16.0 MHz
   * - ff_hot
     - 3.50 V
     - 655 uA
     - 53.4 %
     - 44 mV
     - 14.0 MHz

At 0.9 V input and 100 uA VOUT is 2.80 V at tt and 3.03 V at ff_hot. At ss_cold and 0.9 V the extracted core does
not hold its output: VOUT collapses to 0.02 V, against the 2.7 V of the specification. At 1.1 V VOUT is 3.89 V at
tt, 3.81 V at ss_cold and 3.88 V at ff_hot. With no load at tt the macro draws 266 uA, against the 220 uA of the
specification, and VOUT sits at 3.91 V. In power-down at ff_hot and 1.1 V it draws 1.21 uA. The backward charge of
each switch is printed only on schematic runs, where the switches exist as devices. On the last schematic run with
the estimated strays no switch returned more than 0.4 % of the load charge per period.

.. figure:: wake_tt.png

   Wake-up at tt with 100 uA (``wake``, extracted core, drawn by ``python3 -m mamcp.plots wake`` from its run
   folder). PD falls at 0.1 us, the pump starts near 1.2 us, and PG rises at 5.2 us. The comparator's delay of 1.6 to
   2.5 us after VOUT crosses its threshold (``pgth``, tt, 30 mismatch samples) takes most of the time between the
   crossing and PG.

.. figure:: ripple_tt.png

   VOUT over three pump periods at tt with 100 uA (``pump``, extracted core, drawn by ``python3 -m mamcp.plots
   ripple``). S4 feeds the output during P1 only.

.. list-table:: Wake-up and power-good (``wake``, ``pgth``, ``powerup``, extracted core except ``pgth``)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - PD falling to PG rising, 1.0 V, 100 uA
     - 5.07 us
     - 8.84 us
     - 4.02 us
   * - PD falling to VOUT at 2.0 V, 0.9 V, 20 uA
     - 5.51 us
     - never (unmet)
     - 2.13 us
   * - Charge lost to the substrate during that wake-up
     - 2.5 nC
     - 7.8 nC
     - 0.8 nC
   * - PG rising threshold, 30 mismatch samples
     - 2.518 to 2.575 V
     -
     -
   * - Comparator delay after a 10 ns VOUT step through the rising threshold, 30 mismatch samples
     - 1.62 to 2.48 us
     -
     -

Simulation time
---------------

Each whole-circuit bench runs one ngspice thread. With the extracted core and eight runs sharing the machine, the
analysis times at tt were 669 to 956 s for ``pump`` (10 us), 330 s for ``wake`` at 1.0 V and 100 uA, 634 s for
``powerup``, 379 s for ``rewake`` and 495 s for ``stress`` at ff_hot. The spec check of that run took 35 minutes on
8 cores, and 26 minutes in ``.ci/run`` on a clean clone of an otherwise idle machine, where the whole of CI took
33 minutes, more than the 30 minutes that CI aims at, mostly because
the ``pump`` bench now runs 10 us to settle.

Area
----

The drawn core measures 704 by 339 um, 0.239 mm2 as signoff gives it (``mamcp_core.area_um2``), of which the three
flying capacitors take 84 units of 30 by 30 um. doc/layout.rst shows it. The bias, oscillator, sequencer, phase
generator and comparator are not drawn yet, and their devices and the comparator's divider are expected to add
under 0.02 mm2.
