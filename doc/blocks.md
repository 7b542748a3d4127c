Block bench record
==================

Written by benches/blocks/run.py (make blocks) from the block benches, on the schematic.
Each table gives one bench's printed figures at the corners it was run at.
These benches were not run for this record: trimdac, linearity_channel.

frontend
--------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| xpxn_gain | 1.783 | 1.873 | 1.665 |
| xpxn_square_pct | 0.09209 | 0.9242 | -0.3244 |
| pole_inamp_hz | 2.093e+09 | 4.833e+08 | 3.349e+09 |
| pole_polinv_hz | 1.268e+09 | 3.208e+08 | 2.154e+09 |
| pole_adder_hz | 1.452e+09 | 4.003e+08 | 2.578e+09 |
| pole_tia_hz | 1.247e+09 | 7.476e+08 | 1.593e+09 |
| pole_outbuf_hz | 5.839e+08 | 3.818e+08 | 8.225e+08 |
| m_squarer_p_mv | 705 | 783.4 | 495.6 |
| m_squarer_n_mv | 637.6 | 615.3 | 621.3 |
| m_adder_n_mv | 816.1 | 773.5 | 815.9 |
| m_adder_p_mv | 568.6 | 693.6 | 360.5 |
| m_inamp_n_mv | 595.4 | 588.9 | 592.5 |
| m_inamp_p_mv | 797.9 | 888.5 | 574.9 |
| m_tia_n_mv | 293.7 | 281.4 | 462 |
| m_tia_p_mv | 1070 | 1192 | 676.9 |
| m_sink_mv | 305 | 235.2 | 567.7 |
| m_follower_mv | 1253 | 1286 | 1152 |
| m_bias_source_mv | 145.2 | 148.1 | 95.61 |
| l_offset_mv | 21.31 | 33.6 | 8.7 |

tia
---

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| delta_ls_v | 0.3659 | 0.3634 | 0.2833 |
| in_offset_mv | 14.02 | 6.375 | 13.66 |
| tia_current_ua | 433.2 | 185.5 | 1104 |
| power_mw | 1.559 | 0.6344 | 4.173 |
| in_excursion_mv | 49.09 | 102.5 | 39.65 |
| out_swing_mv | 227.8 | 192 | 187.1 |
| loop_gain | 5.752 | 3.964 | 3.141 |
| fc | 7.612e+08 | 3.193e+08 | 9.685e+08 |
| phc | -114.2 | -106.2 | -99.25 |
| unity_mhz | 761.2 | 319.3 | 968.5 |
| phase_margin_deg | 65.83 | 73.78 | 80.75 |
| f3 | 1.136e+09 | 5.611e+08 | 1.497e+09 |
| transimpedance_ohm | 1709 | 1312 | 1399 |
| bw_mhz | 1136 | 561.1 | 1497 |
| peaking_db | 0.861 | 0.5627 | 0.4219 |

outbuf
------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| current_ua | 290.3 | 135.4 | 701.4 |
| both_ma | 0.5805 | 0.2709 | 1.403 |
| vsg_v | 0.9241 | 1.011 | 0.8171 |
| vdd_minus_vc_v | 0.9233 | 0.9265 | 0.8871 |
| out_below_vdd_v | 0.3685 | 0.2861 | 0.4249 |
| fp | 5.445e+08 | 3.587e+08 | 7.557e+08 |
| gain_lf | 0.9388 | 0.9541 | 0.8985 |
| pole_mhz | 544.5 | 358.7 | 755.7 |
| peak_vsd_mv | 260.5 | 176.6 | 321.6 |
| vsd_margin_mv | 156.9 | 103.8 | 158.3 |
| peak_current_ua | 279.4 | 128.8 | 679.8 |

bias
----

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_ns | 28.75 | 31.25 | 2.75 |
| nb_current_ua | 2.597 | 2.247 | 2.968 |
| rls_current_ua | 168 | 151.8 | 180.9 |
| sink_error_pct | -0.005671 | -0.473 | 2.053 |
| unit_current_ua | 27.44 | 3.95 | 89.22 |
| pb_error_pct | -0.5383 | 222.4 | -26.08 |
| bias_current_ua | 514.3 | 156.7 | 1462 |
| nls_v | 0.8776 | 0.9248 | 0.8295 |
| pb_v | 0.807 | 0.6484 | 0.9915 |
| nb_v | 0.704 | 0.7361 | 0.6621 |

