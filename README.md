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

RESULTS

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
