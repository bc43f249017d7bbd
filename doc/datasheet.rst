mamcp datasheet
===============

mamcp boosts a thermoelectric generator's 0.9 to 1.1 V into at least 2.7 V at 100 uA, with every capacitor on the
die. A three-stage Dickson pump on 50 pF MIM flying capacitors does the boosting. Its four charge-transfer switches
are 5 V PMOS devices, each in an n-well tied to the node that it charges. Each switch gate is kicked down through a
boost capacitor (0.58 pF for S1 to S3, 1.25 pF for the output switch S4) by a gate line that swings 0 to VH, where
VH is about 2 VIN from a cross-coupled doubler with its own plate drivers. Outside its own window each gate is tied
to its well by a keeper, whose phase turns it on by most of VH, so that every switch is off before either of its
plates moves. The plate drivers of the stages that are low in power-down pull up from VIND, a rail behind a native
header that is closed only while the pump runs.

A beta-multiplier bias starves a five-stage ring oscillator. The phase generator halves its clock and makes the plate
phases P1 and P2, with the gate phases G1 and G2 nested inside them. A sequencer of the kit's sky130_fd_sc_hd cells,
clocked at an eighth of the oscillator, starts the pump and filters the power-good flag of a hysteretic comparator on
a resistive divider. The input is the only supply.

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

When PD falls, the bias starts within about 1 us and raises RDY, and the oscillator follows. The sequencer's divider
and registers leave their clear together, and RUN rises on the second clock of the divided clock, twelve oscillator
clocks after the clear ends. The pump then charges VOUT. Once VOUT passes the comparator's rising threshold of about
2.55 V, the comparator trips after 1.6 to 2.5 us, and PG rises on the fourth divided clock after that, 24 to 32
oscillator clocks later. PG falls on the fourth divided clock after VOUT drops below the falling threshold of about
2.45 V, and at once when PD rises.

Between PD falling and RUN rising, a 100 um native NMOS from VIN holds VOUT near VIN and three 20 um natives
precharge the stage nodes, so that the pump starts into a charged output and no stage node is pulled below VSS by
the first plate edges. Their enable, PRE, is high only in that window, and once the pump runs their gates sit at
least VIN below their sources.

While PD is high the bias, oscillator and comparator carry no current, and the divider and sequencer are held in
their clear with the clock stopped. The VIND header is open and every bottom plate is held at VSS by its driver's
pull-down. VOUT is released. It stays connected to the power-good divider, which discharges it, and the output
hold's native, with its gate at VSS, lifts it to only about 0.2 V. The comparator is held in its rising-threshold state
during power-down, and the sequencer counts power-good samples only once RUN is high, so PG never rises on the
falling threshold after a short power-down.

The pump runs at half the oscillator frequency, 18.2 MHz at tt, 16.0 MHz at ss_cold and 14.1 MHz at ff_hot, all at
1.0 V (``model``, the parameter runs). At tt and ff_hot the clock rises as VIN falls.

Sequencer
~~~~~~~~~

The sequencer is written in SystemVerilog (``rtl/mamcp_ctrl.sv``), synthesised and routed by the kit's OpenROAD flow
(``make ctrl``), and simulated as the kit's transistor netlists of its routed cells in every whole-circuit bench. Its
cells are powered from VIN in power-down too. Because a sky130_fd_sc_hd flip-flop needs about 40 ns from clock to
output at ss, 0 C and 0.9 V, it runs from the oscillator divided by eight in a hand-drawn lvt divider, and its counts
are the ones that the plan gave at the full rate, divided by eight.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - RUN_DELAY
     - 2
     - RUN rises on this divided clock after the clear ends, the first being the release synchroniser's
   * - SET_SAMPLES
     - 2
     - consecutive high samples of the synchronised comparator that set power-good while RUN is high
   * - CLEAR_SAMPLES
     - 2
     - consecutive low samples that clear it

.. list-table:: Registers
   :header-rows: 1

   * - Register
     - Bits
     - Function
   * - release_sync
     - 2
     - releases the clear on the divided clock
   * - delay
     - 2
     - counts the divided clocks to RUN
   * - cmp_sync
     - 2
     - synchronises the comparator output
   * - samples
     - 2
     - counts equal samples against power-good's state
   * - pg_q
     - 1
     - power-good before its gating by RDY

