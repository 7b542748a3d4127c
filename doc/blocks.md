Block bench record
==================

Written by benches/blocks/run.py (make blocks) from the block benches, on the schematic.
Each table gives one bench's printed figures at the corners it was run at.

frontend
--------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| pole_inamp_hz | 2.058e+09 | 4.689e+08 | 3.296e+09 |
| pole_polinv_hz | 1.245e+09 | 3.083e+08 | 2.134e+09 |
| pole_adder_hz | 1.259e+09 | 6.857e+08 | 2.328e+09 |
| pole_tia_hz | 9.206e+08 | 4.919e+08 | 1.147e+09 |
| pole_outbuf_hz | 5.848e+08 | 3.807e+08 | 8.251e+08 |
| m_squarer_p_mv | 621.2 | 765.9 | 379.1 |
| m_squarer_n_mv | 582.8 | 530.2 | 517.4 |
| m_adder_n_mv | 816.2 | 844.5 | 815.6 |
| m_adder_p_mv | 568.6 | 579.1 | 360.8 |
| m_inamp_n_mv | 595.3 | 588.5 | 592.5 |
| m_inamp_p_mv | 797.9 | 888.8 | 574.9 |
| m_tia_n_mv | 267.4 | 255.5 | 376.3 |
| m_tia_p_mv | 1095 | 1215 | 752.7 |
| m_sink_mv | 280.7 | 214.1 | 488.3 |
| m_follower_mv | 1236 | 1333 | 1104 |
| m_bias_source_mv | 162.6 | 100.2 | 146.5 |
| l_offset_mv | 24.95 | 46.19 | 19.68 |

tia
---

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| delta_ls_v | 0.3515 | 0.3236 | 0.3055 |
| in_offset_mv | 11.89 | -15.57 | 16.64 |
| tia_current_ua | 438 | 204.8 | 1098 |
| power_mw | 1.577 | 0.7006 | 4.151 |
| in_excursion_mv | 48.8 | 96.72 | 46.98 |
| out_swing_mv | 240.2 | 191.6 | 216.6 |
| loop_gain | 8.763 | 3.957 | 7.189 |
| fc | 7.078e+08 | 2.702e+08 | 9.712e+08 |
| phc | -115.9 | -103.5 | -107.8 |
| unity_mhz | 707.8 | 270.2 | 971.2 |
| phase_margin_deg | 64.09 | 76.5 | 72.22 |
| f3 | 9.502e+08 | 4.582e+08 | 1.255e+09 |
| transimpedance_ohm | 1800 | 1345 | 1619 |
| bw_mhz | 950.2 | 458.2 | 1255 |
| peaking_db | 0.3191 | 0.2401 | 0.002998 |

outbuf
------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| current_ua | 290.3 | 135 | 702 |
| both_ma | 0.5805 | 0.27 | 1.404 |
| vsg_v | 0.9241 | 1.011 | 0.8173 |
| vdd_minus_vc_v | 0.9233 | 0.9265 | 0.8871 |
| out_below_vdd_v | 0.3685 | 0.2863 | 0.4247 |
| fp | 5.445e+08 | 3.579e+08 | 7.56e+08 |
| gain_lf | 0.9388 | 0.9541 | 0.8985 |
| pole_mhz | 544.5 | 357.9 | 756 |
| peak_vsd_mv | 260.5 | 176.8 | 321.5 |
| vsd_margin_mv | 156.9 | 104.1 | 158.1 |
| peak_current_ua | 279.4 | 128.4 | 680.3 |

bias
----

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_ns | 296.8 | 333.8 | 269.2 |
| nb_current_ua | 2.597 | 2.239 | 2.978 |
| rls_current_ua | 168 | 151.8 | 180.9 |
| sink_error_pct | -0.005671 | -0.8488 | 2.415 |
| unit_current_ua | 26.66 | 3.527 | 88.32 |
| pb_error_pct | 22.69 | 13.74 | 29.91 |
| follower_current_ua | 290.3 | 135 | 702 |
| bias_current_ua | 185 | 82.81 | 449.4 |
| nls_v | 0.8776 | 0.9245 | 0.8298 |
| pb_v | 0.807 | 0.6486 | 0.9914 |
| nb_v | 0.704 | 0.7358 | 0.6624 |

