Crossings
=========

The benches of every built row were run once at the crossings of process, supply and temperature that the
specification's ranges allow, with each resistor and capacitor pairing. This file is written by ``make crossings``
(``python3 -m mamcp.crossings``), which runs ``signoff sim crossings/crossings.toml BENCH --corner CORNER`` for each bench and
corner below. It copies the figures that each run printed, and the rows of signoff's row table, met or not. Row f
is named at typical only, so its entries here are figures and not misses of the specification. A row that a point
left unmeasured has its reason in the printed figures. A run of some benches or corners only (``--bench``,
``--corner``) takes every other point from its last run in ``build/crossings``, and ``--record`` runs nothing and
writes the record from the last runs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Input
     - Temperature
     - Resistors
     - MIM capacitors
   * - ss_hot
     - ss
     - 0.9 V
     - 70 C
     - high
     - low
   * - ss_hot_swap
     - ss
     - 0.9 V
     - 70 C
     - low
     - high
   * - ff_cold
     - ff
     - 1.1 V
     - 0 C
     - low
     - high
   * - ff_cold_swap
     - ff
     - 1.1 V
     - 0 C
     - high
     - low

A row that names its own input (for example the function row at 0.9, 1.0 and 1.1 V) is run at those inputs with the
crossing's process, temperature and passives.

This is a partial record. Only the wake and pump benches were run, at the two ss crossings, on the core as drawn at
commit a3a10e2, whose circuit and layout are those of d14f3c9. Each point is one run of the signoff sim command
above, outside make crossings, with its printed figures and row table stored for the record. The pump runs at 1.1 V
and at no load at ss_hot_swap were stopped before their end to free the machine, so those points are not measured,
and the function row there shows as not measured although its 0.9 V point printed 2.690 V, below its limit. The
other benches and the ff crossings have not been run on this core.

Rows
----

.. list-table::
   :header-rows: 1

   * - Bench
     - Row
     - Limit
     - Figure
     - Where
     - Status
   * - ``pump``
     - whole circuit pumps at typical: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 3.2879 V
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - mean VOUT over the 0.9 to 1.1 V input range at 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 2.7334 V
     - ss_hot iload=100u vdd=0.9
     - met on the schematic
   * - ``pump``
     - row a: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors, core extracted once drawn)
     - at least 2.7 V
     - 3.2879 V
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row b: output power over all input power at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at least 45 %
     - 46.298 %
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row f: input current with no load at 1.0 V (transistors)
     - at most 220 uA
     - 304.03 uA
     - ss_hot iload=0 vdd=1.0
     - missed on the schematic
   * - ``pump``
     - whole circuit pumps at typical: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 3.3014 V
     - ss_hot_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - mean VOUT over the 0.9 to 1.1 V input range at 100 uA, 100 pF (transistors)
     - at least 2.7 V
     -  V
     - 
     - not measured
   * - ``pump``
     - row a: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors, core extracted once drawn)
     - at least 2.7 V
     - 3.3014 V
     - ss_hot_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row b: output power over all input power at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at least 45 %
     - 40.272 %
     - ss_hot_swap iload=100u vdd=1.0
     - missed on the schematic
   * - ``pump``
     - row f: input current with no load at 1.0 V (transistors)
     - at most 220 uA
     -  uA
     - 
     - not measured
   * - ``wake``
     - row c: PD falling to PG rising at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at most 10 us
     - 5.3494 us
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row c: VOUT when PG first rises during wake-up (transistors, core extracted once drawn)
     - at least 2.4 V
     - 3.2676 V
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row d: PD falling to VOUT at 2.0 V from 0.9 V input with 20 uA (transistors)
     - at most 20 us
     - 2.2606 us
     - ss_hot iload=20u vdd=0.9
     - met on the schematic
   * - ``wake``
     - PD falling to VOUT at 2.0 V from 0.8 V input with 20 uA (transistors)
     - at most 20 us
     - 3.8352 us
     - ss_hot iload=20u vdd=0.8
     - met on the schematic (stretch)
   * - ``wake``
     - row c: PD falling to PG rising at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at most 10 us
     - 4.8056 us
     - ss_hot_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row c: VOUT when PG first rises during wake-up (transistors, core extracted once drawn)
     - at least 2.4 V
     - 3.2687 V
     - ss_hot_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row d: PD falling to VOUT at 2.0 V from 0.9 V input with 20 uA (transistors)
     - at most 20 us
     - 2.1771 us
     - ss_hot_swap iload=20u vdd=0.9
     - met on the schematic
   * - ``wake``
     - PD falling to VOUT at 2.0 V from 0.8 V input with 20 uA (transistors)
     - at most 20 us
     - 4.0982 us
     - ss_hot_swap iload=20u vdd=0.8
     - met on the schematic (stretch)

Printed figures
---------------

Each line is one run, as ``signoff sim`` printed it.

