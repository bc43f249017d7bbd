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

Review of the first circuit
---------------------------

The first whole circuit was reviewed from its netlists, benches and waveforms, with its pump bench run again at tt
and ss_cold. Each finding names the run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The slow corner paired high MIM density with high resistance, so the function row at ss_cold and 0.9 V was
       read with about 45 pF of flying capacitance. With low MIM density the loss term 3 IL/(f C) grows.
     - high
     - The slow corner is now high resistance with low MIM density, and the fast corner the reverse. Each flying
       capacitor has 28 units instead of 22.
     - Every row of ``signoff/mamcp.toml`` at the new corners, and the function row at ss_cold and 0.9 V.
   * - The substrate PNP sat beside the switch junction, whose saturation current is about a hundred times the
       PNP's, so forward junction current reached the next stage instead of the substrate.
     - high
     - The switch's FROM junction is left out of the MOS model, and the kit's PNP, its emitter sized to the junction,
       takes its place in ``benches/substrate.inc``. Scaling the PNP a hundredfold to match the saturation current
       also multiplied its junction capacitances and added about 100 uA at no load, so it is not scaled.
     - ``wake`` prints ``substrate_charge_pc``, and rows c and d.
   * - The pump bench read an unsettled VOUT, still falling about 30 mV/us at tt.
     - medium
     - The bench starts VOUT, the stage nodes and VH near their final levels and runs 10 us. ``mamcp/pump_post.py``
       refuses a reading whose last two 1 us means differ by more than 5 mV, with a test on a settling signal.
     - ``pump`` at every corner, ``tests/test_measure.py``.
   * - No stray was estimated on the switch gates, gate lines or keeper phases, where each 10 fF costs about 1.7 %
       of the kick.
     - medium
     - ``benches/core_schematic.inc`` estimates them for schematic runs. With them the pump collapsed at ss_cold and
       0.9 V, so the boost capacitors grew to 0.58 pF, the keeper-phase capacitors to 12 um and the VH doubler to six
       units a side. Each boost capacitor is drawn over its own switch, and doc/layout.rst sets the extracted values
       beside the estimates.
     - ``core`` at ss_cold and 0.9 V on the schematic, and every whole-circuit bench on the extracted core.
   * - The top level reached into the core by schematic names for its PNPs, strays and switch currents.
     - medium
     - The layout labels N1 to N3, B1 to B3, VH, K1 to K4 and the gate and keeper-phase lines. The PNPs are in
       ``benches/substrate.inc``, which every whole-circuit and core run includes, and the strays and switch-current
       probes are in ``benches/core_schematic.inc``, for schematic runs only. The pump measurement prints the
       backward charge only where the switches exist as devices, and says so otherwise.
     - ``pump`` on the extracted core.
   * - The core bench fed ideal phases and averaged with ``.meas avg``.
     - medium
     - The core bench drives the core through the phase generator itself, clocked at twice the slowest pump clock of
       the whole circuit at 1.0 V, and reads VOUT through ``mamcp/pump_post.py``. Ideal phases at the typical gaps
       had let the pump collapse at ss_cold, where the whole circuit held.
     - ``core`` in ``signoff/mamcp_core.toml`` (row a_vout_core).
   * - VOUT settles far slower than R_out C_out after a disturbance.
     - medium
     - Explained in doc/failures.rst: S4's gate is restored to VOUT by a keeper whose gate, N3, is only about VIN
       below it in its on phase, so the gate's level relaxes in subthreshold. The benches start near the final levels
       and run long enough for the settling check.
     - A load step on the ``core`` bench, recorded in doc/failures.rst.
   * - The comparator's delay and the crossings were recorded nowhere.
     - low
     - ``pgth`` prints ``cmp_delay_us``, and ``make crossings`` writes doc/crossings.rst.
     - ``pgth`` and doc/crossings.rst.
   * - On a fresh clone with no Python packages, ``make test`` stopped on a missing module.
     - low
     - The Makefile builds ``build/venv`` from requirements.txt and puts it first on the path of every bench, and CI
       uses the same target.
     - ``.ci/run`` on a clean clone.