trimdac
-------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vc_v | 0.8767 | 0.7835 | 1.003 |
| inb_ua | 2.597 | 2.239 | 2.978 |
| dv_mv | 180.4 | 180.2 | 174.7 |
| m_err_mv | -0.5585 | -1.605 | -0.01264 |
| ref_ua | 74.02 | 98.21 | 62.3 |
| span_ua | 86.2 | 107.2 | 77.44 |
| lsb_ua | 1.368 | 1.701 | 1.229 |
| dnl_lsb | 0.01236 | 0.03009 | 0.01115 |
| inl_lsb | 0.009163 | 0.02005 | 0.008958 |
| cm_ua | 11.75 | 15.14 | 9.083 |
| cm32_ua | 11.75 | 15.14 | 9.083 |
| gout_l_ns | 38.95 | 33.97 | 39.02 |
| gout_r_ns | 38.71 | 33.33 | 38.82 |
| sink_margin_mv | 96.01 | 78.46 | 111.5 |
| source_margin_mv | 120.1 | 38.51 | 223.1 |
| cascode_margin_mv | 316.9 | 202.6 | 199.2 |
| cap_l_ff | 50.7 | 43.44 | 67.14 |
| cap_r_ff | 48.54 | 38.88 | 67.19 |
| mm_samples | 20 | 20 | 20 |
| mm_lost | 0 | 0 | 0 |
| rail_drift_mv | 2.116e-07 | 4.196e-07 | 5.873e-08 |
| mm_span_sigma_pct | 7.416 | 6.759 | 7.163 |
| mm_dnl_lsb | 0.1936 | 0.1836 | 0.1774 |
| mm_inl_lsb | 0.111 | 0.1016 | 0.1044 |
| mm_cm_ua | 12.83 | 16.26 | 10.04 |
| unit_sigma_p_pct | 1.115 | 1.148 | 1.022 |
| unit_sigma_n_pct | 1.511 | 1.591 | 1.295 |

noise
-----

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| total_uv | 437.3 | 430.6 | 285.5 |
| squarer_n_flicker_pct | 2.005 | 2.273 | 3.395 |
| squarer_n_thermal_pct | 6.258 | 4.818 | 13.37 |
| squarer_p_flicker_pct | 0.06741 | 0.04956 | 0.06731 |
| squarer_p_thermal_pct | 4.143 | 3.299 | 6.334 |
| rails_flicker_pct | 5.165 | 3.257 | 3.147 |
| rails_thermal_pct | 16.48 | 8.397 | 13.68 |
| rest_pct | 65.88 | 77.91 | 60 |

linearity
---------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| netlists | 2 | 2 | 2 |
| squarer_pct | 2.177 | 1.036 | 2.323 |
| core_pct | 0.6584 | 1.583 | 1.441 |
| adders_share_pct | -1.519 | 0.5467 | -0.8821 |

linearity_channel
-----------------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| netlists | 2 | 2 | 2 |
| backend_pct | 0.2448 | 6.609 | 0.8084 |
| channel_pct | 2.162 | 4.492 | 1.521 |
| frontend_share_pct | 1.917 | -2.117 | 0.7129 |

wellbias
--------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_nw_ns | 327 | 605.9 | 171.6 |
| settle_out_ns | 479 | 576.9 | 462.6 |
| vdd_minus_nw_v | 6.508e-08 | 0.3146 | 2.234e-06 |
| l_minus_vc_mv | 13.43 | 4.445 | 14.96 |
| r_minus_vc_mv | 13.43 | 4.467 | 14.96 |
| loop_gain | 5.573e-11 | 243 | 2.65e-10 |
| fc | missing | 2.092e+07 | missing |
| phc | missing | -94.29 | missing |
| unity_mhz | missing | 20.92 | missing |
| phase_margin_deg | missing | 85.71 | missing |

