Design review
=============

The plan was reviewed twice before transistor work, by reading and arithmetic only. Each finding below gives the
failing case, its severity, what was done, and the bench or test that covers it. Where a fix is not built yet, the
finding is listed in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Switches conduct backwards in every non-overlap gap. At the end of P1 the S2 inverter holds the gate low
       while N2 is VIN above N1, so charge flows back into N1 (rows a, b and f fail).
     - high
     - Four phases. The gate phases G1 and G2 sit inside P1 and P2 with a gap at both edges, and each switch gate is
       kicked through a boost capacitor from a 0 to VH gate line, so that every switch is off before its plates move.
     - ``pump`` prints ``backward_s1_pct`` to ``backward_s4_pct``, the reverse charge of each switch per period as a
       share of IL/f.
   * - A diode-connected node NA cannot turn S4 off at ss_cold and 0.9 V, and S4 returns 38 % of the load charge.
     - high
     - NA is removed. S4 is driven by its kick like the other switches, and its keeper ties the gate to VOUT.
     - ``pump`` at ss_cold, ``backward_s4_pct``.
   * - No keeper pull-down device works at both ss_cold (body effect) and ff_hot (native threshold).
     - medium
     - The keepers carry no NMOS pull-down at all. The kick alone pulls each gate down, and a PMOS keeper lets it
       follow its well outside the window.
     - ``pump`` at ss_cold and ff_hot.
   * - Nothing resets the logic when VIN ramps up with PD low, so PG may sit high with VOUT at 0.
     - high
     - ``mamcp_bias`` drives RDY, ``mamcp_ctrl`` is cleared while PD is high or RDY is low, and PG is gated by RDY.
     - ``powerup`` (row c_pg_powerup) and the ``ctrl`` bench.
   * - The gate-drive budget bought 10 um switches, which leave VOUT near 1.5 V at ss_cold.
     - high
     - Switches sized at ss_cold first. The first core used 50 um switches at 36 MHz. The measured gate drive cost
       about 130 uA from VIN at tt, so the pump clock is now half the oscillator (18 MHz at tt) with 40 pF flying
       capacitors, which pays for 100 um switches.
     - Rows function and f on ``pump``.
   * - Stray capacitance of the stage nodes and of the metal3 bottom plates was missing from the input budget.
     - medium
     - ``cells/mamcp_top.spice`` adds 0.3 pF on each stage node and 0.9 % of each flying capacitor at each bottom
       plate as wire loads. A schematic run showed the keepers acting as further strays, which the halved clock
       makes cheaper.
     - Row f on ``pump``.
   * - About 23 whole-circuit transients of 8 us each would take most of the CI time.
     - medium
     - Pump benches start from a preset VOUT and average 1 us of whole periods, and wake benches stop at their event.
     - The CPU time of each bench in ``doc/datasheet.rst`` and the run time that ``.ci/run`` prints.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A gate kick of 1.8 VIN cannot both turn S1 to S3 on and hold them off, because a keeper driven from the stage
       nodes leaves the gate a whole VIN above its node when the kick starts. The first transistor run showed it
       (VOUT 2.29 V at tt with ideal phases).
     - high
     - Each keeper is a PMOS from the gate to its well that is turned off only inside its switch window, so that the
       gate follows its node down before the kick. S2 uses the gate phase GH1 directly, S3 uses GH2 restored to VIN
       so that it reaches 3 VIN, S1 uses GH2 clamped one threshold above VSS so that it reaches below VIN, and S4,
       whose well is steady, uses N3.
     - ``core`` and ``pump`` (rows function_tt and a).
   * - At start-up the switch source junctions form vertical PNPs to the substrate, so only the base current
       reaches the next stage, and ngspice leaves them out.
     - medium
     - ``cells/mamcp_top.spice`` places the kit's ``pnp_05v5_W3p40L3p40`` across each switch (emitter on the node
       before, base on the well, collector on VSS) in every whole-circuit bench.
     - ``wake`` (rows c and d).
   * - VH taken from N1 needs a working pump, so a cold start at 0.9 V and ss_cold can stall in diode mode.
     - high
     - VH comes from its own cross-coupled doubler of native NMOS and lvt PMOS, driven from the plate lines, so it
       reaches nearly 2 VIN within a few periods whatever the pump nodes do.
     - ``wake`` at 0.9 V and 20 uA (row d).
   * - S1 gate goes below VSS, where an NMOS keeper would forward-bias its drain junction and inject into the
       substrate.
     - medium
     - No NMOS touches any switch gate. The S1 gate sees only PMOS diffusions in the N1 well, a MIM plate and poly.
     - The netlist of ``mamcp_core``.
   * - After a short power-down with VOUT between the two comparator thresholds, PG could rise at the falling
       threshold, below 2.4 V.
     - medium
     - ``mamcp_pg`` forces its hysteresis to the rising threshold while PD is high, and ``mamcp_ctrl`` starts the PG
       count only once RUN is high.
     - ``pgth`` prints ``cmp_after_pd``, and the ``rewake`` bench wakes the macro with VOUT preset between the
       thresholds.