::

   pump ss_hot iload=100u vdd=1.0: vout_mean_v=3.2879, vout_drift_mv=-0.21516, iin_ua=710.14, iout_ua=100, ripple_mv=48.39, frequency_mhz=17.883, average_periods=17, k4_off_mv=132.98, vh_min_v=1.7838, efficiency_pct=46.298, substrate_pct=0.00071071
   pump ss_hot iload=100u vdd=0.9: vout_mean_v=2.7334, vout_drift_mv=0.29063, iin_ua=695.48, iout_ua=100, ripple_mv=50.873, frequency_mhz=18.729, average_periods=18, k4_off_mv=139.75, vh_min_v=1.6012, efficiency_pct=43.669, substrate_pct=0.0059867
   pump ss_hot iload=100u vdd=1.1: vout_mean_v=3.7547, vout_drift_mv=0.12816, iin_ua=684.29, iout_ua=100, ripple_mv=49.036, frequency_mhz=15.29, average_periods=15, k4_off_mv=175.43, vh_min_v=1.9634, efficiency_pct=49.882, substrate_pct=-0.00026495
   pump ss_hot iload=0 vdd=1.0: vout_mean_v=3.8678, vout_drift_mv=-0.024216, iin_ua=304.03, iout_ua=-1.4853e-11, ripple_mv=12.596, frequency_mhz=17.904, average_periods=17, k4_off_mv=165.1, vh_min_v=1.7827
   pump ss_hot_swap iload=100u vdd=1.0: vout_mean_v=3.3014, vout_drift_mv=0.22202, iin_ua=819.78, iout_ua=100, ripple_mv=41.772, frequency_mhz=23.813, average_periods=23, k4_off_mv=159.81, vh_min_v=1.8, efficiency_pct=40.272, substrate_pct=0.0031527
   pump ss_hot_swap iload=100u vdd=0.9: vout_mean_v=2.6898, vout_drift_mv=-0.050554, iin_ua=779.46, iout_ua=100, ripple_mv=46.447, frequency_mhz=23.786, average_periods=23, k4_off_mv=138.47, vh_min_v=1.6111, efficiency_pct=38.344, substrate_pct=0.007209
   pump ss_hot_swap iload=100u vdd=1.1: ngspice: exit code -15; see /work/runs/xp_swap/spec/pump/ss_hot_swap_iload_100u_vdd_1.1/run.log
   pump ss_hot_swap iload=0 vdd=1.0: ngspice: exit code -15; see /work/runs/xp_swap/spec/pump/ss_hot_swap_iload_0_vdd_1.0/run.log
   wake ss_hot iload=100u vdd=1.0: vout_sofar=3.2872, t_pd=1.0114e-07, vout_max=3.2872, q_sub=3.0942e-10, substrate_charge_pc=309.42, t_2v=2.1024e-06, t_2v_us=2.0013, n1_min=0.027384, n2_min=-0.0844, n3_min=0.23613, node_min_v=-0.0844, run_max=1.0592, t_run=9.8713e-07, vh_min_v=1.7843, pg_max=0.48611, t_pg=5.4506e-06, vout_at_pg_v=3.2676, t_pg_us=5.3494
   wake ss_hot iload=20u vdd=0.9: vout_sofar=3.2462, t_pd=1.0103e-07, vout_max=3.2462, q_sub=9.0227e-11, substrate_charge_pc=90.227, t_2v=2.3616e-06, t_2v_us=2.2606, n1_min=0.085555, n2_min=0.12271, n3_min=0.25051, node_min_v=0.085555, run_max=0.96046, t_run=1.1751e-06, vh_min_v=1.6017, pg_max=0.45838, t_pg=5.8711e-06, vout_at_pg_v=3.2269, t_pg_us=5.7701
   wake ss_hot iload=20u vdd=0.8: vout_sofar=2.7866, t_pd=1.0091e-07, vout_max=2.7866, q_sub=7.1034e-11, substrate_charge_pc=71.034, t_2v=3.9361e-06, t_2v_us=3.8352, n1_min=0.11939, n2_min=0.13061, n3_min=0.24425, node_min_v=0.11939, run_max=0.86125, t_run=1.6049e-06, vh_min_v=1.416, pg_max=0.00047276
   wake ss_hot_swap iload=100u vdd=1.0: vout_sofar=3.2845, t_pd=1.0114e-07, vout_max=3.2845, q_sub=1.9458e-10, substrate_charge_pc=194.58, t_2v=1.8425e-06, t_2v_us=1.7414, n1_min=0.12068, n2_min=0.086613, n3_min=0.25047, node_min_v=0.086613, run_max=1.0587, t_run=8.7512e-07, vh_min_v=1.8005, pg_max=0.49374, t_pg=4.9067e-06, vout_at_pg_v=3.2687, t_pg_us=4.8056
   wake ss_hot_swap iload=20u vdd=0.9: vout_sofar=3.1881, t_pd=1.0103e-07, vout_max=3.1881, q_sub=7.1419e-11, substrate_charge_pc=71.419, t_2v=2.2781e-06, t_2v_us=2.1771, n1_min=0.19827, n2_min=0.23229, n3_min=0.25038, node_min_v=0.19827, run_max=0.9593, t_run=1.0753e-06, vh_min_v=1.6129, pg_max=0.46984, t_pg=5.6091e-06, vout_at_pg_v=3.1727, t_pg_us=5.5081
   wake ss_hot_swap iload=20u vdd=0.8: vout_sofar=2.701, t_pd=1.0091e-07, vout_max=2.701, q_sub=7.2806e-11, substrate_charge_pc=72.806, t_2v=4.1991e-06, t_2v_us=4.0982, n1_min=0.21238, n2_min=0.21534, n3_min=0.24416, node_min_v=0.21238, run_max=0.86072, t_run=1.505e-06, vh_min_v=1.422, pg_max=0.00045519