sqbias
------

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vddq_v | 1.649 | 1.697 | 1.541 |
| vssq_v | 0.1416 | 0.06556 | 0.3056 |
| idle_p_ua | 156.6 | 184.3 | 154.2 |
| idle_n_ua | 156.2 | 240.7 | 181.4 |
| settle_us | 0.384 | 0.5398 | 0.3633 |
| op_error_mv | 0.0004823 | 0.001066 | 0.002291 |
| zp_dc_ohm | 0.2054 | 0.5813 | 0.4944 |
| zp_20meg_ohm | 26.73 | 28.44 | 47.66 |
| zp_300meg_ohm | 75.26 | 33.49 | 87.97 |
| zn_dc_ohm | 0.02609 | 0.01849 | 0.05733 |
| zn_20meg_ohm | 13.79 | 13.86 | 13.03 |
| zn_300meg_ohm | 139 | 86.29 | 147 |
| noise_p_uv | 149.8 | 90.71 | 171.5 |
| noise_n_uv | 174.8 | 145.5 | 199.4 |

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
| delta_ls_v | 0.3196 | 0.278 | 0.3509 | 0.352 |
| in_offset_mv | -28.61 | 14.08 | 11.71 | 12.02 |
| tia_current_ua | 268.6 | 670.6 | 465.1 | 418.2 |
| power_mw | 0.9186 | 2.293 | 1.674 | 1.506 |
| in_excursion_mv | 101.1 | 52.2 | 46.52 | 51.15 |
| out_swing_mv | 124.6 | 287.8 | 202.3 | 276.5 |
| loop_gain | 3.339 | 7.821 | 8.118 | 9.308 |
| fc | 2.978e+08 | 7.643e+08 | 7.487e+08 | 6.778e+08 |
| phc | -99.35 | -104.7 | -117.7 | -113.4 |
| unity_mhz | 297.8 | 764.3 | 748.7 | 677.8 |
| phase_margin_deg | 80.65 | 75.28 | 62.32 | 66.55 |
| f3 | 5.585e+08 | 8.639e+08 | 1.064e+09 | 8.484e+08 |
| transimpedance_ohm | 881.3 | 2155 | 1515 | 2075 |
| bw_mhz | 558.5 | 863.9 | 1064 | 848.4 |
| peaking_db | 0.2413 | 0.002093 | 0.6262 | 0.009226 |

outbuf
------

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| current_ua | 170.8 | 423.8 | 312.1 | 274.2 |
| both_ma | 0.3417 | 0.8477 | 0.6243 | 0.5484 |
| vsg_v | 1.029 | 0.7384 | 0.9317 | 0.9183 |
| vdd_minus_vc_v | 0.9265 | 0.7944 | 0.9233 | 0.9233 |
| out_below_vdd_v | 0.2685 | 0.3737 | 0.3608 | 0.3743 |
| fp | 4.153e+08 | 5.739e+08 | 5.67e+08 | 5.271e+08 |
| gain_lf | 0.9497 | 0.9096 | 0.9368 | 0.9403 |
| pole_mhz | 415.3 | 573.9 | 567 | 527.1 |
| peak_vsd_mv | 159.7 | 269.2 | 253.1 | 266.2 |
| vsd_margin_mv | 80.8 | 134 | 146.7 | 164.8 |
| peak_current_ua | 162.1 | 409 | 300.3 | 263.9 |

bias
----

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| settle_ns | 273.8 | 369.8 | 267.2 | 324.2 |
| nb_current_ua | 2.906 | 1.97 | 2.988 | 2.309 |
| rls_current_ua | 199.6 | 123.1 | 195 | 148.2 |
| sink_error_pct | -0.91 | 1.953 | -0.1044 | 0.07368 |
| unit_current_ua | 3.527 | 52.5 | 26.66 | 26.66 |
| pb_error_pct | 13.56 | 28.21 | 22.49 | 22.85 |
| follower_current_ua | 170.8 | 423.8 | 312.1 | 274.2 |
| bias_current_ua | 104.2 | 274.5 | 197.3 | 176.1 |
| nls_v | 0.9517 | 0.7907 | 0.8932 | 0.8653 |
| pb_v | 0.6351 | 0.8574 | 0.8017 | 0.8111 |
| nb_v | 0.7547 | 0.6262 | 0.7155 | 0.6949 |

