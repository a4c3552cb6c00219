Crossings
=========

Before the corners count as closed, the shortest bench of each block, the comparator bench and
the modulator at 0.45 V and 1.35 V run once at five crossings of process, supply, temperature and passives,
outside CI. The crossings are set in their own configuration, crossings/abbdsm_crossings.toml,
with the bench levels of the four sign-off corners, and ``make crossings`` runs them four
simulations at a time, printing every figure into build/crossings.log.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdda
     - Temperature
     - Passives
     - Stresses
   * - fast_cold
     - ff
     - 1.98 V
     - -40 C
     - low
     - shortest gaps, comparator kickback
   * - fast_hot_low_supply
     - ff
     - 1.62 V
     - 85 C
     - low
     - leakage with least headroom
   * - slow_cold_high_supply
     - ss
     - 1.98 V
     - -40 C
     - high
     - switch charge, gate stress
   * - slow_low_passives
     - ss
     - 1.62 V
     - 85 C
     - low
     - nulling zero, Rz gm2 under 1
   * - fast_high_passives
     - ff
     - 1.98 V
     - -40 C
     - high
     - settling with large caps

Results
-------

The figures below come from one run of ``make crossings JOBS=2`` at commit c15ec81, on the
schematic (no block drawn yet) with junction areas and estimated wire loads, in ngspice 45
with sky130A. The run took 6029 s of CPU and 51 minutes on two cores, with ten modulator
runs of 7 to 11 minutes each.

Every row was met at every crossing. The modulator error at 1.35 V at fast_hot_low_supply,
0.0099, is the largest, and it does not measure the circuit: in that run the wake latches of
the phase generator were lost three times (rstb fell at 78, 115 and 152 us), a numerical
effect of the 1 ns trapezoidal step described in the note on simulation accuracy. At
slow_low_passives and 0.45 V they were lost once, at 16 us, before the weighted bits. The
other eight modulator runs kept them.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - fast_cold
     - fast_hot_low_supply
     - slow_cold_high_supply
     - slow_low_passives
     - fast_high_passives
   * - pm_int1 (deg)
     - at least 55
     - 72.9
     - 70.8
     - 78.3
     - 66.6
     - 81.4
   * - pm_int2 (deg)
     - at least 55
     - 69.4
     - 67.3
     - 72.7
     - 64.3
     - 75.6
   * - settle_int1 (ns)
     - at most 450
     - 192
     - 268
     - 200
     - 248
     - 171
   * - switch_tau (ns)
     - at most 40
     - 2.06
     - 3.04
     - 3.66
     - 4.27
     - 2.63
   * - peak_source
     - at least 5
     - 62.3
     - 30.5
     - 56.1
     - 30.8
     - 62.3
   * - peak_sink
     - at least 5
     - 23.0
     - 8.58
     - 34.6
     - 15.1
     - 23.0
   * - noise_ota1 (uV)
     - at most 5
     - 3.03
     - 3.58
     - 2.97
     - 3.51
     - 3.04
   * - wake1_first_p1 (periods)
     - 1.0 to 2.03
     - 1.101
     - 1.102
     - 1.102
     - 1.103
     - 1.101
   * - wake2_first_p1 (periods)
     - 1.0 to 2.03
     - 1.701
     - 1.702
     - 1.702
     - 1.703
     - 1.701
   * - wake_y1_start (mV)
     - at most 5
     - 2.94
     - 0.48
     - 1.54
     - 0.97
     - 2.66
   * - wake_y2_start (mV)
     - at most 5
     - 1.39
     - 2.95
     - 0.43
     - 0.72
     - 0.86
   * - bs_en_low (V)
     - at most 0.1
     - 0.0000
     - 0.0002
     - 0.0001
     - 0.0003
     - 0.0000
   * - mod.err at 0.45 V
     - at most 0.02
     - 0.0017
     - 0.0010
     - 0.0007
     - 0.0000
     - 0.0019
   * - mod.err at 1.35 V
     - at most 0.02
     - 0.0005
     - 0.0099
     - 0.0002
     - 0.0019
     - 0.0000