Every register is cleared while PD is high or RDY is low. The filter is also cleared on every clock before RUN, and PG is the AND of pg_q, RDY and RUN,
because at ss_cold a pg_q set at power-up outlived the clear while VIN ramped up.

Performance
-----------

Every transistor figure in this section comes from one ``signoff run signoff/mamcp.toml`` (the clean-clone sign-off run of commit fbb83d4), in which the
pump core is the netlist extracted from its layout, the sequencer is the kit's transistor netlists of its routed
cells with estimated junctions and the routed wiring, and the other blocks are schematics with the top level's
estimated wire loads, the substrate PNPs and the well junctions of ``benches/substrate.inc``. The pump figures are
the ``pump`` bench's, averaged over whole clock periods by ``mamcp/pump_post.py`` once the output has settled, from a
start with the pump stopped and the load attached. Model figures come from the ``model`` bench of the same run. Each
row is marked with its source: extracted (the extracted core in the whole circuit), schematic (a block alone on its
schematic), logic (Icarus or OpenROAD) or model.

.. list-table:: Results over the corners tt (1.0 V, 27 C), ss_cold (0.9 V, 0 C) and ff_hot (1.1 V, 70 C)
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Function at typical, VOUT at 1.0 V and 100 uA
     - at least 2.7 V
     - 3.42 V
     -
     -
     - extracted
   * - Function over 0.9 to 1.1 V, VOUT at 100 uA (worst input)
     - at least 2.7 V
     - 2.88 V
     - 2.75 V
     - 3.00 V
     - extracted
   * - a, VOUT at 1.0 V and 100 uA
     - at least 2.7 V
     - 3.42 V
     - 3.30 V
     - 3.46 V
     - extracted
   * - b, efficiency at 1.0 V and 100 uA
     - at least 45 %
     - 48.4 %
     - 49.3 %
     - 49.9 %
     - extracted
   * - c, PD falling to PG rising, 1.0 V and 100 uA
     - at most 10 us
     - 4.74 us
     - 6.93 us
     - 4.42 us
     - extracted
   * - c, VOUT when PG first rises
     - at least 2.4 V
     - 3.40 V
     - 3.27 V
     - 3.43 V
     - extracted
   * - c, PG rising threshold, 30 mismatch samples
     - at least 2.4 V
     - 2.518 V
     -
     -
     - schematic
   * - c, VOUT when PG first rises after power-up with PG set
     - at least 2.4 V
     - 3.40 V
     - 3.30 V
     - 3.43 V
     - extracted
   * - d, PD falling to VOUT at 2.0 V, 0.9 V and 20 uA
     - at most 20 us
     - 1.91 us
     - 3.26 us
     - 1.53 us
     - extracted
   * - e, power-down input current, 1.1 V, unloaded
     - at most 2 uA
     -
     -
     - 1.31 uA
     - extracted
   * - f, no-load input current at 1.0 V
     - at most 220 uA
     - **303 uA, unmet**
     -
     -
     - extracted
   * - g, largest voltage across a 1.8 V device, 1.1 V
     - at most 1.95 V
     -
     -
     - 1.64 V
     - extracted
   * - g, largest voltage across a 5 V device, 1.1 V
     - at most 5.5 V
     -
     -
     - 4.37 V
     - extracted
   * - Bias start-up after PD falls
     - at most 2 us
     - 0.38 us
     - 1.08 us
     - 0.19 us
     - schematic
   * - Model against transistors, VOUT at 1.0 V and 100 uA
     - at most 3 %
     - 0.62 %
     - 1.50 %
     - 0.42 %
     - model
   * - Ripple at 1.0 V and 100 uA (stretch)
     - at most 80 mV
     - 33.4 mV
     - 37.9 mV
     - 41.2 mV
     - model
   * - PD falling to VOUT at 2.0 V, 0.8 V and 20 uA (stretch)
     - at most 20 us
     - 3.12 us
     - never
     - 2.03 us
     - extracted
   * - Sequencer testbench failures and unknown outputs
     - 0
     - 0 and 0
     -
     -
     - logic
   * - Sequencer setup and hold slack, 5 % derate
     - at least 0 ns
     - 91.6 ns and 0.20 ns
     -
     -
     - logic
   * - Sequencer route violations
     - 0
     - 0
     -
     -
     - logic