frontend
--------

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| pole_inamp_hz | 4.676e+08 | 2.668e+09 | 2.059e+09 | 2.058e+09 |
| pole_polinv_hz | 3.069e+08 | 1.65e+09 | 1.245e+09 | 1.245e+09 |
| pole_adder_hz | 8.207e+08 | 1.791e+09 | 1.252e+09 | 1.263e+09 |
| pole_tia_hz | 6.306e+08 | 7.88e+08 | 1.033e+09 | 8.226e+08 |
| pole_outbuf_hz | 4.423e+08 | 6.221e+08 | 6.096e+08 | 5.652e+08 |
| m_squarer_p_mv | 786.6 | 351.1 | 626.4 | 616.8 |
| m_squarer_n_mv | 507 | 491.6 | 586 | 580.1 |
| m_adder_n_mv | 865.3 | 783.4 | 816.2 | 816.2 |
| m_adder_p_mv | 543.8 | 341.2 | 568.6 | 568.6 |
| m_inamp_n_mv | 588.5 | 557.4 | 595.3 | 595.3 |
| m_inamp_p_mv | 888.8 | 558.9 | 797.9 | 797.9 |
| m_tia_n_mv | 304.2 | 371 | 274.4 | 261.6 |
| m_tia_p_mv | 1170 | 712.8 | 1088 | 1100 |
| m_sink_mv | 242.1 | 448.6 | 279.4 | 281.3 |
| m_follower_mv | 1324 | 1043 | 1231 | 1240 |
| m_bias_source_mv | 91.72 | 129.2 | 159.1 | 164.8 |
| l_offset_mv | 28.97 | 17.12 | 25.35 | 24.6 |

wellbias
--------

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| settle_nw_ns | 1083 | 263 | 283.7 | 368.2 |
| settle_out_ns | 506.1 | 663 | 444.7 | 511.2 |
| vdd_minus_nw_v | 0.3907 | 2.365e-06 | 1.528e-08 | -8.881e-09 |
| l_minus_vc_mv | -8.088 | 12.6 | 13.22 | 13.58 |
| r_minus_vc_mv | -8.063 | 12.6 | 13.22 | 13.58 |
| loop_gain | 14.37 | 2.65e-10 | 3.458e-10 | 1.369e-11 |
| fc | 1.39e+06 | missing | missing | missing |
| phc | -79.85 | missing | missing | missing |
| unity_mhz | 1.39 | missing | missing | missing |
| phase_margin_deg | 100.1 | missing | missing | missing |

sqbias
------

| figure | ss_cold_rc_low | ff_hot_rc_high | tt_r_low | tt_r_high |
|---|---|---|---|---|
| vddq_v | 1.703 | 1.415 | 1.656 | 1.643 |
| vssq_v | 0.07063 | 0.2499 | 0.1352 | 0.1469 |
| idle_p_ua | 228.5 | 105.7 | 179 | 140 |
| idle_n_ua | 330 | 118.6 | 180.8 | 139.6 |
| settle_us | 0.8436 | 0.5737 | 0.3148 | 0.4455 |
| op_error_mv | 0.001984 | 1.327e-05 | 0.0006184 | 0.0004382 |
| zp_dc_ohm | 20.87 | 0.6726 | 0.1844 | 0.2268 |
| zp_20meg_ohm | 20.95 | 65.58 | 22.61 | 30.47 |
| zp_300meg_ohm | 20.56 | 140.1 | 64.79 | 86.04 |
| zn_dc_ohm | 0.01678 | 0.06493 | 0.02419 | 0.02803 |
| zn_20meg_ohm | 6.209 | 32.68 | 9.521 | 18.9 |
| zn_300meg_ohm | 68.92 | 187.8 | 124.5 | 151.7 |
| noise_p_uv | 7.469 | 184 | 146.7 | 152.2 |
| noise_n_uv | 137 | 212.7 | 171.6 | 177.3 |