The phase margins are the worst of six: each integrator frozen in p1 and in p2, with out at
0.5, 0.9 and 1.33 V. The lowest, at slow_low_passives, are 66.6 deg for integrator 1 and
64.3 deg for integrator 2, above 55 deg, so the nulling resistor need not track 1/gm2.

The op-amp outputs jump by 0.65 to 0.91 V when the integrators leave reset, at every
crossing, and are back within 3 mV of vcm at the end of the first p1 (see the design note on
the output kick at the end of reset). ota1_offset and ota_headroom were not run at the
crossings.

Every figure
------------

The lines below are the figures as ``make crossings`` printed them, one bench and crossing a
line, wrapped.

.. code-block:: text

   int1_loop fast_cold:
       out_v_p1_500mv=0.49936, ugf_p1_500mv=9.374e+06, phase_p1_500mv=-105.8,
       pm_deg_p1_500mv=74.204, out_v_p1_900mv=0.8992, ugf_p1_900mv=9.3812e+06,
       phase_p1_900mv=-106.08, pm_deg_p1_900mv=73.921, out_v_p1_1330mv=1.329,
       ugf_p1_1330mv=9.3746e+06, phase_p1_1330mv=-106.25, pm_deg_p1_1330mv=73.75,
       out_v_p2_500mv=0.49936, ugf_p2_500mv=7.9964e+06, phase_p2_500mv=-106.75,
       pm_deg_p2_500mv=73.251, out_v_p2_900mv=0.8992, ugf_p2_900mv=8.0027e+06,
       phase_p2_900mv=-106.99, pm_deg_p2_900mv=73.009, out_v_p2_1330mv=1.329,
       ugf_p2_1330mv=7.9965e+06, phase_p2_1330mv=-107.14, pm_deg_p2_1330mv=72.855,
       pm_deg=72.855
   int1_loop fast_hot_low_supply:
       out_v_p1_500mv=0.49631, ugf_p1_500mv=6.4677e+06, phase_p1_500mv=-108.28,
       pm_deg_p1_500mv=71.722, out_v_p1_900mv=0.89584, ugf_p1_900mv=6.4612e+06,
       phase_p1_900mv=-108.74, pm_deg_p1_900mv=71.26, out_v_p1_1330mv=1.3253,
       ugf_p1_1330mv=6.3821e+06, phase_p1_1330mv=-109.22, pm_deg_p1_1330mv=70.778,
       out_v_p2_500mv=0.49631, ugf_p2_500mv=5.527e+06, phase_p2_500mv=-108.28,
       pm_deg_p2_500mv=71.72, out_v_p2_900mv=0.89584, ugf_p2_900mv=5.5216e+06,
       phase_p2_900mv=-108.72, pm_deg_p2_900mv=71.282, out_v_p2_1330mv=1.3253,
       ugf_p2_1330mv=5.4529e+06, phase_p2_1330mv=-109.12, pm_deg_p2_1330mv=70.884,
       pm_deg=70.778
   int1_loop slow_cold_high_supply:
       out_v_p1_500mv=0.49923, ugf_p1_500mv=8.6045e+06, phase_p1_500mv=-99.919,
       pm_deg_p1_500mv=80.081, out_v_p1_900mv=0.89912, ugf_p1_900mv=8.631e+06,
       phase_p1_900mv=-99.652, pm_deg_p1_900mv=80.348, out_v_p1_1330mv=1.329,
       ugf_p1_1330mv=8.6625e+06, phase_p1_1330mv=-99.047, pm_deg_p1_1330mv=80.954,
       out_v_p2_500mv=0.49923, ugf_p2_500mv=7.2491e+06, phase_p2_500mv=-101.68,
       pm_deg_p2_500mv=78.315, out_v_p2_900mv=0.89912, ugf_p2_900mv=7.2701e+06,
       phase_p2_900mv=-101.39, pm_deg_p2_900mv=78.613, out_v_p2_1330mv=1.329,
       ugf_p2_1330mv=7.2943e+06, phase_p2_1330mv=-100.73, pm_deg_p2_1330mv=79.267,
       pm_deg=78.315
   int1_loop slow_low_passives:
       out_v_p1_500mv=0.49828, ugf_p1_500mv=7.1262e+06, phase_p1_500mv=-113.33,
       pm_deg_p1_500mv=66.668, out_v_p1_900mv=0.8981, ugf_p1_900mv=7.1346e+06,
       phase_p1_900mv=-113.31, pm_deg_p1_900mv=66.686, out_v_p1_1330mv=1.3279,
       ugf_p1_1330mv=7.1185e+06, phase_p1_1330mv=-112.88, pm_deg_p1_1330mv=67.124,
       out_v_p2_500mv=0.49828, ugf_p2_500mv=6.1096e+06, phase_p2_500mv=-113.35,
       pm_deg_p2_500mv=66.65, out_v_p2_900mv=0.8981, ugf_p2_900mv=6.1181e+06,
       phase_p2_900mv=-113.29, pm_deg_p2_900mv=66.708, out_v_p2_1330mv=1.3279,
       ugf_p2_1330mv=6.101e+06, phase_p2_1330mv=-112.81, pm_deg_p2_1330mv=67.189, pm_deg=66.65
   int1_loop fast_high_passives:
       out_v_p1_500mv=0.49936, ugf_p1_500mv=8.3072e+06, phase_p1_500mv=-96.369,
       pm_deg_p1_500mv=83.631, out_v_p1_900mv=0.8992, ugf_p1_900mv=8.3113e+06,
       phase_p1_900mv=-96.644, pm_deg_p1_900mv=83.356, out_v_p1_1330mv=1.329,
       ugf_p1_1330mv=8.3038e+06, phase_p1_1330mv=-96.816, pm_deg_p1_1330mv=83.184,
       out_v_p2_500mv=0.49936, ugf_p2_500mv=6.9789e+06, phase_p2_500mv=-98.251,
       pm_deg_p2_500mv=81.749, out_v_p2_900mv=0.8992, ugf_p2_900mv=6.9828e+06,
       phase_p2_900mv=-98.493, pm_deg_p2_900mv=81.507, out_v_p2_1330mv=1.329,
       ugf_p2_1330mv=6.9768e+06, phase_p2_1330mv=-98.644, pm_deg_p2_1330mv=81.356,
       pm_deg=81.356
   int2_loop fast_cold:
       out_v_p1_500mv=0.49991, ugf_p1_500mv=4.9672e+06, phase_p1_500mv=-109.8,
       pm_deg_p1_500mv=70.204, out_v_p1_900mv=0.89973, ugf_p1_900mv=4.9658e+06,
       phase_p1_900mv=-110.2, pm_deg_p1_900mv=69.796, out_v_p1_1330mv=1.3295,
       ugf_p1_1330mv=4.9543e+06, phase_p1_1330mv=-110.59, pm_deg_p1_1330mv=69.405,
       out_v_p2_500mv=0.49991, ugf_p2_500mv=4.0509e+06, phase_p2_500mv=-108.71,
       pm_deg_p2_500mv=71.293, out_v_p2_900mv=0.89973, ugf_p2_900mv=4.0497e+06,
       phase_p2_900mv=-109.07, pm_deg_p2_900mv=70.933, out_v_p2_1330mv=1.3295,
       ugf_p2_1330mv=4.0391e+06, phase_p2_1330mv=-109.4, pm_deg_p2_1330mv=70.601, pm_deg=69.405
   int2_loop fast_hot_low_supply:
       out_v_p1_500mv=0.49967, ugf_p1_500mv=3.6563e+06, phase_p1_500mv=-111.31,
       pm_deg_p1_500mv=68.691, out_v_p1_900mv=0.89923, ugf_p1_900mv=3.6478e+06,
       phase_p1_900mv=-111.92, pm_deg_p1_900mv=68.085, out_v_p1_1330mv=1.3287,
       ugf_p1_1330mv=3.5974e+06, phase_p1_1330mv=-112.66, pm_deg_p1_1330mv=67.344,
       out_v_p2_500mv=0.49967, ugf_p2_500mv=2.9948e+06, phase_p2_500mv=-109.72,
       pm_deg_p2_500mv=70.277, out_v_p2_900mv=0.89923, ugf_p2_900mv=2.9874e+06,
       phase_p2_900mv=-110.25, pm_deg_p2_900mv=69.748, out_v_p2_1330mv=1.3287,
       ugf_p2_1330mv=2.9448e+06, phase_p2_1330mv=-110.83, pm_deg_p2_1330mv=69.171,
       pm_deg=67.344
   int2_loop slow_cold_high_supply:
       out_v_p1_500mv=0.49969, ugf_p1_500mv=4.5001e+06, phase_p1_500mv=-107.34,
       pm_deg_p1_500mv=72.656, out_v_p1_900mv=0.89955, ugf_p1_900mv=4.5063e+06,
       phase_p1_900mv=-107.32, pm_deg_p1_900mv=72.68, out_v_p1_1330mv=1.3294,
       ugf_p1_1330mv=4.5108e+06, phase_p1_1330mv=-106.95, pm_deg_p1_1330mv=73.053,
       out_v_p2_500mv=0.49969, ugf_p2_500mv=3.6146e+06, phase_p2_500mv=-106.53,
       pm_deg_p2_500mv=73.473, out_v_p2_900mv=0.89955, ugf_p2_900mv=3.6187e+06,
       phase_p2_900mv=-106.51, pm_deg_p2_900mv=73.494, out_v_p2_1330mv=1.3294,
       ugf_p2_1330mv=3.62e+06, phase_p2_1330mv=-106.16, pm_deg_p2_1330mv=73.837, pm_deg=72.656
   int2_loop slow_low_passives:
       out_v_p1_500mv=0.4993, ugf_p1_500mv=3.8507e+06, phase_p1_500mv=-115.44,
       pm_deg_p1_500mv=64.565, out_v_p1_900mv=0.89909, ugf_p1_900mv=3.8504e+06,
       phase_p1_900mv=-115.72, pm_deg_p1_900mv=64.284, out_v_p1_1330mv=1.3289,
       ugf_p1_1330mv=3.834e+06, phase_p1_1330mv=-115.55, pm_deg_p1_1330mv=64.454,
       out_v_p2_500mv=0.4993, ugf_p2_500mv=3.1569e+06, phase_p2_500mv=-113.5,
       pm_deg_p2_500mv=66.499, out_v_p2_900mv=0.89909, ugf_p2_900mv=3.1559e+06,
       phase_p2_900mv=-113.74, pm_deg_p2_900mv=66.255, out_v_p2_1330mv=1.3289,
       ugf_p2_1330mv=3.1407e+06, phase_p2_1330mv=-113.55, pm_deg_p2_1330mv=66.446,
       pm_deg=64.284
   int2_loop fast_high_passives:
       out_v_p1_500mv=0.49991, ugf_p1_500mv=4.3638e+06, phase_p1_500mv=-103.59,
       pm_deg_p1_500mv=76.407, out_v_p1_900mv=0.89973, ugf_p1_900mv=4.3604e+06,
       phase_p1_900mv=-104.02, pm_deg_p1_900mv=75.98, out_v_p1_1330mv=1.3295,
       ugf_p1_1330mv=4.3481e+06, phase_p1_1330mv=-104.43, pm_deg_p1_1330mv=75.568,
       out_v_p2_500mv=0.49991, ugf_p2_500mv=3.4968e+06, phase_p2_500mv=-103.13,
       pm_deg_p2_500mv=76.875, out_v_p2_900mv=0.89973, ugf_p2_900mv=3.4946e+06,
       phase_p2_900mv=-103.5, pm_deg_p2_900mv=76.498, out_v_p2_1330mv=1.3295,
       ugf_p2_1330mv=3.4844e+06, phase_p2_1330mv=-103.85, pm_deg_p2_1330mv=76.151,
       pm_deg=75.568
   int1_settle fast_cold:
       step_rise_v=0.24945, step_fall_v=-0.25029, t_settle_rise_ns=185.71,
       t_settle_fall_ns=191.56, t_settle_ns=191.56
   int1_settle fast_hot_low_supply:
       step_rise_v=0.24824, step_fall_v=-0.25102, t_settle_rise_ns=268.08,
       t_settle_fall_ns=261.98, t_settle_ns=268.08
   int1_settle slow_cold_high_supply:
       step_rise_v=0.2493, step_fall_v=-0.25052, t_settle_rise_ns=163.97,
       t_settle_fall_ns=199.8, t_settle_ns=199.8
   int1_settle slow_low_passives:
       step_rise_v=0.24904, step_fall_v=-0.25068, t_settle_rise_ns=247.47,
       t_settle_fall_ns=248.49, t_settle_ns=248.49
   int1_settle fast_high_passives:
       step_rise_v=0.2497, step_fall_v=-0.25005, t_settle_rise_ns=171.15,
       t_settle_fall_ns=168.6, t_settle_ns=171.15
   sw_ron fast_cold:
       cs1_pf=0.92435, ron_vin_kohm=1.2236, ron_worst_kohm=1.2246, tau_ns=2.0563
   sw_ron fast_hot_low_supply:
       cs1_pf=0.92579, ron_vin_kohm=2.0715, ron_worst_kohm=2.2878, tau_ns=3.0438
   sw_ron slow_cold_high_supply:
       cs1_pf=1.1796, ron_vin_kohm=2.1047, ron_worst_kohm=2.1047, tau_ns=3.6624
   sw_ron slow_low_passives:
       cs1_pf=0.92649, ron_vin_kohm=3.5957, ron_worst_kohm=3.6071, tau_ns=4.2684
   sw_ron fast_high_passives:
       cs1_pf=1.1834, ron_vin_kohm=1.2236, ron_worst_kohm=1.2246, tau_ns=2.6327
   ota1_drive fast_cold:
       out_rest_v=0.8992, iq_ua=65.945, iout_up_ua=4111.2, iout_down_ua=-1516.5,
       source_ratio=62.342, sink_ratio=22.997
   ota1_drive fast_hot_low_supply:
       out_rest_v=0.89584, iq_ua=67.464, iout_up_ua=2058.1, iout_down_ua=-579.09,
       source_ratio=30.506, sink_ratio=8.5837
   ota1_drive slow_cold_high_supply:
       out_rest_v=0.89912, iq_ua=53.442, iout_up_ua=2995.7, iout_down_ua=-1848.9,
       source_ratio=56.056, sink_ratio=34.597
   ota1_drive slow_low_passives:
       out_rest_v=0.8981, iq_ua=53.565, iout_up_ua=1647.1, iout_down_ua=-810.93,
       source_ratio=30.75, sink_ratio=15.139
   ota1_drive fast_high_passives:
       out_rest_v=0.8992, iq_ua=65.945, iout_up_ua=4111.2, iout_down_ua=-1516.5,
       source_ratio=62.342, sink_ratio=22.997
   ota1_noise fast_cold:
       out_v=0.8992, vn_uv=3.0345
   ota1_noise fast_hot_low_supply:
       out_v=0.89584, vn_uv=3.5753
   ota1_noise slow_cold_high_supply:
       out_v=0.89912, vn_uv=2.9708
   ota1_noise slow_low_passives:
       out_v=0.8981, vn_uv=3.5101
   ota1_noise fast_high_passives:
       out_v=0.8992, vn_uv=3.0361
   en_off_on fast_cold:
       wake1_p1_periods=1.1013, wake1_y1_mv=2.9361, wake1_y2_mv=1.3908,
       wake1_y1_kick_mv=745.04, wake1_y2_kick_mv=871.7, wake2_p1_periods=1.7013,
       wake2_y1_mv=2.6738, wake2_y2_mv=0.9809, wake2_y1_kick_mv=914.26, wake2_y2_kick_mv=820,
       y1_start_mv=2.9361, y2_start_mv=1.3908, y1_kick_mv=914.26, y2_kick_mv=871.7,
       bs_en_low_v=0
   en_off_on fast_hot_low_supply:
       wake1_p1_periods=1.1015, wake1_y1_mv=0.4796, wake1_y2_mv=2.7818,
       wake1_y1_kick_mv=668.82, wake1_y2_kick_mv=653.82, wake2_p1_periods=1.7015,
       wake2_y1_mv=0.4787, wake2_y2_mv=2.9536, wake2_y1_kick_mv=660.72,
       wake2_y2_kick_mv=644.89, y1_start_mv=0.4796, y2_start_mv=2.9536, y1_kick_mv=668.82,
       y2_kick_mv=653.82, bs_en_low_v=0.0002
   en_off_on slow_cold_high_supply:
       wake1_p1_periods=1.1015, wake1_y1_mv=1.5411, wake1_y2_mv=0.3788,
       wake1_y1_kick_mv=714.75, wake1_y2_kick_mv=838.37, wake2_p1_periods=1.7015,
       wake2_y1_mv=1.5413, wake2_y2_mv=0.4336, wake2_y1_kick_mv=832.19,
       wake2_y2_kick_mv=876.73, y1_start_mv=1.5413, y2_start_mv=0.4336, y1_kick_mv=832.19,
       y2_kick_mv=876.73, bs_en_low_v=0.0001
   en_off_on slow_low_passives:
       wake1_p1_periods=1.1029, wake1_y1_mv=0.9693, wake1_y2_mv=0.7151,
       wake1_y1_kick_mv=668.79, wake1_y2_kick_mv=676.69, wake2_p1_periods=1.7029,
       wake2_y1_mv=0.9687, wake2_y2_mv=0.542, wake2_y1_kick_mv=678.69, wake2_y2_kick_mv=674.38,
       y1_start_mv=0.9693, y2_start_mv=0.7151, y1_kick_mv=678.69, y2_kick_mv=676.69,
       bs_en_low_v=0.0003
   en_off_on fast_high_passives:
       wake1_p1_periods=1.1013, wake1_y1_mv=2.4163, wake1_y2_mv=0.736, wake1_y1_kick_mv=693.4,
       wake1_y2_kick_mv=844.4, wake2_p1_periods=1.7011, wake2_y1_mv=2.6611, wake2_y2_mv=0.8577,
       wake2_y1_kick_mv=870.58, wake2_y2_kick_mv=899.55, y1_start_mv=2.6611,
       y2_start_mv=0.8577, y1_kick_mv=870.58, y2_kick_mv=899.55, bs_en_low_v=0
   mod fast_cold v_in=0.45:
       bs_before_en=6.0358e-08, y1_peak=1.6482, y1_low=0.4147, y2_peak=1.725, y2_low=0.26288,
       ivdda=-0.00011049, ivdda_ua=110.49, bits=160, vin_v=0.45, mean=0.048317, err=0.001683
   mod fast_cold v_in=1.35:
       bs_before_en=6.0358e-08, y1_peak=1.6326, y1_low=0.49593, y2_peak=1.7593, y2_low=0.79606,
       ivdda=-0.00010107, ivdda_ua=101.07, bits=160, vin_v=1.35, mean=0.94952, err=0.000481
   mod fast_hot_low_supply v_in=0.45:
       bs_before_en=4.3242e-05, y1_peak=1.5657, y1_low=0.4291, y2_peak=1.5335, y2_low=0.29592,
       ivdda=-0.00011771, ivdda_ua=117.71, bits=160, vin_v=0.45, mean=0.049038, err=0.000962
   mod fast_hot_low_supply v_in=1.35:
       bs_before_en=4.3242e-05, y1_peak=1.5746, y1_low=0.568, y2_peak=1.5247, y2_low=0.80391,
       ivdda=-0.00010175, ivdda_ua=101.75, bits=160, vin_v=1.35, mean=0.94014, err=0.009856
   mod slow_cold_high_supply v_in=0.45:
       bs_before_en=3.8499e-09, y1_peak=1.6143, y1_low=0.42762, y2_peak=1.726, y2_low=0.31028,
       ivdda=-8.4909e-05, ivdda_ua=84.909, bits=160, vin_v=0.45, mean=0.049279, err=0.000721
   mod slow_cold_high_supply v_in=1.35:
       bs_before_en=3.8499e-09, y1_peak=1.6148, y1_low=0.59212, y2_peak=1.7271, y2_low=0.79147,
       ivdda=-8.1461e-05, ivdda_ua=81.461, bits=160, vin_v=1.35, mean=0.94976, err=0.00024
   mod slow_low_passives v_in=0.45:
       bs_before_en=1.1329e-06, y1_peak=1.569, y1_low=0.42617, y2_peak=1.5613, y2_low=0.4104,
       ivdda=-8.6175e-05, ivdda_ua=86.175, bits=160, vin_v=0.45, mean=0.05, err=0
   mod slow_low_passives v_in=1.35:
       bs_before_en=1.1329e-06, y1_peak=1.5685, y1_low=0.56023, y2_peak=1.5461, y2_low=0.81106,
       ivdda=-8.1445e-05, ivdda_ua=81.445, bits=160, vin_v=1.35, mean=0.94808, err=0.001923
   mod fast_high_passives v_in=0.45:
       bs_before_en=6.0358e-08, y1_peak=1.5961, y1_low=0.42627, y2_peak=1.816, y2_low=0.33642,
       ivdda=-0.00011048, ivdda_ua=110.48, bits=160, vin_v=0.45, mean=0.048077, err=0.001923
   mod fast_high_passives v_in=1.35:
       bs_before_en=6.0358e-08, y1_peak=1.5907, y1_low=0.45346, y2_peak=1.7717, y2_low=0.77046,
       ivdda=-0.00010095, ivdda_ua=100.95, bits=160, vin_v=1.35, mean=0.95, err=0

