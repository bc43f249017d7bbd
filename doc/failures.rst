Design failures
===============

Each entry is a failure met in simulation, with its cause and the fix. Figures name the bench that showed them.
All of them come from schematic netlists, except where an entry names the extracted core.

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
   stray of about 0.9 pF. A 0.4 pF boost capacitor gave 294 uA and a higher VOUT. The later entries below brought
   the whole circuit within row f.

Slow keepers at ss_cold
   With 4 um keepers the gates had not reached their stage node when the kick came at ss_cold, and VOUT was 2.49 V
   (``core``, ss_cold, ideal phases at 28 MHz). 10 um keepers raised it to 2.65 V.

lvt PMOS length
   ``pfet_01v8_lvt`` has no model below 0.35 um, and ngspice stopped with "could not find a valid modelname". Every
   lvt PMOS is at least 0.35 um long.

Power-down leakage of the drivers
   At ff_hot a 0.35 um lvt PMOS leaks about 73 nA/um with zero gate voltage, and the plate drivers hold about 420 um
   of them off in power-down. That is about 30 uA against the 2 uA of row e. The drivers first returned through a
   standard NMOS footer that only RUN opened, which the next entry replaced.

Plates floating up in power-down
   With the footer open in power-down, nothing held the plates, and the drivers' lvt PMOS pulled them up. Before RUN
   rose, B1 to B3 sat at 0.887 V and the footer's rail at 0.709 V (``wake`` at ss_cold, 0.9 V and 20 uA, extracted
   core of 5d89c02). When RUN closed the footer, the three plates fell together and took N2 and N3 to -0.44 and
   -0.65 V. The footer is gone. Each driver's pull-down returns straight to VSS, and the pull-ups of the stages that
   are low in power-down sit on VIND, a rail behind a native header whose gate a small doubler on RUN pumps to about
   2 VIN. The plates read 0 V in power-down, and row e stays within its limit (``pd`` at ff_hot).

Header too narrow for the plates' rising edges
   The final PMOS of each headed driver slews its plate through the header, so at 600 um the header's drop took part
   of each rising edge at ss_cold. At 1200 um, about 9 ohm at ss_cold with its gate at 1.7 V, an edge loses under
   30 mV.

Ripple on the header's gate
   VIND's edges kick the header's gate through its own capacitance, and the gate doubler's rectifiers passed that
   ripple to and from the doubler's nodes every cycle. The gate pump drew 7 uA at tt. Rectifiers of 1/1 um pass far
   less of it, and the gate pump now draws 2 uA.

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

Unsettled reading at the new slow corner
   With the slow corner moved to low MIM density, the ``pump`` bench at ss_cold and 0.9 V read 2.58 V, but VOUT was
   still moving by tens of mV/us. A 10 us run of the same circuit settled at 2.70 V (old junction model, no gate
   strays). The bench now starts VOUT, the stage nodes and VH near their final levels and runs 10 us, and its
   measurement refuses a reading whose last two 1 us means differ by more than 5 mV. Each flying capacitor grew to 28
   units, which gave 2.78 V in the same run.

Substrate PNP scaled to the junction's saturation current
   The kit's ``pnp_05v5_W3p40L3p40`` has about a hundredth of the saturation current of the switch's drain junction,
   so a first model used 100 PNP units per switch. The units also multiplied the PNP's junction capacitances, and the
   core drew 255 uA at no load instead of 153 uA (``core`` at tt, schematic). One unit, whose emitter is about the
   size of the junction, now stands for it.

Gate and keeper-phase strays collapse the pump at ss_cold
   With 25 fF estimated on each switch gate, 60 fF on each gate line and 20 to 30 fF on each keeper phase, the ``core``
   bench at ss_cold and 0.9 V fell from 3.2 V towards 2.1 V and kept falling. The gate strays alone cost 0.3 V. The
   kick of 0.34 pF against the gate and its wiring left too little overdrive to hold the switches on. Boost
   capacitors of 0.58 pF with the doubler doubled to six units a side held 2.74 V on the same bench (a larger boost
   capacitor alone gave 2.54 V, because VH sagged), at a cost of about 10 uA at no load.

Ideal phases on the core bench
   A ``core`` bench fed with pulse sources at the typical gaps let the pump collapse at ss_cold, while the whole circuit
   held, because the level shifters' delay there outgrows a typical lead. The bench now drives the core through the
   phase generator itself.