Review of the sequencer and the model
-------------------------------------

The synthesised sequencer behind its divider and the averaged model were reviewed from their sources, the ``ctrl``
bench at ss_cold (also at 0.8 V), the logic benches and the stored model and pump runs. No binding row was shown to
fail.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold and 0.8 V the hd cells never write the second release flip-flop, so RUN never rises. Their delays
       grow from about 100 ns at 0.9 V to more than a divided period at 0.85 V.
     - medium
     - Not fixed. 0.8 V lies outside the specified input and only the stretch row for 0.8 V needs it, which the pump
       misses there anyway. Recorded in doc/failures.rst, and the datasheet states the sequencer's lowest input.
     - ``ctrl`` at ss_cold and 0.8 V, in doc/failures.rst.
   * - The kit's cell netlists carry no junction areas, and the routed wiring was left out, so the transistor runs
       of the sequencer were about 45 % optimistic at ss_cold.
     - medium
     - ``mamcp/hdspice.py`` adds 0.29 um of drain and source diffusion to every MOS and each routed net's SPEF
       capacitance. At ss_cold RUN and PG now follow their edge by 111 and 137 ns of 195 ns.
     - ``ctrl`` at every corner and crossing, ``tests/test_hdspice.py``.
   * - The README and datasheet quoted row c and the power-down figures of the hand-drawn sequencer, and its
       sequence of 16 and 10 oscillator clocks.
     - low
     - Every figure is taken again from the sign-off run of the new sequencer, and the datasheet describes its
       counts (12 oscillator clocks to RUN, 24 to 32 from the comparator to PG).
     - The sign-off run named in the README.
   * - The oscillator reaches 40.4 MHz at tt and 0.9 V, above the 36 MHz of the ``ctrl`` bench and the testbenches.
     - low
     - The ``ctrl`` bench, the testbench and the reset test clock at 41 MHz, and the constraint's comment says so.
     - ``ctrl``, ``ctrl_tb``.
   * - The ``ctrl`` bench read its idle current with RDY and CMP high, which they never are in power-down.
     - low
     - RDY and CMP fall after PD, before the idle window.
     - ``ctrl`` at ff_hot.
   * - The model held the pump clock at its 1.0 V value across the input sweep, so away from 1.0 V its efficiency
       was off by up to 4 points and its VOUT by 3 % at tt and 0.9 V.
     - medium
     - The model bench measures the clock at 0.8 of the input too, and the model takes it on that line.
     - ``model``, ``tests/test_model.py``.
   * - The input sweep gave negative outputs at ss_cold and 0.8 V, and 2.58 V at ss_cold and 0.9 V, where the
       extracted transistors collapse.
     - medium
     - The sweep leaves out every point whose VOUT is not above its input. The collapse at ss_cold and 0.9 V is a
       start-up failure that an averaged model cannot show, and the datasheet says so beside the curves.
     - ``make sweeps``, ``tests/test_model.py``.
   * - The ripple took the mean duty of the four switches rather than S4's own.
     - low
     - The model keeps S4's duty apart and uses it for the ripple.
     - ``model``, ``tests/test_model.py``.
   * - The agreement at 100 uA hides an output resistance 6 to 9 % high and a no-load VOUT about 1 % high, which
       cancel.
     - low
     - Not fixed. The datasheet gives the two spot checks at other loads and inputs with their differences.
     - The spot checks in the datasheet.
   * - The model bench runs the whole circuit at the pump bench's own point again at each corner, adding about ten
       minutes of one core per corner to CI.
     - low
     - Not fixed, because benches share no results. The CI time is stated in the README.
     - ``.ci/run``.

Review of the drawn core's start and gate rail
----------------------------------------------

The extracted core of 5d89c02 was reviewed from its sign-off run and from wake runs with the inner nets saved. The
fixes changed the architecture of the core's supply, gate rail and start, so they are listed here with the runs that
cover them. Every steady-state row is now read from a start in power-down with the load attached and no initial
condition on any node.