Wake bench at a 0.2 ns step, drawn integrators
----------------------------------------------

After the integrators were drawn, p1e was held high through reset (design note on the sampling
plate in reset) and the wake bench moved to a 0.2 ns maximum step, since at 1 ns the wake
latches were lost at fast_hot_low_supply (design review, finding V2). The wake bench alone was
then run again at the five crossings, with integ1 and integ2 extracted, by ``signoff sim
crossings/abbdsm_crossings.toml en_off_on -j 3`` on the phase generator, wake bench and drawn
cells of the commit that adds this section. Every wake row was met.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - fast_cold
     - fast_hot_low_supply
     - slow_cold_high_supply
     - slow_low_passives
     - fast_high_passives
   * - wake1_p1_periods
     - 1.0 to 2.03
     - 1.1013
     - 1.1023
     - 1.1019
     - 1.1035
     - 1.1013
   * - wake2_p1_periods
     - 1.0 to 2.03
     - 1.7013
     - 1.7023
     - 1.7019
     - 1.7035
     - 1.7013
   * - y1_start_mv
     - at most 5
     - 0.81
     - 3.64
     - 1.39
     - 1.52
     - 0.91
   * - y2_start_mv
     - at most 5
     - 1.47
     - 2.10
     - 1.12
     - 1.49
     - 1.06
   * - y1_kick_mv
     - none
     - 531
     - 521
     - 585
     - 579
     - 546
   * - bs_en_low_v
     - at most 0.1
     - 0
     - 0.001
     - 0.0001
     - 0.0007
     - 0

