Design failures
===============

Each entry is a failure met in simulation, with its cause and the fix. Figures name the bench that showed them.
All of them come from schematic netlists.

Pump core
---------

Keepers that cannot reach their stage node
   The first core, with ideal phases on the ``core`` bench at tt, gave 2.29 V at 100 uA. Each keeper was the PMOS
   half of a dynamic inverter with its gate on the previous stage node, and a PMOS pulling down stops one threshold
   above its gate. The switch gates therefore started every kick up to a whole VIN above their stage node, and
   the kick left them about 0.5 V of drive. Each keeper is now held off only inside its switch window by a signal
   derived from the gate phases, so the gate follows its node down before the kick. VOUT rose to 3.17 V.

Keeper tracking charge acts as a stray on each stage node
   With a 0.8 pF boost capacitor the core drew 323 uA at no load (``core``, tt, ideal phases). Each time a gate
   follows its node by VIN, the boost capacitor and the gate move that charge to and from the stage node, like a
   stray of about 0.9 pF. The boost capacitor is now 0.4 pF, which gave 294 uA and a higher VOUT. Row f is still
   missed and stays in ``signoff/pending``.

Slow keepers at ss_cold
   With 4 um keepers the gates had not reached their stage node when the kick came at ss_cold, and VOUT was 2.49 V
   (``core``, ss_cold, ideal phases at 28 MHz). 10 um keepers raised it to 2.65 V.

lvt PMOS length
   ``pfet_01v8_lvt`` has no model below 0.35 um, and ngspice stopped with "could not find a valid modelname". Every
   lvt PMOS is at least 0.35 um long.

Power-down leakage of the drivers
   At ff_hot a 0.35 um lvt PMOS leaks about 73 nA/um with zero gate voltage, and the plate drivers hold about 420 um
   of them off in power-down. That is about 30 uA against the 2 uA of row e. Every VIN-domain driver in the core now
   returns through a standard NMOS footer that only RUN opens, and standard NMOS leak under 1 pA/um there.

BSIM4 drain current has no direction
   ngspice reports ``@m...[id]`` of a BSIM4 device as a magnitude whichever way the channel conducts, so the first
   backward-charge figure read zero by construction. The pump measurement now takes the direction from the switch
   terminals.

Gate drive limited by VH at ss_cold
   With 50 um switches the ``core`` bench at ss_cold gave 2.61 V settled, against 2.7 V. Every switch dropped 0.26 to
   0.43 V in its window, because a kick of about 1.5 V leaves only 0.3 V of overdrive on a 1.2 V threshold. Wider
   switches or larger gate-line drivers made it worse (2.53 and 2.58 V), since they load VH further. A doubler twice
   as large raised VH from 1.54 to 1.63 V and VOUT to 2.72 V, but cost efficiency at tt (45 %). A peak-hold of N1
   onto VH through a copy of S2 pulled VH down, because the copy conducts both ways as N1 sags. These were the
   first attempts at row a at ss_cold.

Overhead that scales with the clock
   Splitting the core's supply in a scratch run (``core`` at tt, ideal phases at 36 MHz) showed 175 uA into the plate
   drivers and 134 uA into the VH doubler at no load, 313 uA in all against the 220 uA of row f, and 47 % at 100 uA.
   Almost all of it scales with the clock, while the output resistance depends on f times C and on the switches. The
   clock is now halved and the flying capacitors doubled to 40 pF, and the charge saved pays for 100 um switches.
   The same bench gave 3.43 V at 58.6 % at tt, 2.86 V at ss_cold, 50 % at ff_hot, and 198 uA at no load.