.. list-table::
   :header-rows: 1
   :widths: 30 8 37 25

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss_cold, 0.9 V and 20 uA VH reached only 1.18 V, because the doubler's plates hung on 8/2 um inverters
       from the plate lines and swung about half of VIN. Every stage node settled below its predecessor.
     - high
     - Each doubler plate has its own three-stage tapered driver, from P2 and from P2R, the complement of P2 while
       RUN is high, so that the plates never sit high together in a phase gap. VH has eight hold units along the
       gate lines. With six units a side the doubler's high plate fell 0.11 V in replacing each gate-line edge's
       charge, so VH dipped up to 0.23 V below 2 VIN at 1.1 V. The plates are now ten units a side.
     - ``pump`` and ``wake`` print ``vh_min_v``, the lowest VH from 2 us after RUN, which must stay within 0.2 V of
       2 VIN: 0.183 V below at ss_cold and 1.1 V (``pump``, extracted core of 723ab25).
   * - The bottom plates floated up to VIN in power-down behind the drivers' open footer, and knocked N2 and N3
       below VSS when RUN closed it.
     - high
     - The footer is replaced by a 1200 um native header on the pull-ups of the stages that are low in power-down,
       with its gate pumped to 2 VIN while RUN is high. Every pull-down returns to VSS.
     - ``pd`` prints ``plate_max_v`` and row e at ff_hot. ``wake`` prints ``node_min_v``, the lowest stage node
       after PD falls, which must stay above -0.3 V at every corner and crossing.
   * - With the plates held, a start into an empty output still took the stage nodes to -0.5 V at ss_cold and
       1.0 V, and to -0.46 V at ff_hot (``core`` and ``wake``), because each node sat between VIN and the empty
       output when its plate first fell.
     - high
     - A 100 um native from VIN holds VOUT near VIN, and a 20 um native each precharges N1 to N3, while PRE is
       high. PRE, a NOR of PD and VIND, is high only from PD falling until the header raises the plates' rail,
       so VOUT is released in power-down and the devices' gates sit VIN below their sources once the pump runs.
       Released at RUN instead, the hold let the load drain VOUT in the 450 ns before the first plate edge, and a
       start during a VIN ramp took N2 and N3 to -0.4 V (``powerup`` at ss_cold, commit c642b4d).
     - ``wake`` (``node_min_v``) at every corner and at the ss crossings, ``powerup`` (row c) at every corner,
       and ``pd`` (row e) at ff_hot.
   * - The kick left the switches near their threshold at ss_cold and 0.9 V.
     - high
     - S1 to S3 are 50 um with 0.58 pF boost capacitors and S4 is 100 um with 1.25 pF, so the kick reaches a
       larger share of VH. Each switch's drop in its window at ss_cold and 0.9 V leaves 0.45 to 0.55 V of overdrive
       (schematic with the estimated strays). A gate rail near 3 VIN was tried and cost 34 uA at no load.
     - ``pump`` prints ``substrate_pct``, the substrate charge per period as a share of the load charge, and the
       function row at ss_cold and 0.9 V.
   * - Magic extracts no n-well junction, so the pumped wells had neither their capacitance nor their clamp.
     - medium
     - ``make wells`` sizes each pumped well's junction to the substrate from the drawn core and writes it into
       ``benches/substrate.inc``, which schematic and extracted runs include.
     - Rows a, b and f, and ``tests/test_wells.py``.
   * - S4 could stay on for good, which gave a second steady state near 2.8 V at 24 % from power-down, while the
       pump bench's preset start read the high state.
     - high
     - S4's keeper takes its own phase from GH1 through a capacitor pair clamped to VOUT, so it turns on by a full
       threshold in every off window whatever N3 does. The pump and core benches start with the pump stopped and
       no initial condition.
     - ``pump`` prints ``k4_off_mv``, the largest VOUT minus K4 in S4's off windows, with rows a and b and the
       function row at every corner.