The other benches were not run again at the crossings after the integrators were drawn.

Comparator with its preamplifier
--------------------------------

The comparator bench joined ``make crossings`` when the comparator gained its preamplifier
(design note on comparator offset). It was run alone at the five crossings by ``signoff sim
crossings/abbdsm_crossings.toml cmp_decide -j 3`` on the comparator of commit 1268ddf, on the
schematic. The decision time row was met at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - fast_cold
     - fast_hot_low_supply
     - slow_cold_high_supply
     - slow_low_passives
     - fast_high_passives
   * - trip_mv
     - none
     - 0.41
     - 0.00
     - 0.44
     - 0.10
     - 0.41
   * - hyst_mv
     - none
     - 0.00
     - -1.00
     - 0.00
     - -1.00
     - 0.00
   * - t_decide_ns
     - at most 20
     - 0.66
     - 1.45
     - 1.02
     - 2.50
     - 0.66

A hysteresis of -1.00 mV is one step of the bench's 1 mV grid. The modulator and the other
benches were not run again at the crossings with the preamplifier.

Phase generator timing
----------------------

The phase generator bench joined ``make crossings`` with the phase generator of the design note
on phase generator timing margins. It was run alone at the five crossings by ``signoff sim
crossings/abbdsm_crossings.toml phases_timing -j 2`` at commit 15752c4, with the clear latch of
the note on a short en low pulse, integ1 and integ2 extracted and the generator, the comparator
and the bias block from their netlists. Each run took 103 to 114 s on one core. Every row was
met at every crossing. The same command at commit ded25c8, before the clear latch, gave every
figure within 0.01 ns of these.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - fast_cold
     - fast_hot_low_supply
     - slow_cold_high_supply
     - slow_low_passives
     - fast_high_passives
   * - gap12_min_ns
     - at least 5
     - 7.48
     - 14.51
     - 9.78
     - 19.34
     - 7.48
   * - gap12_max_ns
     - at most 30
     - 7.48
     - 14.52
     - 9.79
     - 19.35
     - 7.48
   * - gap21_min_ns
     - at least 5
     - 8.00
     - 14.99
     - 9.92
     - 19.28
     - 8.00
   * - gap21_max_ns
     - at most 30
     - 8.00
     - 15.00
     - 9.94
     - 19.33
     - 8.00
   * - p1e_lead_ns
     - at least 3
     - 5.49
     - 10.46
     - 7.17
     - 13.91
     - 5.49
   * - p2_width_ns
     - none
     - 486.7
     - 475.2
     - 482.8
     - 467.0
     - 486.7
   * - race_ns
     - at least 3
     - 7.18
     - 14.08
     - 9.38
     - 18.71
     - 7.18