The corners are those of the rows. Where a row names its own input (1.0 V for rows a to c), it is run at that input
with each corner's process, temperature and passives.

At 0.9 V input and 100 uA VOUT is 2.88 V at tt, 2.75 V at ss_cold and 3.00 V at ff_hot, and at 1.1 V it is 3.86,
3.79 and 3.86 V. With no load at tt the macro draws 303 uA with VOUT at 3.90 V, against the 220 uA of the specification.
The pump clock at 1.0 V is 18.1 MHz at tt, 16.0 MHz at ss_cold and 14.0 MHz at ff_hot.

In every pump run S4's gate comes within 187 mV of VOUT in each of S4's off windows (``k4_off_mv``, 135 to 187 mV),
and the substrate takes under 0.01 % of the load charge. VH stays 0.13 to 0.17 V below 2 VIN on average, and its
lowest point is 0.17 to 0.23 V below (``vh_min_v``), so at 1.1 V and at ss_cold and 1.0 V it dips up to 31 mV
further than the 0.2 V that the gate rail was sized for. The stage nodes stay above -0.24 V from power-down
(``node_min_v``, lowest at ss_cold, 1.0 V and 100 uA).

.. figure:: ripple_tt.png

   VOUT over three pump periods at tt with 100 uA (``pump``, extracted core, the clean-clone sign-off run of commit
   fbb83d4, drawn by ``python3 -m mamcp.plots ripple`` from its run folder). S4 feeds the output during P1 only.

Averaged model
--------------

``mamcp/model.py`` computes the mean output of the three-stage pump as

    VOUT = alpha (N+1) VIN - IL sqrt(R_SSL^2 + R_FSL^2),   R_SSL = N / (f C)

with alpha from each top plate's stray, R_FSL from the switches' and plate drivers' on-resistance over the switch
duty, scaled with the drive above their threshold, and the input current as (N+1) times the pumped current plus the
clock-proportional overhead and the static current. The ripple is the load carried by the output capacitor while
S4 is off. The ``model`` bench takes every parameter at the corner from block runs: the pump clock from the bias,
oscillator and phase generator at the input and at 0.8 of it, the flying and stray capacitances from the extracted
core's netlist, each switch's on-resistance at its kicked gate level, and the overhead and switch windows from a
no-load run of the core on the phase generator. It then runs the whole circuit at 1.0 V and 100 uA for comparison.

.. list-table:: Model against the extracted transistors at 1.0 V and 100 uA (``model``, ``signoff sim`` at each corner on a clean clone of commit d14f3c9)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - VOUT, model
     - 3.443 V
     - 3.352 V
     - 3.444 V
   * - VOUT, transistors
     - 3.422 V
     - 3.303 V
     - 3.458 V
   * - Efficiency, model and transistors
     - 48.9 and 48.4 %
     - 50.6 and 49.3 %
     - 49.7 and 49.9 %
   * - Ripple, model and transistors
     - 33.4 and 43.2 mV
     - 37.9 and 52.6 mV
     - 41.2 and 46.9 mV
   * - Pump clock at 1.0 V
     - 18.2 MHz
     - 16.0 MHz
     - 14.1 MHz
   * - Slow and fast switching resistance
     - 3.09 and 3.99 kohm
     - 3.96 and 4.42 kohm
     - 3.57 and 3.55 kohm

.. figure:: model_vout.png

   VOUT of the averaged model against load at 1.0 V and against input at 100 uA, one line a corner (``python3 -m
   mamcp.sweeps`` on the parameters of the ``model`` bench runs of commit d14f3c9, as ``make sweeps`` does on the
   last sign-off run).
   Points where the model's VOUT is not above the input are left out.

.. figure:: model_efficiency.png

   Efficiency of the averaged model, counting every input current (``make sweeps``).

.. figure:: model_ripple.png

   Peak-to-peak ripple of the averaged model on 100 pF (``make sweeps``).

The model is an average and cannot show a pump that fails to start or collapses. At 0.9 V and 100 uA it gives
2.95 V at tt, 2.79 V at ss_cold and 3.03 V at ff_hot, against 2.88, 2.75 and 3.00 V on the extracted transistors
(``pump``), so it reads 0.8 to 2.4 % high there. Two sweep points were checked against the whole circuit at tt
(``pump`` with ``--at``) on the core before its redraw, and have not been repeated on this one. At 1.0 V and 200 uA
that model gave 2.960 V against 3.015 V on the transistors (1.9 % low), and at 0.9 V and 50 uA 3.218 V against
3.121 V (3.1 % high), because the pump clock peaks near 0.9 V above the line through the two clock runs. The model's
ripple leaves out S4's current pulse and reads under the transistors.