Slow settling at ss_cold
   With 0.34 pF boost capacitors VOUT settled at ss_cold with a time constant of about 3 us, several times R_out C_out.
   S4's gate K4 sat up to 0.17 V above VOUT and relaxed towards it only slowly, because S4's keeper has N3 on its gate,
   only about VIN below VOUT in its on phase, so it restores K4 in subthreshold. With the 0.58 pF boost capacitors a
   load step from 50 to 100 uA at ss_cold and 1.0 V (``core`` bench, schematic with estimated strays) settles with a
   single time constant of about 0.7 us, against 0.55 us for R_out C_out. The benches still start near their final
   levels, because the ss_cold case at 0.9 V remains slow.

Drawn core costs more than the estimates
   On the ``core`` bench at tt with no load the extracted core drew 189 uA, against 162 uA for the schematic with the
   estimated strays and 119 uA for the bare schematic. The plate lines' metal3 to substrate, the gate lines, the gates'
   coupling to their lines and the keeper phases account for most of it (doc/layout.rst). Channel tracks that ran the
   whole width of the core were cut to the reach of their drops, which took the whole circuit at tt from 294 to 266 uA
   at no load (``pump``, extracted). That is still above the 220 uA of row f.

Extracted core dead at ss_cold and 0.9 V
   On the extracted core the whole circuit at ss_cold and 0.9 V collapses to 0.02 V under 100 uA (``pump``, also with
   the load delayed to 4 us) and never reaches 2.0 V with 20 uA (``wake``), while 7.8 nC goes to the substrate. Before
   the load, N1 sits below VIN and VH at 1.2 to 1.3 V instead of about 1.55 V, so the switches run as the substrate
   PNPs' diodes. The schematic with the estimated strays held about 2.69 V, so the extra load that the drawn gate
   lines, keeper phases and VH carry is the suspect. The function row and rows d and f stand in ``signoff/pending``
   with their figures.
   The sign-off runs of 6da6c83 and 927660c no longer collapse at 100 uA. VOUT drops to about 2.05 V when the load
   starts and is still rising through 2.28 to 2.31 V at 10 us, so the ``pump`` bench finds no settled value.
   At the crossings the same happens at ss and 70 C, where with low resistors and high MIM density the pump does
   not even start at 1.0 V and 100 uA (doc/crossings.rst).
   The causes were the weak gate rail, the plates and stage nodes below VSS at the start, and S4 held on, each in an
   entry below. With their fixes the pump starts from power-down with the load attached and settles at 2.75 V and
   48.5 % at ss_cold, 0.9 V and 100 uA, and with 20 uA VOUT reaches 2.0 V in 3.26 us (``pump`` and ``wake``,
   extracted core of a3a10e2).

Stage nodes start below VIN after power-down
   The crossing runs of commit 320854f found the macro dead after power-down at ss and 70 C with low resistors and
   high MIM density. At 1.0 V and 100 uA VOUT stayed at 0.08 V and 23 nC went to the substrate (``wake``). When PD
   falls, N1, N2 and N3 sit at 0.75, 0.50 and 0.25 V and VOUT at 0 V (the same deck cut at 0.3 us), so each switch's
   source diffusion forward-biases into its well and the substrate PNP takes most of the charge that the pump moves. Scratch runs of the same decks added a
   native NMOS (nfet_05v0_nvt, 4/0.9, gate and drain on VIN) from VIN to N1, N2, N3 and VOUT at the deck's top
   level, so that every stage node starts near VIN. The ss_cold decks came from the sign-off run of 6da6c83, whose
   sequencer netlist predates the power-good fix, which does not act before PG. The results were as follows.

   .. list-table::
      :header-rows: 1

      * - Point (extracted core)
        - Without the devices
        - With them
      * - ss, 70 C, low R, high MIM, 1.0 V, 100 uA
        - 0.08 V, no PG, 23 nC
        - 2.0 V at 3.93 us, PG at 7.15 us with 2.93 V, 2.1 nC
      * - ss_cold, 0.9 V, 20 uA
        - never 2.0 V, 7.8 nC
        - 2.0 V at 7.49 us, 0.16 nC
      * - ss, 70 C, low R, high MIM, 0.9 V, 20 uA
        - 0.02 V, 15 nC
        - 1.01 V at most, 1.7 nC
      * - ss_cold, 0.9 V, 100 uA (``pump``)
        - 2.31 V at 10 us and still rising
        - 2.32 V at 10 us and still rising

   The devices help the start from power-down but leave the loaded pump at ss_cold and 0.9 V as it was. The same
   devices at 1/0.9 did not start the first point. The drawn core now has such devices, enabled only from PD
   falling until the header raises VIND (the entries on stage nodes below VSS at the start).