The least race margin is that of cmp_rstb against the p1 before it at every crossing. The
passives do not enter the generator, so fast_cold and fast_high_passives agree to within
0.005 ns. The other benches were not run again at the crossings with this generator.

Standby change and cheaper benches
----------------------------------

The phase generator, the comparator and both op-amps were then changed for standby current
(design note on standby current), the comparator bench was clocked by the generator's own p1 and
cmp_rstb gates, and the settling bench moved to KLU, reltol 1e-4 and a 5 ns step (design note on
simulation accuracy). ``signoff sim crossings/abbdsm_crossings.toml phases_timing cmp_decide
en_off_on int1_settle -j 8`` at commit daccbb4, with integ1 and integ2 extracted, met every row
at every crossing. It took 16 minutes of CPU for the 20 runs.

.. list-table::
   :header-rows: 1

   * - Figure
     - Row
     - fast_cold
     - fast_hot_low_supply
     - slow_cold_high_supply
     - slow_low_passives
     - fast_high_passives
   * - gap12_min_ns
     - at least 5
     - 7.48
     - 14.55
     - 9.77
     - 19.37
     - 7.48
   * - gap21_min_ns
     - at least 5
     - 7.94
     - 14.95
     - 9.85
     - 19.21
     - 7.94
   * - p1e_lead_ns
     - at least 3
     - 5.49
     - 10.47
     - 7.18
     - 13.93
     - 5.49
   * - race_ns
     - at least 3
     - 7.16
     - 14.06
     - 9.35
     - 18.67
     - 7.16
   * - t_decide_ns
     - at most 20
     - 0.67
     - 1.45
     - 1.02
     - 2.48
     - 0.67
   * - trip_mv
     - none
     - 0.31
     - 0.31
     - 0.31
     - 0.34
     - 0.31
   * - t_settle_ns
     - at most 450
     - 195.7
     - 277.0
     - 208.6
     - 254.3
     - 173.2
   * - y1_start_mv
     - at most 5
     - 1.11
     - 0.81
     - 1.50
     - 1.20
     - 1.19
   * - y2_start_mv
     - at most 5
     - 1.48
     - 2.41
     - 1.01
     - 1.67
     - 1.16
   * - standby_ua
     - none at the crossings
     - 0.086
     - 0.307
     - 0.036
     - 0.038
     - 0.086

The gaps and races are within 0.07 ns of the generator's figures above. The crossings
configuration has no standby row, so standby_ua is printed only. The modulator and the loop
benches were not run again at the crossings.