Wake-up and power-good
----------------------

.. figure:: wake_tt.png

   Wake-up at tt with 100 uA (``wake``, extracted core, the clean-clone sign-off run of commit fbb83d4, drawn by ``python3 -m mamcp.plots wake`` from its
   run folder). PD falls at 0.1 us, and the output hold lifts VOUT to 0.7 V. RUN rises at 0.87 us and releases
   the hold, the pump takes over from 1.1 us, and PG rises at 4.84 us.

.. list-table:: Wake-up and power-good (``wake``, ``pgth``, ``powerup``, ``rewake``, the clean-clone sign-off run of commit fbb83d4)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - PD falling to PG rising, 1.0 V, 100 uA
     - 4.74 us
     - 6.93 us
     - 4.42 us
   * - PD falling to VOUT at 2.0 V, 1.0 V, 100 uA
     - 1.62 us
     - 2.44 us
     - 1.56 us
   * - Lowest stage node after PD falls, 1.0 V, 100 uA
     - -0.03 V
     - -0.24 V
     - -0.01 V
   * - PD falling to VOUT at 2.0 V, 0.9 V, 20 uA
     - 1.91 us
     - 3.26 us
     - 1.53 us
   * - Charge lost to the substrate during that wake-up
     - 52 pC
     - 68 pC
     - 71 pC
   * - VOUT when PG rises after a wake-up with VOUT at 2.5 V
     - 3.88 V
     - 3.86 V
     - 3.85 V
   * - PG rising threshold, 30 mismatch samples
     - 2.518 to 2.575 V
     -
     -
   * - Comparator delay after a 10 ns VOUT step, 30 mismatch samples
     - 1.62 to 2.48 us
     -
     -

The comparator's delay after a 10 ns VOUT step through the rising threshold is 1.6 to 2.5 us at tt over 30 mismatch
samples (``pgth``, schematic), and takes most of the time between the threshold crossing and PG. The sequencer adds
three to four divided clocks, about 0.6 to 0.9 us at tt.

.. list-table:: Sequencer on transistors, clock at 41 MHz divided by eight (``ctrl``, kit cell netlists with
   junctions and routed wiring; tt and ff_hot from the sign-off run of commit 6da6c83 in a clean clone, ss_cold from
   ``signoff sim`` once PG was gated with RUN)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Divided clocks from the clear to RUN
     - 2
     - 2
     - 2
   * - Divided clocks from the comparator to PG, rising and falling
     - 4 and 4
     - 4 and 4
     - 4 and 4
   * - RUN and PG after their clock edge
     - 6 and 7 ns
     - 127 and 143 ns
     - 2 and 2 ns
   * - PD rising to PG falling
     - 7 ns
     - 115 ns
     - 3 ns
   * - Supply current running, and in power-down
     - 3.0 uA and 1.1 nA
     - 2.3 uA and 0.7 nA
     - 4.0 uA and 39 nA

Below about 0.85 V at ss_cold the hd cells no longer follow the divided clock, and at 0.8 V RUN never rises. The
kit's Liberty stops at 1.28 V, so these transistor runs are the timing evidence at the macro's own supply. The flow
(``ctrl_flow``) meets setup with 91.6 ns and hold with 0.20 ns of slack over the ss_n40C_1v28 and ff_n40C_1v95
Liberty with a 5 % derate and a 100 ns clock, and routes with no violation.

Power-down
----------

In power-down at ff_hot and 1.1 V with the output unloaded the macro draws 1.31 uA from VIN (``pd``, the clean-clone sign-off run of commit fbb83d4). The hd
cells stay powered and draw 39 nA of it at ff_hot (``ctrl``). The bottom plates stay at VSS (``plate_max_v``). VOUT
settles at 0.17 V, where the power-good divider's current meets the output hold's subthreshold current.

Area
----