VH short of 2 VIN at ss_cold
   The doubler's plates hung on 8/2 um inverters fed from the 50 pF plate lines, into about 10.8 pF a side. At
   ss_cold and 0.9 V they swung about half of VIN, so VH sat at 1.18 V and the kick could not open the switches
   (``wake``, extracted core of 5d89c02). Each plate now has a three-stage tapered driver whose last stage is about
   128/48 um. With BY driven from P1, both plates sat high together through every phase gap and the natives
   returned about 2.6 pC a period to VIN at tt, which cost about 51 uA at no load. BY now follows P2R, the
   complement of P2 while RUN is high. With two hold units VH dipped at the gate lines' edges far from them, so
   there are eight along the lines.

VH a little short at 1.1 V
   With its own drivers and eight hold units VH stayed 0.13 to 0.17 V below 2 VIN on average in every pump run, and
   its lowest point, at the gate lines' edges, was 0.21 to 0.23 V below at 1.1 V at every corner and at ss_cold and
   1.0 V (``pump``, ``vh_min_v``, the clean-clone sign-off run of commit fbb83d4). Three attempts were recorded.

   1. Eight more 30 um MIM units on VH (scratch decks of d14f3c9): 0.187 V below at tt and 1.1 V and 0.200 V at
      ss_cold and 1.1 V (``pump``), but the slower VH start took the lowest stage node at ss_cold, 1.0 V and
      100 uA from -0.24 to -0.29 V (``wake``), next to its limit. Not adopted.
   2. The inner nets of a ``core`` run at tt and 1.1 V (4 us, extracted core of c642b4d, X, Y, BX and BY saved)
      showed the cause. Each gate-line edge takes about 1.2 pC from VH, and the high doubler plate replaces it by
      falling from 2.16 V to the 2.05 V plateau, 0.11 V for its six units, before the next edge dips VH by a further
      0.06 V. The plate swing itself was whole: BX and BY reach VIN in under 1 ns and X and Y recharge to VIN in
      each low half. Two more rectifier PMOS of 16 um in parallel (the same decks) left the lowest VH at 1.978 V
      against 1.984 V, because the wider pair passes VH back to the falling plate. Not adopted.
   3. Four more units a side, ten in all, added in the same decks: the lowest VH rose from 1.984 to 2.028 V at tt
      and 1.1 V, from 1.971 to 2.019 V at ss_cold and 1.1 V, to 2.030 V at ff_hot and 1.1 V and to 1.651 V at
      ss_cold and 0.9 V (``core``, 4 us). Eight units a side with the wider rectifiers gave 2.006 and 1.996 V at tt
      and ss_cold, short of the target. With ten units a ``wake`` at ss_cold, 1.0 V and 100 uA read a lowest VH of
      1.833 V, a lowest stage node of -0.21 V against -0.24 V, and PG at 6.69 us, since the larger doubler also
      starts VH faster. The no-load input current at tt and 1.0 V after 3 to 4 us of a ``core`` run was 267.5 uA
      against 271.5 uA with six units, since a doubler draws twice its output charge whatever its size. Adopted in
      commit 723ab25: the doubler is drawn as five pump rows, which grows the core from 1050 by 437 um to 1050 by
      502 um.

Too little overdrive on the switches
   With VH held, the kick of 100 um switches through 0.58 pF still left them near their threshold at ss_cold and
   0.9 V. S1 to S3 are now 50 um, so the same boost capacitor kicks the gate by 0.87 of VH, and S4, whose well
   sits on the steady VOUT, is 100 um with 1.25 pF. In their windows the switches keep 0.45 to 0.55 V of overdrive
   at ss_cold and 0.9 V (schematic with the estimated strays). A gate rail near 3 VIN for the later switches was
   tried and cost 34 uA at no load, so it was dropped.

