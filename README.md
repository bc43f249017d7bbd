# mamcp

mamcp is a charge-pump hard macro on SKY130 for a sensor node powered by a thermoelectric generator. It boosts
0.9 to 1.1 V into at least 2.7 V at 100 uA with no external parts, from 0 to 70 C. A power-down pin lets the node's
power manager duty-cycle it, and a power-good flag tells it when the output is usable.

The pump is a three-stage Dickson pump on MIM flying capacitors. Its four charge-transfer switches are 5 V PMOS
devices whose wells sit on the node that each one charges. Each switch gate is kicked down by a 0 to 2 VIN gate line
through a boost capacitor, and a keeper ties it to its well outside the switch window, so that the switch is off
before either of its plates moves. The input is the only supply.

```
        PD (to every block)
VIN --> bias --NBIAS,PBIAS--> osc --CLK--> ctrl --RUN--> phase --P1,P2,G1,G2--> core --+--> VOUT
         |                                  ^  |                                  |
         +--ICMP,RDY--> pg, ctrl <-- VREF   |  +--> PG                            |
                    ^  +-------CMP----------+                                     |
                    +-------------------------------------------------------------+
```

## Results

Every figure below comes from one `signoff run signoff/mamcp.toml` on schematic netlists, with each block's own
transistors and the top level's estimated wire loads. No block is drawn yet, so nothing here is from an extracted
layout. Each row is the worst over the corners tt (1.0 V, 27 C), ss_cold (0.9 V, 0 C, high R and C) and ff_hot
(1.1 V, 70 C, low R and C), except where the specification names one corner.

| Row | Limit | Worst (schematic) | Where |
|---|---|---|---|
| Whole circuit at typical, mean VOUT at 1.0 V and 100 uA | at least 2.7 V | 3.43 V | tt |
| Mean VOUT at 100 uA over 0.9 to 1.1 V input | at least 2.7 V | 2.81 V | ss_cold, 0.9 V |
| a, mean VOUT at 1.0 V and 100 uA | at least 2.7 V | 3.31 V | ff_hot |
| b, efficiency at 1.0 V and 100 uA | at least 45 % | 57.2 % | ff_hot |
| c, PD falling to PG rising | at most 10 us | 7.56 us | ss_cold |
| c, VOUT when PG first rises | at least 2.4 V | 2.87 V | ss_cold |
| c, PG threshold over 30 mismatch samples | at least 2.4 V | 2.518 V | tt, sample 23 |
| c, VOUT when PG first rises after power-up with PG set | at least 2.4 V | 2.71 V | ss_cold |
| d, PD falling to VOUT at 2.0 V, 0.9 V and 20 uA | at most 20 us | 4.75 us | ss_cold |
| e, power-down input current at 1.1 V | at most 2 uA | 1.21 uA | ff_hot |
| f, no-load input current at 1.0 V | at most 220 uA | 211 uA | tt |
| g, largest terminal-pair voltage of a 1.8 V device | at most 1.95 V | 1.65 V | ff_hot |
| g, largest terminal-pair voltage of a 5 V device | at most 5.5 V | 3.41 V | ff_hot |
| Bias start-up after PD falls | at most 2 us | 1.09 us | ss_cold |
| Bias start-up after a 100 us VIN ramp | at most 2 us | 0 us | every corner |
| PG after a wake-up with VOUT between the thresholds (own row) | at least 2.52 V | 3.59 V | ff_hot |

The model row, the output-ripple stretch row and the logic rows are not built yet and stand in `signoff/pending`. The
stretch row for 0.8 V input is unmet at ss_cold, where VOUT levels off below 2 V with 20 uA. The pump bench itself
reads 45 mV of output ripple at tt and 100 uA (schematic, not the model that the stretch row names).

## Running it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Python 3 with the packages in `requirements.txt`, and
`signoff`, the sign-off tool that this project is judged by. Only a run whose last line is `SIGNOFF PASS` is signed
off. A run that ends in `SIGNOFF OPEN` has met everything except the items listed in `signoff/pending`.

To run the whole circuit pumping at typical:

    make bench BENCH=pump CORNER=tt

To run the tests:

    make test

`make signoff` runs the whole sign-off, which takes several minutes. `.ci/run` installs what it needs, runs the
tests and the sign-off, and prints the open items.