The drawn core measures 1050 by 437 um, 0.460 mm2 as signoff gives it (``mamcp_core.area_um2``, the sign-off run of signoff/mamcp_core.toml on a clean clone of commit d14f3c9). The three
flying capacitors take 84 units of 30 by 30 um, the VH doubler 12 and the rail capacitors above it 16
(doc/layout.rst). The core grew from 704 by 339 um with the doubler's drivers, the header, the output switch's own
cell, the rail capacitors and the precharge devices below the channel, and most of its area right of the doubler
above the row is empty. The routed sequencer's core is 881 um2 on a 40 by 40 um die (``ctrl_flow``). The bias,
oscillator, divider, phase generator, output-hold enable and comparator are not drawn. Their MIM capacitors (the
phase generator's 4 pF decoupling and delay capacitors, the comparator's) take about 2,600 um2, the comparator's
res_high_po divider about 1,800 um2 and their transistors about 1,000 um2, which with wiring and guard rings is
estimated at 0.015 mm2. The whole macro is therefore estimated at about 0.475 mm2.

Crossings
---------

The ``wake`` and ``pump`` benches were run once more at the two ss crossings, ss with 0.9 V and 70 C and each pairing
of resistors and MIM density, on the extracted core as drawn at commit a3a10e2 (doc/crossings.rst, a partial record
of those runs). The macro starts from power-down at both. At 1.0 V and 100 uA PG rises at 5.35 us with high
resistors and 4.81 us with low resistors, and at 0.9 V and 20 uA VOUT reaches 2.0 V within 2.3 us. No stage node
falls below -0.09 V. Row a holds at 3.29 and 3.30 V. With high resistors and low MIM density the pump holds 2.73 V
at 0.9 V and 100 uA and row b reads 46.3 %. With low resistors and high MIM density the oscillator runs the pump at
23.8 MHz against 18.1 MHz at tt, so VOUT at 0.9 V and 100 uA is 2.69 V, 10 mV under the function row's limit, and
row b reads 40.3 %. The no-load current is 304 uA with high resistors at 17.9 MHz. The row b miss stands in
``signoff/pending``. On the core with the ten-unit doubler (commit 723ab25) one ``pump`` run at low resistors and
high MIM density, 0.9 V and 100 uA (``signoff sim crossings/crossings.toml pump --corner ss_hot_swap``) reads
2.715 V at 23.8 MHz, which meets the function row; the other points of that crossing were not rerun.

The earlier run of every built row at all four crossings (commit 320854f, before the header, the gate-rail drivers
and the output hold) found both ff crossings within every row that the specification holds there. Those runs have
not been repeated on this core.

Integration
-----------

Output capacitor
   Place at least 100 pF from VOUT to VSS. Every binding figure assumes 100 pF. A larger capacitor lowers the
   ripple in proportion and lengthens the wake-up time, which at 100 pF is mostly the charging of the capacitor.

VREF
   Feed 0.6 V from the node through at most 10 kohm (the benches' source impedance). The comparator's thresholds
   scale with VREF and are untrimmed. The comparator works at the tt, ss and ff corners. At the skewed sf corner
   (slow NMOS, fast PMOS) it fails: at 0.9 V it never trips, so PG stays low, and at 1.0 V its rising threshold lies
   far above 2.55 V or is never reached.

PD timing
   After PD falls, RUN rises after the bias start-up (at most 1.1 us) and twelve oscillator clocks. PG falls within
   about 120 ns of PD rising at ss_cold (``ctrl``). A wake-up after a power-down that left VOUT between the
   comparator's thresholds raises PG only once VOUT passes the rising threshold (``rewake``). In power-down the
   bottom plates are held at VSS, and VOUT discharges through the comparator's divider. A load left on VOUT in
   power-down is not fed from VIN, except for the output hold's subthreshold current, which is under 40 nA once
   VOUT is 0.2 V above VSS at ff and 70 C.

Input
   VIN is the only supply and must stay within 0.9 to 1.1 V. Decouple it at the generator. The benches use 1 ohm and
   2 nH of bond wire.

Open items
----------

Row f is unmet at tt (303 uA against 220 uA) and stands in ``signoff/pending`` with its attempts, as does the gate
rail's dip of up to 0.23 V below 2 VIN at 1.1 V. At ss_cold the sequencer stops below about 0.85 V, so the stretch
row for 0.8 V input is unmet there, while at tt and ff_hot VOUT reaches 2.0 V from 0.8 V in 3.12 and 2.03 us.
