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
     - 3.3059 V
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - mean VOUT over the 0.9 to 1.1 V input range at 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 2.4777 V
     - ss_hot iload=100u vdd=0.9
     - missed on the schematic
   * - ``pump``
     - row a: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors, core extracted once drawn)
     - at least 2.7 V
     - 3.3059 V
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row b: output power over all input power at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at least 45 %
     - 49.559 %
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row f: input current with no load at 1.0 V (transistors)
     - at most 220 uA
     - 260.58 uA
     - ss_hot iload=0 vdd=1.0
     - missed on the schematic
   * - ``pump``
     - whole circuit pumps at typical: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 3.2578 V
     - ss_hot_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - mean VOUT over the 0.9 to 1.1 V input range at 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 0.0057119 V
     - ss_hot_swap iload=100u vdd=0.9
     - missed on the schematic
   * - ``pump``
     - row a: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors, core extracted once drawn)
     - at least 2.7 V
     - 3.2578 V
     - ss_hot_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row b: output power over all input power at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at least 45 %
     - 42.492 %
     - ss_hot_swap iload=100u vdd=1.0
     - missed on the schematic
   * - ``pump``
     - row f: input current with no load at 1.0 V (transistors)
     - at most 220 uA
     - 353.76 uA
     - ss_hot_swap iload=0 vdd=1.0
     - missed on the schematic
   * - ``pump``
     - whole circuit pumps at typical: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 3.5448 V
     - ff_cold iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - mean VOUT over the 0.9 to 1.1 V input range at 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 2.9844 V
     - ff_cold iload=100u vdd=0.9
     - met on the schematic
   * - ``pump``
     - row a: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors, core extracted once drawn)
     - at least 2.7 V
     - 3.5448 V
     - ff_cold iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row b: output power over all input power at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at least 45 %
     - 52.988 %
     - ff_cold iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row f: input current with no load at 1.0 V (transistors)
     - at most 220 uA
     - 266.09 uA
     - ff_cold iload=0 vdd=1.0
     - missed on the schematic
   * - ``pump``
     - whole circuit pumps at typical: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 3.3795 V
     - ff_cold_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - mean VOUT over the 0.9 to 1.1 V input range at 100 uA, 100 pF (transistors)
     - at least 2.7 V
     - 2.9518 V
     - ff_cold_swap iload=100u vdd=0.9
     - met on the schematic
   * - ``pump``
     - row a: mean VOUT at 1.0 V input, 100 uA, 100 pF (transistors, core extracted once drawn)
     - at least 2.7 V
     - 3.3795 V
     - ff_cold_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row b: output power over all input power at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at least 45 %
     - 57.18 %
     - ff_cold_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``pump``
     - row f: input current with no load at 1.0 V (transistors)
     - at most 220 uA
     - 189.14 uA
     - ff_cold_swap iload=0 vdd=1.0
     - met on the schematic
   * - ``wake``
     - row c: PD falling to PG rising at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at most 10 us
     - 6.9178 us
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row c: VOUT when PG first rises during wake-up (transistors, core extracted once drawn)
     - at least 2.4 V
     - 2.801 V
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row d: PD falling to VOUT at 2.0 V from 0.9 V input with 20 uA (transistors)
     - at most 20 us
     -  us
     - 
     - not measured
   * - ``wake``
     - PD falling to VOUT at 2.0 V from 0.8 V input with 20 uA (transistors)
     - at most 20 us
     -  us
     - 
     - not measured (stretch)
   * - ``wake``
     - row c: PD falling to PG rising at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at most 10 us
     -  us
     - 
     - not measured
   * - ``wake``
     - row c: VOUT when PG first rises during wake-up (transistors, core extracted once drawn)
     - at least 2.4 V
     -  V
     - 
     - not measured
   * - ``wake``
     - row d: PD falling to VOUT at 2.0 V from 0.9 V input with 20 uA (transistors)
     - at most 20 us
     -  us
     - 
     - not measured
   * - ``wake``
     - PD falling to VOUT at 2.0 V from 0.8 V input with 20 uA (transistors)
     - at most 20 us
     -  us
     - 
     - not measured (stretch)
   * - ``wake``
     - row c: PD falling to PG rising at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at most 10 us
     - 4.7979 us
     - ff_cold iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row c: VOUT when PG first rises during wake-up (transistors, core extracted once drawn)
     - at least 2.4 V
     - 2.8446 V
     - ff_cold iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row d: PD falling to VOUT at 2.0 V from 0.9 V input with 20 uA (transistors)
     - at most 20 us
     - 2.3089 us
     - ff_cold iload=20u vdd=0.9
     - met on the schematic
   * - ``wake``
     - PD falling to VOUT at 2.0 V from 0.8 V input with 20 uA (transistors)
     - at most 20 us
     -  us
     - 
     - not measured (stretch)
   * - ``wake``
     - row c: PD falling to PG rising at 1.0 V input, 100 uA (transistors, core extracted once drawn)
     - at most 10 us
     - 6.138 us
     - ff_cold_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row c: VOUT when PG first rises during wake-up (transistors, core extracted once drawn)
     - at least 2.4 V
     - 2.6793 V
     - ff_cold_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``wake``
     - row d: PD falling to VOUT at 2.0 V from 0.9 V input with 20 uA (transistors)
     - at most 20 us
     - 2.2801 us
     - ff_cold_swap iload=20u vdd=0.9
     - met on the schematic
   * - ``wake``
     - PD falling to VOUT at 2.0 V from 0.8 V input with 20 uA (transistors)
     - at most 20 us
     -  us
     - 
     - not measured (stretch)
   * - ``powerup``
     - row c: VOUT when PG first rises after VIN ramps up from 0 with PD low and the logic started with PG set (transistors)
     - at least 2.4 V
     - 2.8113 V
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``powerup``
     - row c: VOUT when PG first rises after VIN ramps up from 0 with PD low and the logic started with PG set (transistors)
     - at least 2.4 V
     -  V
     - 
     - not measured
   * - ``powerup``
     - row c: VOUT when PG first rises after VIN ramps up from 0 with PD low and the logic started with PG set (transistors)
     - at least 2.4 V
     - 2.8967 V
     - ff_cold iload=100u vdd=1.0
     - met on the schematic
   * - ``powerup``
     - row c: VOUT when PG first rises after VIN ramps up from 0 with PD low and the logic started with PG set (transistors)
     - at least 2.4 V
     - 2.7869 V
     - ff_cold_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 1.8 V device, wake-up and steady state (transistors)
     - at most 1.95 V
     - 1.5509 V
     - ss_hot vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 5 V device, wake-up and steady state (transistors)
     - at most 5.5 V
     - 3.4103 V
     - ss_hot vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 1.8 V device, wake-up and steady state (transistors)
     - at most 1.95 V
     - 1.5607 V
     - ss_hot_swap vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 5 V device, wake-up and steady state (transistors)
     - at most 5.5 V
     - 3.5758 V
     - ss_hot_swap vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 1.8 V device, wake-up and steady state (transistors)
     - at most 1.95 V
     - 1.6024 V
     - ff_cold vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 5 V device, wake-up and steady state (transistors)
     - at most 5.5 V
     - 3.6925 V
     - ff_cold vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 1.8 V device, wake-up and steady state (transistors)
     - at most 1.95 V
     - 1.581 V
     - ff_cold_swap vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 5 V device, wake-up and steady state (transistors)
     - at most 5.5 V
     - 3.5016 V
     - ff_cold_swap vdd=1.1
     - met on the schematic
   * - ``rewake``
     - VOUT when PG rises after a wake-up with VOUT preset at 2.5 V, between the comparator thresholds (transistors)
     - at least 2.52 V
     - 3.8158 V
     - ss_hot vdd=1.0
     - met on the schematic
   * - ``rewake``
     - VOUT when PG rises after a wake-up with VOUT preset at 2.5 V, between the comparator thresholds (transistors)
     - at least 2.52 V
     - 3.7352 V
     - ss_hot_swap vdd=1.0
     - met on the schematic
   * - ``rewake``
     - VOUT when PG rises after a wake-up with VOUT preset at 2.5 V, between the comparator thresholds (transistors)
     - at least 2.52 V
     - 3.9151 V
     - ff_cold vdd=1.0
     - met on the schematic
   * - ``rewake``
     - VOUT when PG rises after a wake-up with VOUT preset at 2.5 V, between the comparator thresholds (transistors)
     - at least 2.52 V
     - 3.904 V
     - ff_cold_swap vdd=1.0
     - met on the schematic
   * - ``pd``
     - row e: input current in power-down at 1.1 V, output unloaded (transistors, core extracted once drawn)
     - at most 2 uA
     - 0.014514 uA
     - ss_hot vdd=1.1
     - met on the schematic
   * - ``pd``
     - row e: input current in power-down at 1.1 V, output unloaded (transistors, core extracted once drawn)
     - at most 2 uA
     - 0.01454 uA
     - ss_hot_swap vdd=1.1
     - met on the schematic
   * - ``pd``
     - row e: input current in power-down at 1.1 V, output unloaded (transistors, core extracted once drawn)
     - at most 2 uA
     - 0.051774 uA
     - ff_cold vdd=1.1
     - met on the schematic
   * - ``pd``
     - row e: input current in power-down at 1.1 V, output unloaded (transistors, core extracted once drawn)
     - at most 2 uA
     - 0.051774 uA
     - ff_cold_swap vdd=1.1
     - met on the schematic
   * - ``bias``
     - beta-multiplier bias reaches 90 % of its current after PD falls (transistors)
     - at most 2 us
     - 0.64306 us
     - ss_hot
     - met on the schematic
   * - ``bias``
     - bias reaches 90 % of its current after VIN, ramped over 100 us with PD low, passes its corner value (transistors)
     - at most 2 us
     - 0 us
     - ss_hot
     - met on the schematic
   * - ``bias``
     - beta-multiplier bias reaches 90 % of its current after PD falls (transistors)
     - at most 2 us
     - 0.63563 us
     - ss_hot_swap
     - met on the schematic
   * - ``bias``
     - bias reaches 90 % of its current after VIN, ramped over 100 us with PD low, passes its corner value (transistors)
     - at most 2 us
     - 0 us
     - ss_hot_swap
     - met on the schematic
   * - ``bias``
     - beta-multiplier bias reaches 90 % of its current after PD falls (transistors)
     - at most 2 us
     - 0.24132 us
     - ff_cold
     - met on the schematic
   * - ``bias``
     - bias reaches 90 % of its current after VIN, ramped over 100 us with PD low, passes its corner value (transistors)
     - at most 2 us
     - 0 us
     - ff_cold
     - met on the schematic
   * - ``bias``
     - beta-multiplier bias reaches 90 % of its current after PD falls (transistors)
     - at most 2 us
     - 0.2517 us
     - ff_cold_swap
     - met on the schematic
   * - ``bias``
     - bias reaches 90 % of its current after VIN, ramped over 100 us with PD low, passes its corner value (transistors)
     - at most 2 us
     - 0 us
     - ff_cold_swap
     - met on the schematic

