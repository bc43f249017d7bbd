Crossings
=========

The benches of every built row were run once at the crossings of process, supply and temperature that the
specification's ranges allow, with each resistor and capacitor pairing. This file is written by ``make crossings``
(``python3 -m mamcp.crossings``), which runs ``signoff sim crossings/crossings.toml BENCH --corner CORNER`` for each bench and
corner below. It copies the figures that each run printed, and the rows of signoff's row table, met or not. Rows
that the specification names at one corner only (row f, the mismatch rows) have no entry in the table here, but the
figures of their benches are printed. A run of some benches or corners only (``--bench``, ``--corner``) takes
every other point from its last run in ``build/crossings``.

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
     - pump bench
     -
     -
     - ss_hot
     - run failed: Not a sign-off. Schematic of mamcp_bias, mamcp_osc, mamcp_div, mamcp_phase, mamcp_pg; runs in build/crossings/pump_ss_hot/spec
   * - ``pump``
     - pump bench
     -
     -
     - ss_hot_swap
     - run failed: Not a sign-off. Schematic of mamcp_bias, mamcp_osc, mamcp_div, mamcp_phase, mamcp_pg; runs in build/crossings/pump_ss_hot_swap/spec
   * - ``pump``
     - pump bench
     -
     -
     - ff_cold
     - run failed: Not a sign-off. Schematic of mamcp_bias, mamcp_osc, mamcp_div, mamcp_phase, mamcp_pg; runs in build/crossings/pump_ff_cold/spec
   * - ``pump``
     - pump bench
     -
     -
     - ff_cold_swap
     - run failed: Not a sign-off. Schematic of mamcp_bias, mamcp_osc, mamcp_div, mamcp_phase, mamcp_pg; runs in build/crossings/pump_ff_cold_swap/spec
   * - ``wake``
     - wake bench
     -
     -
     - ss_hot
     - run failed: Not a sign-off. Schematic of mamcp_bias, mamcp_osc, mamcp_div, mamcp_phase, mamcp_pg; runs in build/crossings/wake_ss_hot/spec
   * - ``wake``
     - wake bench
     -
     -
     - ss_hot_swap
     - run failed: Not a sign-off. Schematic of mamcp_bias, mamcp_osc, mamcp_div, mamcp_phase, mamcp_pg; runs in build/crossings/wake_ss_hot_swap/spec
   * - ``wake``
     - wake bench
     -
     -
     - ff_cold
     - run failed: SIGNOFF ERROR: schematic of mamcp_ctrl: there is no file build/ctrl/mamcp_ctrl.spice
   * - ``wake``
     - wake bench
     -
     -
     - ff_cold_swap
     - run failed: SIGNOFF ERROR: schematic of mamcp_ctrl: there is no file build/ctrl/mamcp_ctrl.spice
   * - ``powerup``
     - row c: VOUT when PG first rises after VIN ramps up from 0 with PD low and the logic started with PG set (transistors)
     - at least 2.4 V
     - 2.8022 V
     - ss_hot iload=100u vdd=1.0
     - met on the schematic
   * - ``powerup``
     - powerup bench
     -
     -
     - ss_hot_swap
     - run failed: Not a sign-off. Schematic of mamcp_bias, mamcp_osc, mamcp_div, mamcp_phase, mamcp_pg; runs in build/crossings/powerup_ss_hot_swap/spec
   * - ``powerup``
     - powerup bench
     -
     -
     - ff_cold
     - run failed: Not a sign-off. Schematic of mamcp_bias, mamcp_osc, mamcp_div, mamcp_phase, mamcp_pg; runs in build/crossings/powerup_ff_cold/spec
   * - ``powerup``
     - row c: VOUT when PG first rises after VIN ramps up from 0 with PD low and the logic started with PG set (transistors)
     - at least 2.4 V
     - 2.7904 V
     - ff_cold_swap iload=100u vdd=1.0
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 1.8 V device, wake-up and steady state (transistors)
     - at most 1.95 V
     - 1.5505 V
     - ss_hot vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 5 V device, wake-up and steady state (transistors)
     - at most 5.5 V
     - 3.4102 V
     - ss_hot vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 1.8 V device, wake-up and steady state (transistors)
     - at most 1.95 V
     - 1.5616 V
     - ss_hot_swap vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 5 V device, wake-up and steady state (transistors)
     - at most 5.5 V
     - 3.5705 V
     - ss_hot_swap vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 1.8 V device, wake-up and steady state (transistors)
     - at most 1.95 V
     - 1.6093 V
     - ff_cold vdd=1.1
     - met on the schematic
   * - ``stress``
     - row g: largest voltage across any terminal pair of any 5 V device, wake-up and steady state (transistors)
     - at most 5.5 V
     - 3.6913 V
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
     - 3.5025 V
     - ff_cold_swap vdd=1.1
     - met on the schematic
   * - ``rewake``
     - VOUT when PG rises after a wake-up with VOUT preset at 2.5 V, between the comparator thresholds (transistors)
     - at least 2.52 V
     - 3.8149 V
     - ss_hot vdd=1.0
     - met on the schematic
   * - ``rewake``
     - VOUT when PG rises after a wake-up with VOUT preset at 2.5 V, between the comparator thresholds (transistors)
     - at least 2.52 V
     - 3.7346 V
     - ss_hot_swap vdd=1.0
     - met on the schematic
   * - ``rewake``
     - VOUT when PG rises after a wake-up with VOUT preset at 2.5 V, between the comparator thresholds (transistors)
     - at least 2.52 V
     - 3.9153 V
     - ff_cold vdd=1.0
     - met on the schematic
   * - ``rewake``
     - VOUT when PG rises after a wake-up with VOUT preset at 2.5 V, between the comparator thresholds (transistors)
     - at least 2.52 V
     - 3.9041 V
     - ff_cold_swap vdd=1.0
     - met on the schematic
   * - ``pd``
     - row e: input current in power-down at 1.1 V, output unloaded (transistors, core extracted once drawn)
     - at most 2 uA
     - 0.014515 uA
     - ss_hot vdd=1.1
     - met on the schematic
   * - ``pd``
     - row e: input current in power-down at 1.1 V, output unloaded (transistors, core extracted once drawn)
     - at most 2 uA
     - 0.014542 uA
     - ss_hot_swap vdd=1.1
     - met on the schematic
   * - ``pd``
     - row e: input current in power-down at 1.1 V, output unloaded (transistors, core extracted once drawn)
     - at most 2 uA
     - 0.051776 uA
     - ff_cold vdd=1.1
     - met on the schematic
   * - ``pd``
     - row e: input current in power-down at 1.1 V, output unloaded (transistors, core extracted once drawn)
     - at most 2 uA
     - 0.051776 uA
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

   pump ss_hot iload=100u vdd=1.0: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ss_hot/spec/pump/ss_hot_iload_100u_vdd_1.0/run.log
   pump ss_hot iload=100u vdd=0.9: vout_mean_v=2.4766, vout_drift_mv=0.44572, iin_ua=658.16, iout_ua=100, ripple_mv=41.902, frequency_mhz=18.749, average_periods=18, efficiency_pct=41.81
   pump ss_hot iload=100u vdd=1.1: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ss_hot/spec/pump/ss_hot_iload_100u_vdd_1.1/run.log
   pump ss_hot iload=0 vdd=1.0: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ss_hot/spec/pump/ss_hot_iload_0_vdd_1.0/run.log
   pump ss_hot_swap iload=100u vdd=1.0: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ss_hot_swap/spec/pump/ss_hot_swap_iload_100u_vdd_1.0/run.log
   pump ss_hot_swap iload=100u vdd=0.9: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ss_hot_swap/spec/pump/ss_hot_swap_iload_100u_vdd_0.9/run.log
   pump ss_hot_swap iload=100u vdd=1.1: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ss_hot_swap/spec/pump/ss_hot_swap_iload_100u_vdd_1.1/run.log
   pump ss_hot_swap iload=0 vdd=1.0: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ss_hot_swap/spec/pump/ss_hot_swap_iload_0_vdd_1.0/run.log
   pump ff_cold iload=100u vdd=1.0: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ff_cold/spec/pump/ff_cold_iload_100u_vdd_1.0/run.log
   pump ff_cold iload=100u vdd=0.9: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ff_cold/spec/pump/ff_cold_iload_100u_vdd_0.9/run.log
   pump ff_cold iload=100u vdd=1.1: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ff_cold/spec/pump/ff_cold_iload_100u_vdd_1.1/run.log
   pump ff_cold iload=0 vdd=1.0: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ff_cold/spec/pump/ff_cold_iload_0_vdd_1.0/run.log
   pump ff_cold_swap iload=100u vdd=1.0: vout_mean_v=3.3793, vout_drift_mv=0.079024, iin_ua=591.17, iout_ua=100, ripple_mv=49.019, frequency_mhz=12.819, average_periods=12, efficiency_pct=57.163
   pump ff_cold_swap iload=100u vdd=0.9: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ff_cold_swap/spec/pump/ff_cold_swap_iload_100u_vdd_0.9/run.log
   pump ff_cold_swap iload=100u vdd=1.1: vout_mean_v=3.7161, vout_drift_mv=-0.3914, iin_ua=579.12, iout_ua=100, ripple_mv=61.649, frequency_mhz=10.755, average_periods=10, efficiency_pct=58.334
   pump ff_cold_swap iload=0 vdd=1.0: ngspice had not finished after 60 minutes (patience = 3 triples every time-out); see build/crossings/pump_ff_cold_swap/spec/pump/ff_cold_swap_iload_0_vdd_1.0/run.log
   wake ss_hot iload=100u vdd=1.0: vout_sofar=2.8636, t_pd=1.0113e-07, vout_max=2.8636, q_sub=2.2906e-09, substrate_charge_pc=2290.6, t_2v=3.3366e-06, t_2v_us=3.2355, pg_max=0.50549, t_pg=7.0157e-06, vout_at_pg_v=2.7546, t_pg_us=6.9146
   wake ss_hot iload=20u vdd=0.9: vout_sofar=0.13478, t_pd=1.0103e-07, vout_max=0.13478, q_sub=1.3709e-08, substrate_charge_pc=13709, pg_max=0.0005341
   wake ss_hot iload=20u vdd=0.8: vout_sofar=0.0049825, t_pd=1.009e-07, vout_max=0.0049825, q_sub=7.528e-09, substrate_charge_pc=7528, pg_max=0.00038901
   wake ss_hot_swap iload=100u vdd=1.0: ngspice: Error: Could not find include file /work/main/build/ctrl/mamcp_ctrl.spice, ERROR: fatal error in ngspice, exit(1); see build/crossings/wake_ss_hot_swap/spec/wake/ss_hot_swap_iload_100u_vdd_1.0/run.log
   wake ss_hot_swap iload=20u vdd=0.9: ngspice: Error: Could not find include file /work/main/build/ctrl/mamcp_ctrl.spice, ERROR: fatal error in ngspice, exit(1); see build/crossings/wake_ss_hot_swap/spec/wake/ss_hot_swap_iload_20u_vdd_0.9/run.log
   wake ss_hot_swap iload=20u vdd=0.8: ngspice: Error: Could not find include file /work/main/build/ctrl/mamcp_ctrl.spice, ERROR: fatal error in ngspice, exit(1); see build/crossings/wake_ss_hot_swap/spec/wake/ss_hot_swap_iload_20u_vdd_0.8/run.log
   powerup ss_hot iload=100u vdd=1.0: pg_q_start=0.45, pg_q_start_v=0.45, vout_at_pg_v=2.8022
   powerup ss_hot_swap iload=100u vdd=1.0: vout_at_pg_v=none, pg_q_start=0.45, pg_q_start_v=0.45
   powerup ff_cold iload=100u vdd=1.0: pg_q_start=0.44963, pg_q_start_v=0.44964, vout_at_pg_v=1.9929e-05
   powerup ff_cold_swap iload=100u vdd=1.0: pg_q_start=0.45, pg_q_start_v=0.45, vout_at_pg_v=2.7904
   stress ss_hot vdd=1.1: v18_max_v=1.5505, v5_max_v=3.4102
   stress ss_hot_swap vdd=1.1: v18_max_v=1.5616, v5_max_v=3.5705
   stress ff_cold vdd=1.1: v18_max_v=1.6093, v5_max_v=3.6913
   stress ff_cold_swap vdd=1.1: v18_max_v=1.581, v5_max_v=3.5025
   rewake ss_hot vdd=1.0: vout_at_pg_v=3.8149
   rewake ss_hot_swap vdd=1.0: vout_at_pg_v=3.7346
   rewake ff_cold vdd=1.0: vout_at_pg_v=3.9153
   rewake ff_cold_swap vdd=1.0: vout_at_pg_v=3.9041
   pgth ss_hot: vin_avg=0.9, iin_pd=-8.9976e-09, iin_low=-6.1819e-06, iin_high=-6.4086e-06, cmp_peak=3.7706e-05, vout_at_rise_v=2.5739, vout_at_fall_v=2.447, iout=-1.3238e-06, t_cross=0.00044001, t_cmp=0.00044238, cmp_after_pd=0, hysteresis_mv=126.91, iin_ua=6.4086, iin_pd_ua=0.0089976, iout_ua=1.3238, cmp_delay_us=2.3687
   pgth ss_hot_swap: vin_avg=0.9, iin_pd=-8.9976e-09, iin_low=-8.2518e-06, iin_high=-8.5533e-06, cmp_peak=3.7704e-05, vout_at_rise_v=2.5752, vout_at_fall_v=2.4471, iout=-1.7675e-06, t_cross=0.00044001, t_cmp=0.00044223, cmp_after_pd=0, hysteresis_mv=128.04, iin_ua=8.5533, iin_pd_ua=0.0089976, iout_ua=1.7675, cmp_delay_us=2.2253
   pgth ff_cold: vin_avg=1.1, iin_pd=-4.8861e-08, iin_low=-8.0797e-06, iin_high=-8.3588e-06, cmp_peak=4.1453e-05, vout_at_rise_v=2.5538, vout_at_fall_v=2.4474, iout=-1.7143e-06, t_cross=0.00044001, t_cmp=0.0004417, cmp_after_pd=0, hysteresis_mv=106.34, iin_ua=8.3588, iin_pd_ua=0.048861, iout_ua=1.7143, cmp_delay_us=1.6943
   pgth ff_cold_swap: vin_avg=1.1, iin_pd=-4.8861e-08, iin_low=-6.0842e-06, iin_high=-6.2934e-06, cmp_peak=4.146e-05, vout_at_rise_v=2.5547, vout_at_fall_v=2.4473, iout=-1.2838e-06, t_cross=0.00044001, t_cmp=0.00044182, cmp_after_pd=0, hysteresis_mv=107.41, iin_ua=6.2934, iin_pd_ua=0.048861, iout_ua=1.2838, cmp_delay_us=1.8115
   pd ss_hot vdd=1.1: iin=-1.4515e-08, iin_ua=0.014515
   pd ss_hot_swap vdd=1.1: iin=-1.4542e-08, iin_ua=0.014542
   pd ff_cold vdd=1.1: iin=-5.1776e-08, iin_ua=0.051776
   pd ff_cold_swap vdd=1.1: iin=-5.1776e-08, iin_ua=0.051776
   bias ss_hot: vsup=0.9, i_final=9.3235e-07, t_pd=5.01e-07, t_90=1.1441e-06, icmp_ua=0.93235, t_start_us=0.64306, i_peak=1.0084e-06, i_late_max=1.0116e-06, i_late_min=8.1895e-07, overshoot_pct=-0.31692, icmp_ripple_pct=20.663, t_a=2.508e-06, t_b=3.0537e-06, i_avg=-7.1932e-06, iin_ua=7.1932, i_final_ramp=9.3008e-07, t_90_ramp=8.4735e-05, t_start_ramp_us=0
   bias ss_hot_swap: vsup=0.9, i_final=1.2506e-06, t_pd=5.01e-07, t_90=1.1366e-06, icmp_ua=1.2506, t_start_us=0.63563, i_peak=1.3159e-06, i_late_max=1.3239e-06, i_late_min=1.1077e-06, overshoot_pct=-0.60722, icmp_ripple_pct=17.29, t_a=2.5101e-06, t_b=2.9367e-06, i_avg=-9.4032e-06, iin_ua=9.4032, i_final_ramp=1.2442e-06, t_90_ramp=8.5315e-05, t_start_ramp_us=0
   bias ff_cold: vsup=1.1, i_final=1.1905e-06, t_pd=5.0101e-07, t_90=7.4232e-07, icmp_ua=1.1905, t_start_us=0.24132, i_peak=2.2547e-06, i_late_max=1.9671e-06, i_late_min=3.7041e-07, overshoot_pct=14.62, icmp_ripple_pct=134.12, t_a=2.5316e-06, t_b=3.2119e-06, i_avg=-1.0147e-05, iin_ua=10.147, i_final_ramp=1.176e-06, t_90_ramp=8.4033e-05, t_start_ramp_us=0
   bias ff_cold_swap: vsup=1.1, i_final=8.8139e-07, t_pd=5.0101e-07, t_90=7.527e-07, icmp_ua=0.88139, t_start_us=0.2517, i_peak=1.4442e-06, i_late_max=1.3941e-06, i_late_min=2.9188e-07, overshoot_pct=3.5956, icmp_ripple_pct=125.05, t_a=2.5087e-06, t_b=3.4448e-06, i_avg=-7.6917e-06, iin_ua=7.6917, i_final_ramp=8.7886e-07, t_90_ramp=8.4544e-05, t_start_ramp_us=0
   phase ss_hot: vs=0.9, tstop_run=1.3005e-06, gpp_1=1.9213e-09, gpp_5=1.9216e-09, gqp_1=1.9974e-09, gqp_5=1.994e-09, ld1_1=1.9899e-09, ld1_5=1.9748e-09, lg1_1=2.0309e-09, lg1_5=2.0505e-09, ld2_1=2.0135e-09, ld2_5=2.0177e-09, lg2_1=2.0296e-09, lg2_5=2.0229e-09, wp1_1=2.8255e-08, wp1_5=2.405e-08, wp1_l=2.3968e-08, wp2_1=2.774e-08, wp2_5=2.76e-08, wp2_l=2.7623e-08, wg1_1=2.4234e-08, wg1_5=2.0025e-08, wg1_l=1.9952e-08, wg2_1=2.3697e-08, wg2_5=2.3559e-08, wg2_l=2.358e-08, tfirst=2.368e-07, tlast=1.4058e-06, pk1a=0.020279, pk2a=0.020607 and 35 more
   phase ss_hot_swap: vs=0.9, tstop_run=1.3005e-06, gpp_1=1.9154e-09, gpp_5=1.911e-09, gqp_1=1.9696e-09, gqp_5=1.9604e-09, ld1_1=1.9734e-09, ld1_5=1.974e-09, lg1_1=2.0227e-09, lg1_5=2.0177e-09, ld2_1=2.0182e-09, ld2_5=2.0173e-09, lg2_1=1.9816e-09, lg2_5=2.022e-09, wp1_1=2.8333e-08, wp1_5=2.4039e-08, wp1_l=2.4001e-08, wp2_1=2.7723e-08, wp2_5=2.7674e-08, wp2_l=2.7606e-08, wg1_1=2.4337e-08, wg1_5=2.0047e-08, wg1_l=2.0004e-08, wg2_1=2.3723e-08, wg2_5=2.3635e-08, wg2_l=2.3615e-08, tfirst=2.368e-07, tlast=1.4058e-06, pk1a=0.027339, pk2a=0.027645 and 35 more
   phase ff_cold: vs=1.1, tstop_run=1.3005e-06, gpp_1=1.3973e-09, gpp_5=1.3881e-09, gqp_1=1.4181e-09, gqp_5=1.4194e-09, ld1_1=1.3346e-09, ld1_5=1.3346e-09, lg1_1=1.4222e-09, lg1_5=1.4147e-09, ld2_1=1.3316e-09, ld2_5=1.3211e-09, lg2_1=1.4006e-09, lg2_5=1.3832e-09, wp1_1=2.8648e-08, wp1_5=2.5756e-08, wp1_l=2.5715e-08, wp2_1=2.7017e-08, wp2_5=2.7012e-08, wp2_l=2.7013e-08, wg1_1=2.5891e-08, wg1_5=2.3007e-08, wg1_l=2.2959e-08, wg2_1=2.4285e-08, wg2_5=2.4307e-08, wg2_l=2.4264e-08, tfirst=2.3078e-07, tlast=1.399e-06, pk1a=0.017696, pk2a=0.017622 and 35 more
   phase ff_cold_swap: vs=1.1, tstop_run=1.3005e-06, gpp_1=1.4312e-09, gpp_5=1.4132e-09, gqp_1=1.4355e-09, gqp_5=1.4355e-09, ld1_1=1.3614e-09, ld1_5=1.3545e-09, lg1_1=1.4385e-09, lg1_5=1.4326e-09, ld2_1=1.3468e-09, ld2_5=1.3462e-09, lg2_1=1.4098e-09, lg2_5=1.41e-09, wp1_1=2.8662e-08, wp1_5=2.5708e-08, wp1_l=2.5692e-08, wp2_1=2.6971e-08, wp2_5=2.7e-08, wp2_l=2.6996e-08, wg1_1=2.5862e-08, wg1_5=2.2921e-08, wg1_l=2.2886e-08, wg2_1=2.4214e-08, wg2_5=2.4244e-08, wg2_l=2.4197e-08, tfirst=2.3078e-07, tlast=1.399e-06, pk1a=0.012241, pk2a=0.01229 and 35 more
   ctrl ss_hot: vs=0.9, tpd=1.7198e-08, td0=1.1834e-07, td1=3.1346e-07, trun=3.3242e-07, pgmax=2.2026e-05, tpgr=2.4828e-06, tpgf=4.0465e-06, tpdrise=5.6645e-06, tpgoff=5.6878e-06, iavg=-2.5416e-06, iidle=-1.2423e-09, clkd_first_ns=101.14, run_cycles=2, pg_rise_cycles=4, pg_fall_cycles=4, pg_glitch=0, run_delay_ns=18.962, pg_delay_ns=23.003, pg_pd_ns=23.234, iin_ua=2.5416, iidle_na=1.2423
   ctrl ss_hot_swap: vs=0.9, tpd=1.7198e-08, td0=1.1832e-07, td1=3.1343e-07, trun=3.3239e-07, pgmax=2.3323e-05, tpgr=2.4828e-06, tpgf=4.0465e-06, tpdrise=5.6645e-06, tpgoff=5.6879e-06, iavg=-2.5465e-06, iidle=-1.2421e-09, clkd_first_ns=101.12, run_cycles=2, pg_rise_cycles=4, pg_fall_cycles=4, pg_glitch=0, run_delay_ns=18.951, pg_delay_ns=23.123, pg_pd_ns=23.349, iin_ua=2.5465, iidle_na=1.2421
   ctrl ff_cold: vs=1.1, tpd=1.7199e-08, td0=1.0812e-07, td1=3.0325e-07, trun=3.0566e-07, pgmax=0.00012637, tpgr=2.4525e-06, tpgf=4.0134e-06, tpdrise=5.6645e-06, tpgoff=5.6677e-06, iavg=-3.5233e-06, iidle=-1.416e-09, clkd_first_ns=90.924, run_cycles=2, pg_rise_cycles=4, pg_fall_cycles=4, pg_glitch=0, run_delay_ns=2.4118, pg_delay_ns=2.7981, pg_pd_ns=3.171, iin_ua=3.5233, iidle_na=1.416
   ctrl ff_cold_swap: vs=1.1, tpd=1.7199e-08, td0=1.0813e-07, td1=3.0325e-07, trun=3.0567e-07, pgmax=0.00011975, tpgr=2.4525e-06, tpgf=4.0135e-06, tpdrise=5.6645e-06, tpgoff=5.6677e-06, iavg=-3.5268e-06, iidle=-1.4172e-09, clkd_first_ns=90.926, run_cycles=2, pg_rise_cycles=4, pg_fall_cycles=4, pg_glitch=0, run_delay_ns=2.4141, pg_delay_ns=2.8463, pg_pd_ns=3.163, iin_ua=3.5268, iidle_na=1.4172