noise
-----

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| total_uv | 418 | 281.2 | 422.9 |
| squarer_n_flicker_pct | 15.28 | 2.676 | 32.87 |
| squarer_n_thermal_pct | 16.44 | 5.583 | 22.54 |
| squarer_p_flicker_pct | 0.4855 | 0.07974 | 0.9413 |
| squarer_p_thermal_pct | 15.43 | 4.204 | 23.12 |
| rest_pct | 52.35 | 87.46 | 20.52 |

linearity
---------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| netlists | 2 | 2 | 2 |
| squarer_pct | 1.411 | 1.39 | 0.2846 |
| core_pct | 2.463 | 6.87 | 0.1723 |
| adders_share_pct | 1.052 | 5.48 | -0.1123 |

wellbias
--------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_ns | 418.5 | 35.5 | 2.5 |
| settle_nw_ns | 4.5 | 4.5 | 2.5 |
| settle_vc_ns | 3.5 | 35.5 | 0.7 |
| settle_out_ns | 418.5 | 21.5 | -10.72 |
| vdd_minus_nw_v | 1.763e-07 | 2.98e-08 | 2.663e-06 |
| nw_current_ua | 0.0004262 | 9.839e-05 | 0.007337 |
| replica_current_ua | 26.68 | 3.491 | 88.63 |
| floor_current_ua | 3.082 | 2.554 | 3.819 |
| supply_current_ua | 6.193 | 3.342 | 7.146 |
| vc_v | 0.8767 | 0.7832 | 1.003 |
| g_v | 9.951e-08 | 0.0003337 | 1.41e-05 |
| loop_gain | 1.376e-14 | 3.362e-10 | 1.44e-10 |
| clamp_v | 0.424 | 0.4048 | 0.3608 |
| clamp_nw_current_ua | 0.1624 | 0.0008409 | 8.297 |

Crossings
=========

The short benches at the crossings of the supply, temperature and passive ranges:
ss_cold_rc_low is ss at 1.71 V and -20 C with low resistors and capacitors.
ff_hot_rc_high is ff at 1.71 V and 105 C with high resistors and capacitors.
tt_r_low is tt at 1.80 V and 27 C with low resistors and capacitors.
tt_r_high is tt at 1.80 V and 27 C with high resistors and capacitors.

tia
---

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| delta_ls_v | 0.3631 | 0.2739 | 0.3639 | 0.3678 |
| in_offset_mv | 6.308 | 13.63 | 13.89 | 14.14 |
| tia_current_ua | 233 | 671.2 | 460 | 413.6 |
| power_mw | 0.797 | 2.295 | 1.656 | 1.489 |
| in_excursion_mv | 95.64 | 46.8 | 47.11 | 51.16 |
| out_swing_mv | 123.2 | 252.9 | 192.7 | 261.2 |
| loop_gain | 3.236 | 3.53 | 5.596 | 5.852 |
| fc | 3.424e+08 | 7.564e+08 | 8.15e+08 | 7.189e+08 |
| phc | -100.1 | -98.65 | -115.5 | -112.2 |
| unity_mhz | 342.4 | 756.4 | 815 | 718.9 |
| phase_margin_deg | 79.9 | 81.35 | 64.47 | 67.84 |
| f3 | 6.681e+08 | 1.063e+09 | 1.264e+09 | 1.025e+09 |
| transimpedance_ohm | 807.9 | 1894 | 1443 | 1963 |
| bw_mhz | 668.1 | 1063 | 1264 | 1025 |
| peaking_db | 0.4757 | 0.2862 | 1.023 | 0.6706 |

outbuf
------

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| current_ua | 171.4 | 423.4 | 312.1 | 274.2 |
| both_ma | 0.3428 | 0.8468 | 0.6243 | 0.5484 |
| vsg_v | 1.029 | 0.7383 | 0.9317 | 0.9183 |
| vdd_minus_vc_v | 0.9265 | 0.7944 | 0.9233 | 0.9233 |
| out_below_vdd_v | 0.2683 | 0.3739 | 0.3608 | 0.3743 |
| fp | 4.161e+08 | 5.736e+08 | 5.67e+08 | 5.271e+08 |
| gain_lf | 0.9496 | 0.9097 | 0.9368 | 0.9403 |
| pole_mhz | 416.1 | 573.6 | 567 | 527.1 |
| peak_vsd_mv | 159.4 | 269.3 | 253.1 | 266.2 |
| vsd_margin_mv | 80.47 | 134.2 | 146.7 | 164.8 |
| peak_current_ua | 162.7 | 408.6 | 300.3 | 263.9 |