S4 held on after a start from power-down
   From power-down with the load attached, the macro settled at 2.805 V and 23.9 % at tt and 1.0 V (``wake`` run
   on to 20 us, extracted core of 5d89c02), while the pump bench's preset start read 3.45 V. S4's keeper had N3 on
   its gate, and with S4 held on N3 stayed within a threshold of VOUT, so the keeper never restored K4. S4's keeper
   phase now comes from GH1 through a capacitor pair whose tops a cross-coupled PMOS pair clamps to VOUT, so the
   keeper turns on by most of VH in every off window whatever N3 does. A keeper phase taken through a level shifter
   from the gate lines was tried first. The shifter would not flip on a 2.7 V rail at ss_cold, came too late in the
   window and cost about 30 uA. Every steady-state bench now starts with the pump stopped and no initial condition.

Stage nodes below VSS at the start
   With the plates held at VSS in power-down, a start into an empty output still took the stage nodes below VSS.
   On the extracted core N2 reached -0.50 V at 0.66 us on the ``core`` bench at ss_cold and 1.0 V, where ngspice
   then stopped with a time step too small, and the ``wake`` bench read -0.46 V at ff_hot and 1.0 V on the
   schematic. In power-down the nodes sit between VIN and the empty output (N1 to N3 at 0.75, 0.50 and 0.25 V), and
   the first plate edges drive the lower nodes below VSS. A 100 um native from VIN now holds VOUT near VIN while
   PRE, a NOR of PD and RUN, is high between power-down and RUN. With that alone N2 still reached -0.21 V at ff_hot
   and 1.0 V (``wake``, extracted core of e735857), so a 20 um native on PRE also precharges each of N1 to N3. The
   lowest stage node there is then -0.014 V (``wake``, extracted core of a3a10e2). While the pump runs, the gates
   sit at least 0.9 V below the devices' sources, where a 100 um native leaks about 13 pA at ff and 70 C with 2.5 V
   across it (a DC sweep of the device alone), so the precharge adds nothing visible to rows b, e and f. In
   power-down PRE is low and VOUT is released. A load on VOUT then sees only the native's subthreshold current,
   which falls below 40 nA once VOUT is 0.2 V above VSS (the same sweep).

Stage nodes below VSS during a power-up ramp
   The clean-clone ``.ci/run`` of commit 1715144 ended in SIGNOFF FAIL because the ``powerup`` bench at ss_cold,
   1.0 V and 100 uA stopped at 5.08 us with a time step too small at N3's well junction, so row c after power-up
   gave no value there. A rerun of that point with the inner nets saved showed that RUN rose at 4.33 us, with VIN
   at 0.88 V on its ramp, but the plates stood still until 4.78 us, while the header's gate pump raised HG and
   VIND. The output hold was released at RUN, so the 100 uA load drained VOUT from 0.55 to 0.11 V before the first
   plate edge, and the start then took N3 to -0.33 V with 4 mA into the substrate. The same point on the core of
   c642b4d, before the larger doubler, ran through but took N2 to -0.40 V and N3 to -0.37 V (``powerup``, inner
   nets saved), so the fault was there before and the doubler only moved the simulator's path. PRE is now a NOR
   of PD and VIND, so the hold and the precharge stay on until the header has raised the plates' rail (commit
   245d0d4, VIND a new core pin). The same point then runs through with VOUT at 3.333 V when PG rises, the lowest
   node N2 at -0.293 V and N3 at -0.211 V (``powerup``, inner nets saved), and the ``wake`` bench at 1.0 V and
   100 uA gives a lowest stage node of -0.040 V at ss_cold and +0.045 V at ff_hot, against -0.210 and -0.014 V
   before; row e reads 1.306 uA at ff_hot (``pd``). Not yet fixed: VIND floats near 0.3 V before the header turns
   on, and the NOR's standard PMOS on VIND then leaves PRE at only 0.55 V with VIN at 0.88 V on the ramp, so the
   hold keeps VOUT at 0.27 V instead of 0.55 V. A low-threshold PMOS there was written but not run, and is not in
   the design.

