# mamcp

mamcp is a charge-pump hard macro on SKY130 for a sensor node powered by a thermoelectric generator. It boosts
0.9 to 1.1 V into at least 2.7 V at 100 uA with no external parts, from 0 to 70 C. A power-down pin lets the node's
power manager duty-cycle it, and a power-good flag tells it when the output is usable.

The pump is a three-stage Dickson pump on MIM flying capacitors. Its four charge-transfer switches are 5 V PMOS
devices whose wells sit on the node that each one charges. Each switch gate is kicked down by a 0 to 2 VIN gate line
through a boost capacitor, and a keeper ties it to its well outside the switch window, so that the switch is off
before either of its plates moves. The input is the only supply. The pump core is drawn in Magic, and every whole-circuit bench
simulates its extracted netlist.

```
        PD (to every block)
VIN --> bias --NBIAS,PBIAS--> osc --CLK--> ctrl --RUN--> phase --P1,P2,G1,G2--> core --+--> VOUT
         |                                  ^  |                                  |
         +--ICMP,RDY--> pg, ctrl <-- VREF   |  +--> PG                            |
                    ^  +-------CMP----------+                                     |
                    +-------------------------------------------------------------+
```

## Results

Every figure below comes from one `signoff run signoff/mamcp.toml` (spec check 35 minutes on 8 cores) and one
`signoff run signoff/mamcp_core.toml`. The pump core in both is the netlist extracted from its layout, and the other
blocks are schematics with the top level's estimated wire loads. signoff's own table calls every row of the first
configuration "on the schematic", because its other blocks are not drawn. Each row is the worst over the corners tt
(1.0 V, 27 C), ss_cold (0.9 V, 0 C, high R, low MIM) and ff_hot (1.1 V, 70 C, low R, high MIM), except where the
specification names one corner.

| Row | Limit | Worst (extracted core) | Where |
|---|---|---|---|
| Whole circuit at typical, mean VOUT at 1.0 V and 100 uA | at least 2.7 V | 3.44 V | tt |
| Mean VOUT at 100 uA over 0.9 to 1.1 V input | at least 2.7 V | **0.02 V, unmet** | ss_cold, 0.9 V |
| a, mean VOUT at 1.0 V and 100 uA | at least 2.7 V | 3.30 V | ss_cold |
| a, the core alone on the phase generator at the slowest pump clock (core configuration) | at least 2.7 V | 3.30 V | ss_cold |
| b, efficiency at 1.0 V and 100 uA | at least 45 % | 51.3 % | tt |
| c, PD falling to PG rising | at most 10 us | 8.84 us | ss_cold |
| c, VOUT when PG first rises | at least 2.4 V | 2.56 V | ss_cold |
| c, PG threshold over 30 mismatch samples | at least 2.4 V | 2.518 V | tt, sample 23 |
| c, VOUT when PG first rises after power-up with PG set | at least 2.4 V | 2.59 V | ss_cold |
| d, PD falling to VOUT at 2.0 V, 0.9 V and 20 uA | at most 20 us | **never, unmet** | ss_cold |
| e, power-down input current at 1.1 V | at most 2 uA | 1.21 uA | ff_hot |
| f, no-load input current at 1.0 V | at most 220 uA | **266 uA, unmet** | tt |
| g, largest terminal-pair voltage of a 1.8 V device | at most 1.95 V | 1.64 V | ff_hot |
| g, largest terminal-pair voltage of a 5 V device | at most 5.5 V | 3.43 V | ff_hot |
| Bias start-up after PD falls | at most 2 us | 1.08 us | ss_cold |
| Bias start-up after a 100 us VIN ramp | at most 2 us | 0 us | every corner |
| PG after a wake-up with VOUT between the thresholds (own row) | at least 2.52 V | 3.77 V | ff_hot |
| Smallest phase-generator gap over 20 mismatch samples (own row, schematic) | at least 1 ns | 1.49 ns | tt, sample 19 |

The drawn core cannot hold its output at ss_cold and 0.9 V. With 100 uA it collapses to a few tens of mV, and with
20 uA it never starts, while the same input at tt and ff_hot gives 2.80 V and 3.03 V at 100 uA. On the schematic with
the estimated strays it held about 2.69 V. The extracted core also draws 266 uA at no load against 220 uA. These three
rows stand in `signoff/pending` with their attempts, and doc/failures.rst and doc/layout.rst give the causes found so
far. The model row, the logic rows and the model-moving and logic faults are not built yet and stand there too. The
stretch row for 0.8 V input is unmet at tt and ss_cold, where VOUT never reaches 2 V.

`make crossings` ran every built row's bench once at ss with 0.9 V and 70 C and at ff with 1.1 V and 0 C, each with
both resistor and capacitor pairings, on the extracted core (doc/crossings.rst). At both ss crossings the pump does
not start at 0.9 V with 20 uA, and with low resistors and high MIM density it does not start at 1.0 V and 100 uA
either. At ss with 70 C the function row reads 2.48 V at 0.9 V. Most pump runs there ran out of signoff's 30-minute
time-out on a loaded machine and are not recorded. These items stand in `signoff/pending` too. The record was written by a
rerun of the `phase` bench alone over the stored outcomes of the whole run before it, which ran an earlier version
of the script that kept no outcomes, so they were taken over once from the record that it wrote.

The core's DRC, LVS and extraction are clean in `signoff/mamcp_core.toml`. Its area is about 0.24 mm2 (704 by 339 um,
from signoff), and doc/layout.rst compares its extracted capacitances with the estimates that stood in for them.

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Magic and netgen, Python 3, and `signoff`, the sign-off tool
that this project is judged by. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends in
`SIGNOFF OPEN` has met everything except the items listed in `signoff/pending`. The Makefile builds its own Python
environment in `build/venv` from `requirements.txt` the first time it needs one.

To run the whole circuit pumping at typical:

    make bench BENCH=pump CORNER=tt

To run the tests:

    make test

`make layout` draws the pump core into `build/layout`, and the whole-circuit benches need it. `make signoff` draws
it and runs the whole sign-off, which took 33 minutes on 8 cores in `.ci/run`, over the 30 minutes that CI aims at,
because each `pump` run on the extracted core takes up to 16 CPU minutes. `make crossings` runs every built row's
bench at the crossings of process, supply and temperature and writes doc/crossings.rst, in well over an hour. `.ci/run` installs
what it needs, runs the tests and the sign-off, and prints the open items.