Printed figures
---------------

Each line is one run, as ``signoff sim`` printed it.

::

   pump ss_hot iload=100u vdd=1.0: vout_mean_v=3.3059, vout_drift_mv=-0.27968, iin_ua=667.06, iout_ua=100, ripple_mv=42.473, frequency_mhz=17.872, average_periods=17, efficiency_pct=49.559
   pump ss_hot iload=100u vdd=0.9: vout_mean_v=2.4777, vout_drift_mv=1.0159, iin_ua=657.9, iout_ua=100, ripple_mv=42.315, frequency_mhz=18.762, average_periods=18, efficiency_pct=41.846
   pump ss_hot iload=100u vdd=1.1: vout_mean_v=3.7861, vout_drift_mv=-0.13061, iin_ua=651.57, iout_ua=100, ripple_mv=42.665, frequency_mhz=15.29, average_periods=15, efficiency_pct=52.825
   pump ss_hot iload=0 vdd=1.0: vout_mean_v=3.8719, vout_drift_mv=0.04504, iin_ua=260.58, iout_ua=3.3919e-12, ripple_mv=6.7827, frequency_mhz=17.888, average_periods=17
   pump ss_hot_swap iload=100u vdd=1.0: vout_mean_v=3.2578, vout_drift_mv=0.2385, iin_ua=766.68, iout_ua=100, ripple_mv=38.893, frequency_mhz=23.87, average_periods=23, efficiency_pct=42.492
   pump ss_hot_swap iload=100u vdd=0.9: vout_mean_v=0.0057119, vout_drift_mv=-0.03053, iin_ua=2437.8, iout_ua=2.8559, ripple_mv=1.3854, frequency_mhz=23.893, average_periods=23, efficiency_pct=0.00074352
   pump ss_hot_swap iload=100u vdd=1.1: vout_mean_v=3.8679, vout_drift_mv=0.078309, iin_ua=754.49, iout_ua=100, ripple_mv=35.075, frequency_mhz=21.073, average_periods=21, efficiency_pct=46.605
   pump ss_hot_swap iload=0 vdd=1.0: vout_mean_v=3.8445, vout_drift_mv=0.36161, iin_ua=353.76, iout_ua=6.7477e-12, ripple_mv=8.8569, frequency_mhz=23.81, average_periods=23
   pump ff_cold iload=100u vdd=1.0: vout_mean_v=3.5448, vout_drift_mv=0.21276, iin_ua=668.98, iout_ua=100, ripple_mv=35.509, frequency_mhz=17.513, average_periods=17, efficiency_pct=52.988
   pump ff_cold iload=100u vdd=0.9: vout_mean_v=2.9844, vout_drift_mv=0.37242, iin_ua=692.31, iout_ua=100, ripple_mv=37.265, frequency_mhz=21.394, average_periods=21, efficiency_pct=47.898
   pump ff_cold iload=100u vdd=1.1: vout_mean_v=3.9529, vout_drift_mv=0.030509, iin_ua=655.83, iout_ua=100, ripple_mv=41.757, frequency_mhz=14.749, average_periods=14, efficiency_pct=54.794
   pump ff_cold iload=0 vdd=1.0: vout_mean_v=3.9342, vout_drift_mv=0.0014619, iin_ua=266.09, iout_ua=1.1106e-11, ripple_mv=2.1304, frequency_mhz=17.488, average_periods=17
   pump ff_cold_swap iload=100u vdd=1.0: vout_mean_v=3.3795, vout_drift_mv=-0.017433, iin_ua=591.03, iout_ua=100, ripple_mv=48.887, frequency_mhz=12.814, average_periods=12, efficiency_pct=57.18
   pump ff_cold_swap iload=100u vdd=0.9: vout_mean_v=2.9518, vout_drift_mv=0.14631, iin_ua=609.77, iout_ua=100, ripple_mv=42.303, frequency_mhz=15.718, average_periods=15, efficiency_pct=53.787
   pump ff_cold_swap iload=100u vdd=1.1: vout_mean_v=3.7165, vout_drift_mv=-0.26358, iin_ua=579.3, iout_ua=100, ripple_mv=61.866, frequency_mhz=10.761, average_periods=10, efficiency_pct=58.322
   pump ff_cold_swap iload=0 vdd=1.0: vout_mean_v=3.9306, vout_drift_mv=0.064283, iin_ua=189.14, iout_ua=-1.3351e-12, ripple_mv=1.6139, frequency_mhz=12.781, average_periods=12
   wake ss_hot iload=100u vdd=1.0: vout_sofar=2.8636, t_pd=1.0113e-07, vout_max=2.8636, q_sub=2.2915e-09, substrate_charge_pc=2291.5, t_2v=3.3374e-06, t_2v_us=3.2363, pg_max=0.52002, t_pg=7.0189e-06, vout_at_pg_v=2.801, t_pg_us=6.9178
   wake ss_hot iload=20u vdd=0.9: vout_sofar=0.13405, t_pd=1.0103e-07, vout_max=0.13405, q_sub=1.368e-08, substrate_charge_pc=13680, pg_max=0.00088565
   wake ss_hot iload=20u vdd=0.8: vout_sofar=0.0049651, t_pd=1.009e-07, vout_max=0.0049651, q_sub=7.5374e-09, substrate_charge_pc=7537.4, pg_max=0.00065896
   wake ss_hot_swap iload=100u vdd=1.0: vout_sofar=0.083034, t_pd=1.0113e-07, vout_max=0.083034, q_sub=2.3047e-08, substrate_charge_pc=23047, pg_max=0.00077833
   wake ss_hot_swap iload=20u vdd=0.9: vout_sofar=0.020605, t_pd=1.0103e-07, vout_max=0.020605, q_sub=1.5424e-08, substrate_charge_pc=15424, pg_max=0.00076078
   wake ss_hot_swap iload=20u vdd=0.8: vout_sofar=0.0030001, t_pd=1.009e-07, vout_max=0.0030001, q_sub=9.481e-09, substrate_charge_pc=9481, pg_max=0.00061606
   wake ff_cold iload=100u vdd=1.0: vout_sofar=3.0531, t_pd=1.0114e-07, vout_max=3.0531, q_sub=6.7271e-10, substrate_charge_pc=672.72, t_2v=1.7417e-06, t_2v_us=1.6405, pg_max=0.53354, t_pg=4.8991e-06, vout_at_pg_v=2.8446, t_pg_us=4.7979
   wake ff_cold iload=20u vdd=0.9: vout_sofar=2.8811, t_pd=1.0103e-07, vout_max=2.8811, q_sub=9.1631e-10, substrate_charge_pc=916.31, t_2v=2.41e-06, t_2v_us=2.3089, pg_max=0.55971, t_pg=5.7364e-06, vout_at_pg_v=2.8376, t_pg_us=5.6354
   wake ff_cold iload=20u vdd=0.8: vout_sofar=0.49313, t_pd=1.009e-07, vout_max=0.49313, q_sub=3.1912e-09, substrate_charge_pc=3191.2, pg_max=0.00089726
   wake ff_cold_swap iload=100u vdd=1.0: vout_sofar=2.8788, t_pd=1.0114e-07, vout_max=2.8788, q_sub=5.8091e-10, substrate_charge_pc=580.91, t_2v=2.2387e-06, t_2v_us=2.1376, pg_max=0.52778, t_pg=6.2392e-06, vout_at_pg_v=2.6793, t_pg_us=6.138
   wake ff_cold_swap iload=20u vdd=0.9: vout_sofar=2.8369, t_pd=1.0103e-07, vout_max=2.8369, q_sub=6.2876e-10, substrate_charge_pc=628.76, t_2v=2.3811e-06, t_2v_us=2.2801, pg_max=0.58741, t_pg=6.3241e-06, vout_at_pg_v=2.8007, t_pg_us=6.2231
   wake ff_cold_swap iload=20u vdd=0.8: vout_sofar=1.0054, t_pd=1.009e-07, vout_max=1.0054, q_sub=9.8126e-10, substrate_charge_pc=981.26, pg_max=0.0010373
   powerup ss_hot iload=100u vdd=1.0: pg_q_start=0.45, pg_q_start_v=0.45, vout_at_pg_v=2.8113
   powerup ss_hot_swap iload=100u vdd=1.0: vout_at_pg_v=none, pg_q_start=0.45, pg_q_start_v=0.45
   powerup ff_cold iload=100u vdd=1.0: pg_q_start=0.4497, pg_q_start_v=0.4497, vout_at_pg_v=2.8967
   powerup ff_cold_swap iload=100u vdd=1.0: pg_q_start=0.45, pg_q_start_v=0.45, vout_at_pg_v=2.7869
   stress ss_hot vdd=1.1: v18_max_v=1.5509, v5_max_v=3.4103
   stress ss_hot_swap vdd=1.1: v18_max_v=1.5607, v5_max_v=3.5758
   stress ff_cold vdd=1.1: v18_max_v=1.6024, v5_max_v=3.6925
   stress ff_cold_swap vdd=1.1: v18_max_v=1.581, v5_max_v=3.5016
   rewake ss_hot vdd=1.0: vout_at_pg_v=3.8158
   rewake ss_hot_swap vdd=1.0: vout_at_pg_v=3.7352
   rewake ff_cold vdd=1.0: vout_at_pg_v=3.9151
   rewake ff_cold_swap vdd=1.0: vout_at_pg_v=3.904
   pgth ss_hot: vin_avg=0.9, iin_pd=-8.9976e-09, iin_low=-6.1819e-06, iin_high=-6.4086e-06, cmp_peak=3.7706e-05, vout_at_rise_v=2.5739, vout_at_fall_v=2.447, iout=-1.3238e-06, t_cross=0.00044001, t_cmp=0.00044238, cmp_after_pd=0, hysteresis_mv=126.91, iin_ua=6.4086, iin_pd_ua=0.0089976, iout_ua=1.3238, cmp_delay_us=2.3687
   pgth ss_hot_swap: vin_avg=0.9, iin_pd=-8.9976e-09, iin_low=-8.2518e-06, iin_high=-8.5533e-06, cmp_peak=3.7704e-05, vout_at_rise_v=2.5752, vout_at_fall_v=2.4471, iout=-1.7675e-06, t_cross=0.00044001, t_cmp=0.00044223, cmp_after_pd=0, hysteresis_mv=128.04, iin_ua=8.5533, iin_pd_ua=0.0089976, iout_ua=1.7675, cmp_delay_us=2.2253
   pgth ff_cold: vin_avg=1.1, iin_pd=-4.8861e-08, iin_low=-8.0797e-06, iin_high=-8.3588e-06, cmp_peak=4.1453e-05, vout_at_rise_v=2.5538, vout_at_fall_v=2.4474, iout=-1.7143e-06, t_cross=0.00044001, t_cmp=0.0004417, cmp_after_pd=0, hysteresis_mv=106.34, iin_ua=8.3588, iin_pd_ua=0.048861, iout_ua=1.7143, cmp_delay_us=1.6943
   pgth ff_cold_swap: vin_avg=1.1, iin_pd=-4.8861e-08, iin_low=-6.0842e-06, iin_high=-6.2934e-06, cmp_peak=4.146e-05, vout_at_rise_v=2.5547, vout_at_fall_v=2.4473, iout=-1.2838e-06, t_cross=0.00044001, t_cmp=0.00044182, cmp_after_pd=0, hysteresis_mv=107.41, iin_ua=6.2934, iin_pd_ua=0.048861, iout_ua=1.2838, cmp_delay_us=1.8115
   pd ss_hot vdd=1.1: iin=-1.4514e-08, iin_ua=0.014514
   pd ss_hot_swap vdd=1.1: iin=-1.454e-08, iin_ua=0.01454
   pd ff_cold vdd=1.1: iin=-5.1774e-08, iin_ua=0.051774
   pd ff_cold_swap vdd=1.1: iin=-5.1774e-08, iin_ua=0.051774
   bias ss_hot: vsup=0.9, i_final=9.3235e-07, t_pd=5.01e-07, t_90=1.1441e-06, icmp_ua=0.93235, t_start_us=0.64306, i_peak=1.0084e-06, i_late_max=1.0116e-06, i_late_min=8.1895e-07, overshoot_pct=-0.31692, icmp_ripple_pct=20.663, t_a=2.508e-06, t_b=3.0537e-06, i_avg=-7.1932e-06, iin_ua=7.1932, i_final_ramp=9.3008e-07, t_90_ramp=8.4735e-05, t_start_ramp_us=0
   bias ss_hot_swap: vsup=0.9, i_final=1.2506e-06, t_pd=5.01e-07, t_90=1.1366e-06, icmp_ua=1.2506, t_start_us=0.63563, i_peak=1.3159e-06, i_late_max=1.3239e-06, i_late_min=1.1077e-06, overshoot_pct=-0.60722, icmp_ripple_pct=17.29, t_a=2.5101e-06, t_b=2.9367e-06, i_avg=-9.4032e-06, iin_ua=9.4032, i_final_ramp=1.2442e-06, t_90_ramp=8.5315e-05, t_start_ramp_us=0
   bias ff_cold: vsup=1.1, i_final=1.1905e-06, t_pd=5.0101e-07, t_90=7.4232e-07, icmp_ua=1.1905, t_start_us=0.24132, i_peak=2.2547e-06, i_late_max=1.9671e-06, i_late_min=3.7041e-07, overshoot_pct=14.62, icmp_ripple_pct=134.12, t_a=2.5316e-06, t_b=3.2119e-06, i_avg=-1.0147e-05, iin_ua=10.147, i_final_ramp=1.176e-06, t_90_ramp=8.4033e-05, t_start_ramp_us=0
   bias ff_cold_swap: vsup=1.1, i_final=8.8139e-07, t_pd=5.0101e-07, t_90=7.527e-07, icmp_ua=0.88139, t_start_us=0.2517, i_peak=1.4442e-06, i_late_max=1.3941e-06, i_late_min=2.9188e-07, overshoot_pct=3.5956, icmp_ripple_pct=125.05, t_a=2.5087e-06, t_b=3.4448e-06, i_avg=-7.6917e-06, iin_ua=7.6917, i_final_ramp=8.7886e-07, t_90_ramp=8.4544e-05, t_start_ramp_us=0
   phase ss_hot: vs=0.9, tstop_run=1.3005e-06, gpp_1=1.9213e-09, gpp_5=1.9216e-09, gqp_1=1.9974e-09, gqp_5=1.994e-09, ld1_1=1.9899e-09, ld1_5=1.9748e-09, lg1_1=2.0309e-09, lg1_5=2.0505e-09, ld2_1=2.0135e-09, ld2_5=2.0177e-09, lg2_1=2.0296e-09, lg2_5=2.0229e-09, wp1_1=2.8255e-08, wp1_5=2.405e-08, wp1_l=2.3968e-08, wp2_1=2.774e-08, wp2_5=2.76e-08, wp2_l=2.7623e-08, wg1_1=2.4234e-08, wg1_5=2.0025e-08, wg1_l=1.9952e-08, wg2_1=2.3697e-08, wg2_5=2.3559e-08, wg2_l=2.358e-08, tfirst=2.368e-07, tlast=1.4058e-06, pk1a=0.020279, pk2a=0.020607 and 35 more
   phase ss_hot_swap: vs=0.9, tstop_run=1.3005e-06, gpp_1=1.9154e-09, gpp_5=1.911e-09, gqp_1=1.9696e-09, gqp_5=1.9604e-09, ld1_1=1.9734e-09, ld1_5=1.974e-09, lg1_1=2.0227e-09, lg1_5=2.0177e-09, ld2_1=2.0182e-09, ld2_5=2.0173e-09, lg2_1=1.9816e-09, lg2_5=2.022e-09, wp1_1=2.8333e-08, wp1_5=2.4039e-08, wp1_l=2.4001e-08, wp2_1=2.7723e-08, wp2_5=2.7674e-08, wp2_l=2.7606e-08, wg1_1=2.4337e-08, wg1_5=2.0047e-08, wg1_l=2.0004e-08, wg2_1=2.3723e-08, wg2_5=2.3635e-08, wg2_l=2.3615e-08, tfirst=2.368e-07, tlast=1.4058e-06, pk1a=0.027339, pk2a=0.027645 and 35 more
   phase ff_cold: vs=1.1, tstop_run=1.3005e-06, gpp_1=1.3973e-09, gpp_5=1.3881e-09, gqp_1=1.4181e-09, gqp_5=1.4194e-09, ld1_1=1.3346e-09, ld1_5=1.3346e-09, lg1_1=1.4222e-09, lg1_5=1.4147e-09, ld2_1=1.3316e-09, ld2_5=1.3211e-09, lg2_1=1.4006e-09, lg2_5=1.3832e-09, wp1_1=2.8648e-08, wp1_5=2.5756e-08, wp1_l=2.5715e-08, wp2_1=2.7017e-08, wp2_5=2.7012e-08, wp2_l=2.7013e-08, wg1_1=2.5891e-08, wg1_5=2.3007e-08, wg1_l=2.2959e-08, wg2_1=2.4285e-08, wg2_5=2.4307e-08, wg2_l=2.4264e-08, tfirst=2.3078e-07, tlast=1.399e-06, pk1a=0.017696, pk2a=0.017622 and 35 more
   phase ff_cold_swap: vs=1.1, tstop_run=1.3005e-06, gpp_1=1.4312e-09, gpp_5=1.4132e-09, gqp_1=1.4355e-09, gqp_5=1.4355e-09, ld1_1=1.3614e-09, ld1_5=1.3545e-09, lg1_1=1.4385e-09, lg1_5=1.4326e-09, ld2_1=1.3468e-09, ld2_5=1.3462e-09, lg2_1=1.4098e-09, lg2_5=1.41e-09, wp1_1=2.8662e-08, wp1_5=2.5708e-08, wp1_l=2.5692e-08, wp2_1=2.6971e-08, wp2_5=2.7e-08, wp2_l=2.6996e-08, wg1_1=2.5862e-08, wg1_5=2.2921e-08, wg1_l=2.2886e-08, wg2_1=2.4214e-08, wg2_5=2.4244e-08, wg2_l=2.4197e-08, tfirst=2.3078e-07, tlast=1.399e-06, pk1a=0.012241, pk2a=0.01229 and 35 more
   ctrl ss_hot: vs=0.9, tpd=1.7199e-08, td0=1.1831e-07, td1=3.1343e-07, trun=3.3445e-07, pgmax=2.2955e-05, tpgr=2.4844e-06, tpgf=4.0465e-06, tpdrise=5.6645e-06, tpgoff=5.6847e-06, iavg=-2.5603e-06, iidle=-1.2592e-09, clkd_first_ns=101.11, run_cycles=2, pg_rise_cycles=4, pg_fall_cycles=4, pg_glitch=0, run_delay_ns=21.018, pg_delay_ns=24.667, pg_pd_ns=20.2, iin_ua=2.5603, iidle_na=1.2592
   ctrl ss_hot_swap: vs=0.9, tpd=1.7199e-08, td0=1.1832e-07, td1=3.1345e-07, trun=3.3448e-07, pgmax=2.3998e-05, tpgr=2.4843e-06, tpgf=4.0467e-06, tpdrise=5.6645e-06, tpgoff=5.6847e-06, iavg=-2.5639e-06, iidle=-1.2592e-09, clkd_first_ns=101.12, run_cycles=2, pg_rise_cycles=4, pg_fall_cycles=4, pg_glitch=0, run_delay_ns=21.029, pg_delay_ns=24.467, pg_pd_ns=20.191, iin_ua=2.5639, iidle_na=1.2592
   ctrl ff_cold: vs=1.1, tpd=1.72e-08, td0=1.0812e-07, td1=3.0325e-07, trun=3.0596e-07, pgmax=0.00011624, tpgr=2.4527e-06, tpgf=4.0135e-06, tpdrise=5.6645e-06, tpgoff=5.6675e-06, iavg=-3.554e-06, iidle=-1.5051e-09, clkd_first_ns=90.925, run_cycles=2, pg_rise_cycles=4, pg_fall_cycles=4, pg_glitch=0, run_delay_ns=2.7027, pg_delay_ns=2.9655, pg_pd_ns=2.967, iin_ua=3.554, iidle_na=1.5051
   ctrl ff_cold_swap: vs=1.1, tpd=1.72e-08, td0=1.0812e-07, td1=3.0325e-07, trun=3.0595e-07, pgmax=0.00011722, tpgr=2.4527e-06, tpgf=4.0135e-06, tpdrise=5.6645e-06, tpgoff=5.6675e-06, iavg=-3.5493e-06, iidle=-1.5057e-09, clkd_first_ns=90.925, run_cycles=2, pg_rise_cycles=4, pg_fall_cycles=4, pg_glitch=0, run_delay_ns=2.6986, pg_delay_ns=3.0379, pg_pd_ns=2.965, iin_ua=3.5493, iidle_na=1.5057
