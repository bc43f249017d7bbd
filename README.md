# mamcp

mamcp is a charge-pump hard macro on SKY130 for a sensor node powered by a thermoelectric generator. It boosts
0.9 to 1.1 V into at least 2.7 V at 100 uA with no external parts, from 0 to 70 C. A power-down pin lets the node's
power manager duty-cycle it, and a power-good flag tells it when the output is usable.

The pump is a three-stage Dickson pump on MIM flying capacitors. Its four charge-transfer switches are 5 V PMOS
devices whose wells sit on the node that each one charges. Each switch gate is kicked down by a 0 to 2 VIN gate line
through a boost capacitor, and a keeper ties it to its well outside the switch window, so that the switch is off
before either of its plates moves. The input is the only supply. Between PD falling and RUN rising, PRE, a NOR of PD
and RUN (`cells/mamcp_pre.spice`), turns on native devices in the core that hold VOUT near VIN and precharge the stage
nodes, so that the pump starts into a charged output. The pump core is drawn in Magic, and every whole-circuit bench
simulates its extracted netlist.

```
         PD (to every block)
VIN --> bias --NBIAS,PBIAS--> osc --CLK--+--------------------> phase --P1,P2,G1,G2--> core --+--> VOUT
         |                               |                        ^                          |
         |                               +--> div --CLKD--> ctrl -+ RUN                      |
         |                                                   ^  |                            |
         +--RDY--> div, ctrl, PG gate                        |  +--> PG                      |
         +--ICMP--> pg --CMP---------------------------------+                               |
                    ^  ^-- VREF                                                              |
                    +----------------------------------------------------------- VOUT -------+
```

The sequencer (ctrl) is synthesisable SystemVerilog in `rtl/`, placed and routed with the kit's OpenROAD flow by
`flow/ctrl_flow.py`, and simulated in every whole-circuit bench as the kit's transistor netlists of its routed
sky130_fd_sc_hd cells. It runs from the oscillator divided by eight in a hand-drawn lvt divider (div), because the
hd cells are too slow at 0.9 V for the full rate. An averaged model in `mamcp/model.py` takes its parameters from
block runs at each corner and carries the load and input sweeps.

## Results

The clean-clone `.ci/run` of commit 1715144 (the ten-unit doubler) took 7402 s and ended in SIGNOFF FAIL: every
row was met or pending except row c after power-up, whose ss_cold run stopped on a time step too small with a stage
node below VSS (doc/failures.rst). Commit 245d0d4 releases the output hold at VIND instead of RUN, and that point
then runs through at 3.333 V, but no whole `.ci/run` of 245d0d4 has been made. In that run the gate rail's lowest
point stays 0.14 to 0.18 V below 2 VIN at every corner and supply (`pump`), row f reads 304.5 uA and the model's
agreement 1.08 %. The table below is still that of the earlier run.

Every transistor figure below comes from the clean-clone `.ci/run` of commit fbb83d4 with an empty home folder,
which took 5583 s. Its `signoff run signoff/mamcp.toml` ended in SIGNOFF FAIL. Every row was met or stands in
`signoff/pending`, except the model's agreement row, which was not measured, because the model bench stopped on a bug
in its on-resistance deck. Commit d14f3c9 fixes that bug and changes no circuit. The model rows come from `signoff
sim signoff/mamcp.toml model` at each corner on a clean clone of d14f3c9, and the core configuration's rows from
`signoff run signoff/mamcp_core.toml` on another clean clone of d14f3c9, which ended in SIGNOFF PASS. A whole `.ci/run`
of d14f3c9 was started and stopped before its end, so no single run of the current commit covers every row.
The pump core is the netlist extracted from its layout, the sequencer is the kit's transistor netlists of its routed
cells, and the other blocks are schematics with the top level's estimated wire loads. signoff's own table calls every
row of the first configuration "on the schematic", because its other blocks are not drawn. Each row is the worst over
the corners tt (1.0 V, 27 C), ss_cold (0.9 V, 0 C, high R, low MIM) and ff_hot (1.1 V, 70 C, low R, high MIM), except
where the specification names one corner. Every steady-state figure is read from a run that starts with the pump
stopped and the load attached, with no initial condition on any node. doc/datasheet.rst gives every corner.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| Whole circuit at typical, mean VOUT at 1.0 V and 100 uA | at least 2.7 V | 3.42 V | tt | extracted |
| Mean VOUT at 100 uA over 0.9 to 1.1 V input | at least 2.7 V | 2.75 V | ss_cold, 0.9 V | extracted |
| a, mean VOUT at 1.0 V and 100 uA | at least 2.7 V | 3.30 V | ss_cold | extracted |
| a, the core alone on the phase generator (core configuration) | at least 2.7 V | 3.28 V | ss_cold | extracted |
| b, efficiency at 1.0 V and 100 uA | at least 45 % | 48.4 % | tt | extracted |
| c, PD falling to PG rising | at most 10 us | 6.93 us | ss_cold | extracted |
| c, VOUT when PG first rises | at least 2.4 V | 3.27 V | ss_cold | extracted |
| c, PG threshold over 30 mismatch samples | at least 2.4 V | 2.518 V | tt, sample 23 | schematic |
| c, VOUT when PG first rises after power-up with PG set | at least 2.4 V | 3.30 V | ss_cold | extracted |
| d, PD falling to VOUT at 2.0 V, 0.9 V and 20 uA | at most 20 us | 3.26 us | ss_cold | extracted |
| e, power-down input current at 1.1 V | at most 2 uA | 1.31 uA | ff_hot | extracted |
| f, no-load input current at 1.0 V | at most 220 uA | **303 uA, unmet** | tt | extracted |
| g, largest terminal-pair voltage of a 1.8 V device | at most 1.95 V | 1.64 V | ff_hot | extracted |
| g, largest terminal-pair voltage of a 5 V device | at most 5.5 V | 4.37 V | ff_hot | extracted |
| Bias start-up after PD falls | at most 2 us | 1.08 us | ss_cold | schematic |
| Bias start-up after a 100 us VIN ramp | at most 2 us | 0 us | every corner | schematic |
| Model against the transistors, VOUT at 1.0 V and 100 uA | at most 3 % | 1.50 % | ss_cold | model |
| Ripple at 1.0 V and 100 uA (stretch) | at most 80 mV | 41.2 mV | ff_hot | model |
| PD falling to VOUT at 2.0 V, 0.8 V and 20 uA (stretch) | at most 20 us | **never, unmet** | ss_cold | extracted |
| Sequencer testbench failures, unknown outputs after reset | 0 | 0 and 0 | | logic |
| Sequencer setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 ns | 91.6 and 0.20 ns | | logic |
| Sequencer route violations | 0 | 0 | | logic |
| PG after a wake-up with VOUT between the thresholds (own row) | at least 2.52 V | 3.85 V | ff_hot | extracted |
| Smallest phase-generator gap over 20 mismatch samples (own row) | at least 1 ns | 1.49 ns | tt, sample 19 | schematic |