No-load current through the changes
   Each change to the gate rail, the plates and S4 was checked for its cost at no load at tt and 1.0 V. The
   figures below are the whole circuit's input current with the schematic core and the estimated strays of the
   time (``pump``), except where a run is named.

   .. list-table::
      :header-rows: 1

      * - Change
        - No-load input current at tt
      * - None (extracted core of 5d89c02)
        - 265 uA
      * - Native header in place of the footer, plates held at VSS
        - 226.8 uA
      * - Header-gate rectifiers of 1/1 um instead of wider ones
        - the gate pump from 7 to 2 uA
      * - Doubler plate drivers, BY on P1 (not kept)
        - about 51 uA more than with BY on P2R
      * - Doubler plate drivers with P2R, eight hold units, 50 um switches
        - 228.5 uA
      * - Gate rail near 3 VIN for the later switches (not kept)
        - 34 uA more
      * - S4's keeper phase from GH1, clamped to VOUT
        - 225.4 uA, with the earlier gate rail
      * - S4's keeper phase through a level shifter (not kept)
        - about 30 uA more
      * - Output hold and stage-node precharge, extracted core of a3a10e2
        - 303 uA

   The drawn core thus draws 38 uA more than the core of 5d89c02, and about 75 uA more than the schematic figures
   above. The supplies were not split in a run of the drawn core, so the share of each part is not measured. The
   likely contributors are the doubler's larger drivers, S4's 1.25 pF boost capacitor and the plate drivers'
   second rail, whose wiring the schematic estimates lacked. At 303 uA and 18.1 MHz the current is about 17 uA
   per MHz of pump clock, so it still scales with the clock (doc/design_review.rst). Row f remains unmet.

Pump clock too fast at ss and 70 C with low resistors
   In the same crossing runs row b read 42.5 % at ss, 70 C and 1.0 V with low resistors and high MIM density
   (``pump``, extracted core). The beta multiplier's current follows n kT ln(8)/R, so the hot corner with low
   resistors runs the pump at 23.9 MHz against 18.2 MHz at tt, and the overhead that scales with the clock lifts the
   no-load input current to 354 uA. On the redrawn core with the output hold the same crossing gives 40.3 % at
   23.8 MHz, and 2.69 V at 0.9 V and 100 uA, 10 mV under the function row's limit (``pump``, core as drawn at
   a3a10e2). With the ten-unit doubler (commit 723ab25) VOUT at that crossing, 0.9 V and 100 uA is 2.715 V
   (``pump``, one run of ``crossings/crossings.toml``), so the function row holds there; row b was not rerun. No
   fix for the clock's spread is in the design yet. Two options have not been tried: a bias whose current depends less on
   the resistor corner, and a timing capacitor that tracks the flying capacitors' density.

Bias and oscillator
-------------------

Start-up stalled at ss_cold
   The first start-up device was an NMOS from PBIAS into NBIAS. With the loop off, PBIAS sits only about 0.3 V below
   VIN, so the NMOS acted as a source follower and NBIAS stuck near 0.3 V at 0.9 V. A PMOS kick from VIN into NBIAS,
   enabled by PD and the ready detector, starts the loop at every corner (``bias``).

Ring three to six times off frequency
   With the starving devices at the stage outputs, or as large single fingers, their drain and channel charge set
   the delay rather than the bias current. Two-finger starving devices at the rails fixed it (``osc``).

Frequency spread of 2.6 from ss to ff
   Wide inverters (4.2/2.1 um) now let both halves conduct together for longer at ff, which slows the ring there,
   while the delay at ss stays near the current limit. The oscillator gives 36.6 MHz at tt, 29.7 MHz at ss_cold
   and 24.5 MHz at ff_hot (``osc``).

Start-up kick length
   A 1 um kick device gave 27 % overshoot at tt, 3 um took 1.56 us to start at ss_cold and 4 um did not start
   there. The kick is 2 um long.

Slow bias bench
   A 0.2 ns step over the 104 us ramp forced about 520,000 time points, 3.5 CPU minutes a corner. A 2 ns step takes
   about 30 s.

Phase generator and sequencer
-----------------------------

lvt leakage of the phase drivers
   lvt PMOS leak 172 nA/um at 0.35 um and ff_hot (27 at 0.5, 5.5 at 0.75 and 2.5 at 1 um), so the phase drivers would
   leak about 6 uA in power-down. The phase logic sits on a rail gated by a 40/1 um PMOS header with 4 pF of
   decoupling and NMOS clamps on its outputs, and the sequencer's pull-ups are 0.75 to 1 um long. A 0.35 um header
   let the gated rail fall to 0.33 V, so the header is 1 um long.

Start-up glitches on the phases
   The outputs glitched to 0.7 V while the gated rail came up after RUN rose. The clamps now stay on until the first
   synchronised enable, and the plate gates take an enable term that forces the idle state.

Flip-flops dead at ss_cold
   With 0.42/1 um pull-ups the phase flip-flops did not toggle at 0.9 V, because the clock edges took 13 ns.
   0.75 um pull-ups and buffered outputs fixed it.