bias
----

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| settle_ns | 23.25 | 41.75 | 15.25 | 51.75 |
| nb_current_ua | 2.916 | 1.963 | 2.988 | 2.309 |
| rls_current_ua | 199.6 | 123.1 | 195 | 148.2 |
| sink_error_pct | -0.5433 | 1.542 | -0.1044 | 0.07368 |
| unit_current_ua | 4.37 | 53.11 | 27.57 | 27.35 |
| pb_error_pct | 268.7 | -25.04 | 6.451 | -5.737 |
| bias_current_ua | 189.1 | 878.2 | 533.2 | 500.5 |
| nls_v | 0.9521 | 0.7903 | 0.8932 | 0.8653 |
| pb_v | 0.6349 | 0.8575 | 0.8017 | 0.8111 |
| nb_v | 0.755 | 0.6259 | 0.7155 | 0.6949 |

frontend
--------

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| xpxn_gain | 1.873 | 1.684 | 1.783 | 1.783 |
| xpxn_square_pct | 0.9326 | 1.028 | 0.0925 | 0.09181 |
| pole_inamp_hz | 4.826e+08 | 2.71e+09 | 2.093e+09 | 2.092e+09 |
| pole_polinv_hz | 3.197e+08 | 1.666e+09 | 1.271e+09 | 1.265e+09 |
| pole_adder_hz | 4.058e+08 | 1.968e+09 | 1.453e+09 | 1.45e+09 |
| pole_tia_hz | 1.255e+09 | 1.156e+09 | 1.395e+09 | 1.124e+09 |
| pole_outbuf_hz | 4.448e+08 | 6.202e+08 | 6.089e+08 | 5.642e+08 |
| m_squarer_p_mv | 785.1 | 475.6 | 705.5 | 704.7 |
| m_squarer_n_mv | 617.2 | 592.7 | 638.2 | 636.9 |
| m_adder_n_mv | 773.4 | 783.6 | 816.1 | 816.1 |
| m_adder_p_mv | 693.8 | 341 | 568.7 | 568.6 |
| m_inamp_n_mv | 589.1 | 557.5 | 595.4 | 595.4 |
| m_inamp_p_mv | 888.4 | 558.9 | 797.9 | 797.9 |
| m_tia_n_mv | 299.5 | 413.3 | 303.4 | 284.5 |
| m_tia_p_mv | 1174 | 675.5 | 1061 | 1079 |
| m_sink_mv | 238 | 487.8 | 305.8 | 302.6 |
| m_follower_mv | 1271 | 1092 | 1239 | 1266 |
| m_bias_source_mv | 146.1 | 76.19 | 151 | 137.5 |
| l_offset_mv | 31.86 | 12.08 | 20.87 | 21.72 |

wellbias
--------

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| settle_ns | 27.5 | 719.5 | 404.5 | 452.5 |
| settle_nw_ns | 4.5 | 3.5 | 4.5 | 4.5 |
| settle_vc_ns | 27.5 | 2.5 | 2.5 | 4.5 |
| settle_out_ns | 15.5 | 719.5 | 404.5 | 452.5 |
| vdd_minus_nw_v | 8.606e-07 | 2.836e-06 | 1.71e-07 | 1.787e-07 |
| nw_current_ua | 0.0001756 | 0.007137 | 0.0004153 | 0.0004351 |
| replica_current_ua | 3.499 | 52.74 | 26.68 | 26.68 |
| floor_current_ua | 3.409 | 2.611 | 3.615 | 2.708 |
| supply_current_ua | 6.708 | 4.845 | 7.231 | 5.457 |
| vc_v | 0.783 | 0.9156 | 0.8767 | 0.8767 |
| g_v | 0.3975 | 1.473e-05 | 8.15e-08 | 2.872e-07 |
| loop_gain | 2.636e-06 | 1.795e-10 | 1.569e-14 | 1.279e-14 |
| clamp_v | 0.404 | 0.3357 | 0.4239 | 0.4241 |
| clamp_nw_current_ua | 0.0008175 | 5.025 | 0.1615 | 0.1628 |