The pump starts from power-down and holds its output at every corner, from a run that starts with the pump stopped
and the load attached. Between PD falling and RUN rising, native devices hold VOUT near VIN and precharge the stage
nodes, so no stage node falls more than 0.24 V below VSS at the start. The extracted core draws 303 uA at no load
against 220 uA, which stands in `signoff/pending` with its attempts, and doc/failures.rst gives what each change
cost there. At 0.8 V and ss_cold the sequencer's hd cells do not follow their clock, so RUN never rises there. The
four planted faults (a layout wiring slip, a short flying capacitor, a shortened phase-gap delay that moves the
model's switch duty, and an early power-good count in the RTL) are `[[fault]]` entries. The core configuration's run
caught its two, and the other two were caught by the fault runs of `signoff/mamcp.toml` in the same `.ci/run` of
fbb83d4. In that run the gate rail VH dipped up to 0.23 V below 2 VIN at 1.1 V; with the ten-unit doubler it stays
within 0.2 V (run of 1715144 above).

The `wake` and `pump` benches were run again at the two ss crossings at 70 C on the core as drawn at a3a10e2
(doc/crossings.rst, a partial record). The macro starts from power-down at both and meets rows a, c and d there.
With low resistors and high MIM density, where the pump clock runs at 23.8 MHz, row b reads 40.3 %, which stands in
`signoff/pending`, and VOUT at 0.9 V and 100 uA was 2.69 V. On the core with the larger doubler (commit 723ab25) one
`pump` run at that crossing, 0.9 V and 100 uA (`signoff sim crossings/crossings.toml pump --corner ss_hot_swap`)
reads 2.715 V, which meets the function row, and 38.5 % there. The ff crossings and the other benches have not been
run on the current core.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Magic and netgen, Icarus Verilog, Yosys, Verilator, OpenROAD
with OpenSTA and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3, and `signoff`, the sign-off tool that this
project is judged by. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN`
has met everything except the items listed in `signoff/pending`. The Makefile builds its own Python environment in
`build/venv` from `requirements.txt` the first time it needs one.

To run the whole circuit pumping at typical:

    make bench BENCH=pump CORNER=tt

It prints each point's figures and the rows that the bench measures. `signoff sim` exits with an error when one of
those rows is missed, so at tt this command ends in a make error because of row f (303 uA against 220 uA, listed in
`signoff/pending`). Each of its points runs the whole circuit on the extracted core until VOUT has settled, for 20 us at
most. In the clean-clone run of 499bf02 the points stopped at 9 to 12 us, after 10 to 13 minutes of one core each.

To run the tests (the Python tests and the lint of the sequencer):

    make test

| Target | What it does |
|---|---|
| `make layout` | draws the pump core into `build/layout`, which the whole-circuit benches need |
| `make ctrl` | places and routes the sequencer (about 80 s) and writes `build/ctrl/mamcp_ctrl.spice`, the transistor netlist that the whole-circuit benches simulate |
| `make rtl-tb` | runs the sequencer's testbench and reset test on the RTL and on a Yosys netlist |
| `make signoff` | draws the core, routes the sequencer and runs the whole sign-off (the whole `.ci/run` took 59 minutes on 8 cores in the clean-clone run of 499bf02, and 116 minutes in that of 15141d6, when every whole-circuit run went to 20 us) |
| `make sweeps` | runs the averaged model over load and input from the `model` bench's parameters of the last sign-off and draws doc/model_*.png |
| `make crossings` | runs every built row's bench at the crossings of process, supply and temperature and writes doc/crossings.rst, in well over an hour |

`.ci/run` installs what it needs, runs the tests and the sign-off, and prints the open items.