Delay spread of three between ss and ff
   Each RC delay was read by CMOS gates near threshold at 0.9 V, so a lag reached 7.6 ns at ss. Each RC is now read
   on a rising edge by an inverter with a native pull-down, whose lower threshold at ss offsets the slower gates.
   The spread is 1.6, and every gap stays within 1.15 to 2.46 ns over the corners and crossings (``phase``).

Delay tap on a logic output
   A delay taken straight from the OAI output slowed that gate and added 0.8 ns to the gap at ss. The taps now come
   from the driver nodes.

Seventeen clocks to RUN at ss_cold
   The sequencer's clear was released through 0.42/1 um drivers, which took longer than half a clock at ss. 1/0.75 um
   drivers on the reset nets restored sixteen (``ctrl``).

Synthesised sequencer missing its edge at ss_cold
   The sequencer is now the kit's hd cells, whose flip-flops need about 40 ns from clock to output at ss, 0 C and
   0.9 V. Clocked at the oscillator divided by four (111 ns with a 36 MHz clock), RUN never rose at ss_cold
   (``ctrl``, the measures of RUN and PG found nothing). The divider now takes eight, and the counts were scaled by
   the same factor. With the cells' junctions and the routed wiring in the netlist and the oscillator at its highest
   measured 41 MHz, RUN follows its clock edge by 111 ns and PG by 137 ns out of 195 ns at ss_cold, and the counts
   hold at every corner and crossing (``ctrl``).

Power-good from a stale flip-flop at power-up
   With the power-good flip-flop set as VIN ramps up from 0.45 VIN at ss_cold, PG rose with VOUT at 0 V (``powerup``,
   the sign-off run of commit 6da6c83), so the clear ended with pg_q still set and PG followed RDY. The likely cause
   is the hd cells' slow reset at the low supply of the ramp, which was not probed. The filter is now cleared on
   every divided clock before RUN, and PG is gated with RUN as well as RDY.

Sequencer stopped below about 0.85 V at ss_cold
   At ss_cold the hd cells slow steeply as the supply falls. RUN and PG follow their edge by 81 and 99 ns at 0.9 V and
   by 196 ns and more than a divided period at 0.85 V, and at 0.8 V the second release flip-flop is never written, so
   RUN never rises (``ctrl`` at 0.8 V, kit netlists without junctions). The pump therefore cannot start at ss_cold and
   0.8 V whatever the core does, which the stretch row for 0.8 V input records. Moving the release synchroniser and
   counter into lvt cells, or clocking the hd cells slower at low input, would be the fix.

Benches
-------

Wake bench's resume halted at its next point
   When VOUT had not reached 2 V by 10.2 us, the ``wake`` bench resumed with a new stop at 2 V, but ngspice keeps a
   stop condition that has come true, so ``stop when time > 10.2u`` halted the run again one point later. The only
   run that needed the resume, ss_cold at 0.8 V and 20 uA, therefore ended at 10.2 us, not 20.1 us (the clean-clone
   run of commit 15141d6). The resume now deletes the stops before it. The same point then runs to 20.1 us, where
   VOUT is 0.51 V and RUN has never risen (``wake`` at ss_cold, 0.8 V, 20 uA, extracted core, the clean-clone run
   of commit 499bf02), so the stretch row for 0.8 V input still has no value there, for the sequencer's reason
   above.

Sign-off past CI's two hours
   The clean-clone ``.ci/run`` of commit 15141d6 took 6958 s, and the same run after submission passed CI's 7200 s
   and was stopped. Its whole-circuit runs, ten ``pump`` points and three ``model`` runs, each ran 20 us of the
   extracted core, 26 to 42 minutes of one core, and the row f point and the model runs could start only once the
   first eight points had ended. In that run's raw files VOUT's 1 us mean moves by less than 1 mV per us from 8 to
   13 us on, and there lies within 1.6 mV of its mean at 20 us. The whole-circuit runs now stop at that point and at
   20 us at most. In the clean-clone run of commit 499bf02 (extracted core) the ``pump`` points stopped at 9 to
   12 us after 10 to 13 minutes of one core each, VOUT at ss_cold, 0.9 V and 100 uA read 2.784 V (2.786 V at 20 us),
   row f read 304.5 uA (304.4 uA), and the whole ``.ci/run`` took 3523 s.
