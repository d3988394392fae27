# Crossings

Made by `make -j3 crossings` on 2026-12-24, commit f4ec4f8. Each line comes from `signoff sim benches/design/crossings.toml BENCH --corner CORNER`, with the DOCCIII's extracted layout and the other blocks' schematics; a bench that failed says so.

## ff_3v0_hot

```
conveyor ff_3v0_hot: net_phase_deg=-0.23648..1.8234
q0 code0: phase_deg zc3 -3.45761 bp3 -3.45126 y3 -2.05885 zf1 -3.81615 zo1 -2.25759 zf2 -4.72119 zo2 -3.42577
q0 code0: gain zc3 0.98121 zf1 0.978539 zf2 1.09727 zo2 1.09757 x_phase_deg x3 -0.874723 x1 -0.799781 x2 -0.40625
q0 code0: lead_deg 2.61171 inductor_path_deg -4.66206 capacitor_path_deg -4.72119 net_deg 0.0591248
q0 code15: phase_deg zc3 -3.45761 bp3 -3.45126 y3 -2.05885 zf1 -3.81616 zo1 -2.25759 zf2 -4.74512 zo2 -3.44819
q0 code15: gain zc3 0.98121 zf1 0.978539 zf2 1.05531 zo2 1.05561 x_phase_deg x3 -0.874723 x1 -0.799781 x2 -0.442241
q0 code15: lead_deg 4.35199 inductor_path_deg -2.92177 capacitor_path_deg -4.74512 net_deg 1.82335
q1 code0: phase_deg zc3 -2.86687 bp3 -2.86064 y3 -1.02315 zf1 -4.70335 zo1 -3.14331 zf2 -4.72204 zo2 -3.4264
q1 code0: gain zc3 0.982993 zf1 0.976544 zf2 1.09728 zo2 1.09757 x_phase_deg x3 -0.597593 x1 -1.36894 x2 -0.406253
q1 code0: lead_deg 2.61171 inductor_path_deg -4.95852 capacitor_path_deg -4.72204 net_deg -0.236482
q1 code15: phase_deg zc3 -2.86687 bp3 -2.86064 y3 -1.02315 zf1 -4.70335 zo1 -3.14331 zf2 -4.74564 zo2 -3.44858
q1 code15: gain zc3 0.982993 zf1 0.976544 zf2 1.05531 zo2 1.05561 x_phase_deg x3 -0.597593 x1 -1.36894 x2 -0.442244
q1 code15: lead_deg 4.35199 inductor_path_deg -3.21823 capacitor_path_deg -4.74564 net_deg 1.52742
vag ff_3v0_hot: vag_v=1.4979, vag_err_mv=-2.101, idd_ua=118.53, ib3_ua=9.86, ib1_ua=9.86, ib2_ua=9.86, ibt_ua=9.86, vag_source5_mv=-2.1353, vag_sink5_mv=-2.0661, pulled_ib3_ua=-6.079e-12, pulled_ib1_ua=9.86, pulled_vag_err_mv=-2.101, ib3_span_pct=0.0006364, vag_zout_2mhz_ohm=39.06, vag_zout_10mhz_ohm=213.12, vag_zout_peak_ohm=1108.6, ugf_hz=3.9791e+07, phase_deg=-118.51, vag_pm_deg=61.487, loop_dc_db=37.612, step_max=1.5083, step_min=1.4874, vag_settle_us=9.9514, ib_settle_us=7.0364, ib1_final_ua=9.86, vag_step_mv=20.914
rq ff_3v0_hot: r1_q1_ohm=18210, r2_q1_ohm=18327, idd_q1_na=0.15271, r1_q2_ohm=9147, r2_q2_ohm=36421, idd_q2_na=0.16539, r1_ten_ohm=18210, r2_ten_ohm=18327
testpath ff_3v0_hot: tp_offset=1.1573e-08, tp_op=1.1854e-06, tp_zp=9.902e-07, tp_lp=4.967e-06, tp_lp10=5.0379e-06, tp_zmax=1.2513, tp_om=-1.1897e-06, tp_zm=-1.0097e-06, tp_lm=-5.1245e-06, tp_lm10=-5.1226e-06, tp_zmin=1.151, tp_gain=1.1876, tp_limit_pos_ua=4.967, tp_limit_neg_ua=-5.1245, tp_inj_at_8ua_ua=5.0379, tp_inj_at_minus_8ua_ua=-5.1226, tp_limit_asym_pct=-3.1202, tp_offset_na=11.573, tp_zt_min_v=1.151, tp_zt_max_v=1.2513, tp_lag=2.9858, tp_acg=1.1905, tp_phase_deg=2.9858, tp_gain_2mhz=1.1905, tp_zin=2.4332, tp_zin_10mhz_kohm=2.4332, tz1=1.5001e-06, tz2=1.7499e-06, tr=1.5199e-06, tf=1.7737e-06 and 35 more
docciii ff_3v0_hot: iy_in=2.7012e-05..5.3935e-05, ibp_out=2.6991e-05..5.3888e-05, bp_gain_db=-0.007566..-0.0067971
ac ff_3v0_hot: response_error_db=0.35102, bp_gain_db=0.052321..0.22549, f0_hz=1.9866e+06, q=1.036, code=13
row function_typ, met on the schematic: 0.35102 dB (at most 0.5) at ff_3v0_hot
row function, met on the schematic: 0.35102 dB (at most 1) at ff_3v0_hot
row bp_gain, met on the schematic: 0.22549 dB (at least -0.5, at most 0.5) at ff_3v0_hot; 2 values from 0.052321 to 0.22549
```

## ss_3v0_hot

```
conveyor ss_3v0_hot: net_phase_deg=1.0965..4.0781
q0 code0: phase_deg zc3 -3.49652 bp3 -3.48411 y3 -0.375828 zf1 -3.72536 zo1 -2.1053 zf2 -4.79417 zo2 -3.43665
q0 code0: gain zc3 0.984214 zf1 0.981048 zf2 1.08553 zo2 1.08609 x_phase_deg x3 -0.934246 x1 -0.845628 x2 -0.441855
q0 code0: lead_deg 3.83758 inductor_path_deg -3.38429 capacitor_path_deg -4.79417 net_deg 1.40988
q0 code15: phase_deg zc3 -3.49652 bp3 -3.48411 y3 -0.375828 zf1 -3.72536 zo1 -2.1053 zf2 -4.84989 zo2 -3.4912
q0 code15: gain zc3 0.984214 zf1 0.981048 zf2 1.05097 zo2 1.05153 x_phase_deg x3 -0.934246 x1 -0.845628 x2 -0.509335
q0 code15: lead_deg 6.45012 inductor_path_deg -0.771761 capacitor_path_deg -4.84989 net_deg 4.07812
q1 code0: phase_deg zc3 -2.82124 bp3 -2.80905 y3 0.844408 zf1 -4.71465 zo1 -3.09543 zf2 -4.79477 zo2 -3.4371
q1 code0: gain zc3 0.986428 zf1 0.978636 zf2 1.08553 zo2 1.08609 x_phase_deg x3 -0.638679 x1 -1.45028 x2 -0.441858
q1 code0: lead_deg 3.83758 inductor_path_deg -3.69831 capacitor_path_deg -4.79477 net_deg 1.09646
q1 code15: phase_deg zc3 -2.82124 bp3 -2.80905 y3 0.844408 zf1 -4.71465 zo1 -3.09543 zf2 -4.85025 zo2 -3.49147
q1 code15: gain zc3 0.986428 zf1 0.978636 zf2 1.05097 zo2 1.05153 x_phase_deg x3 -0.638679 x1 -1.45028 x2 -0.509337
q1 code15: lead_deg 6.45012 inductor_path_deg -1.08578 capacitor_path_deg -4.85025 net_deg 3.76447
vag ss_3v0_hot: vag_v=1.4958, vag_err_mv=-4.1827, idd_ua=114.73, ib3_ua=9.8332, ib1_ua=9.8332, ib2_ua=9.8332, ibt_ua=9.8332, vag_source5_mv=-4.2216, vag_sink5_mv=-4.1432, pulled_ib3_ua=5.1223e-12, pulled_ib1_ua=9.8332, pulled_vag_err_mv=-4.1827, ib3_span_pct=0.00060228, vag_zout_2mhz_ohm=45.749, vag_zout_10mhz_ohm=245.88, vag_zout_peak_ohm=1109.4, ugf_hz=3.719e+07, phase_deg=-111.53, vag_pm_deg=68.473, loop_dc_db=37.008, step_max=1.5066, step_min=1.4848, vag_settle_us=9.9564, ib_settle_us=8.0514, ib1_final_ua=9.8332, vag_step_mv=21.735
rq ss_3v0_hot: r1_q1_ohm=22242, r2_q1_ohm=22403, idd_q1_na=0.0085998, r1_q2_ohm=11179, r2_q2_ohm=44485, idd_q2_na=0.0090722, r1_ten_ohm=22242, r2_ten_ohm=22403
testpath ss_3v0_hot: tp_offset=8.6594e-09, tp_op=1.1313e-06, tp_zp=9.4333e-07, tp_lp=4.9583e-06, tp_lp10=5.0266e-06, tp_zmax=1.4853, tp_om=-1.2518e-06, tp_zm=-1.0566e-06, tp_lm=-5.1183e-06, tp_lm10=-5.117e-06, tp_zmin=1.38, tp_gain=1.1916, tp_limit_pos_ua=4.9583, tp_limit_neg_ua=-5.1183, tp_inj_at_8ua_ua=5.0266, tp_inj_at_minus_8ua_ua=-5.117, tp_limit_asym_pct=-3.1748, tp_offset_na=8.6594, tp_zt_min_v=1.38, tp_zt_max_v=1.4853, tp_lag=3.0699, tp_acg=1.1938, tp_phase_deg=3.0699, tp_gain_2mhz=1.1938, tp_zin=2.6186, tp_zin_10mhz_kohm=2.6186, tz1=1.5008e-06, tz2=1.7493e-06, tr=1.5233e-06, tf=1.7756e-06 and 35 more
docciii ss_3v0_hot: iy_in=2.2247e-05..4.4443e-05, ibp_out=2.2174e-05..4.4253e-05, bp_gain_db=-0.037264..-0.028368
ac ss_3v0_hot: response_error_db=0.026819, bp_gain_db=-0.0083597..0.16208, f0_hz=1.9978e+06, q=1.0506, code=1
row function_typ, met on the schematic: 0.026819 dB (at most 0.5) at ss_3v0_hot
row function, met on the schematic: 0.026819 dB (at most 1) at ss_3v0_hot
row bp_gain, met on the schematic: 0.16208 dB (at least -0.5, at most 0.5) at ss_3v0_hot; 2 values from -0.0083597 to 0.16208
```

## ff_3v6_cold

```
conveyor ff_3v6_cold: net_phase_deg=0.546..2.4681
q0 code0: phase_deg zc3 -2.71631 bp3 -2.70616 y3 -0.806451 zf1 -2.9632 zo1 -1.62392 zf2 -3.85696 zo2 -2.75311
q0 code0: gain zc3 0.988678 zf1 0.986752 zf2 1.10113 zo2 1.10114 x_phase_deg x3 -0.613378 x1 -0.552608 x2 -0.303834
q0 code0: lead_deg 2.55749 inductor_path_deg -3.12202 capacitor_path_deg -3.85696 net_deg 0.734932
q0 code15: phase_deg zc3 -2.71631 bp3 -2.70616 y3 -0.806452 zf1 -2.9632 zo1 -1.62392 zf2 -3.86589 zo2 -2.76062
q0 code15: gain zc3 0.988678 zf1 0.986752 zf2 1.05789 zo2 1.05792 x_phase_deg x3 -0.613378 x1 -0.552608 x2 -0.322198
q0 code15: lead_deg 4.28176 inductor_path_deg -1.39775 capacitor_path_deg -3.86589 net_deg 2.46814
q1 code0: phase_deg zc3 -2.21352 bp3 -2.20346 y3 0.128091 zf1 -3.65552 zo1 -2.31358 zf2 -3.85756 zo2 -2.75356
q1 code0: gain zc3 0.98999 zf1 0.985502 zf2 1.10113 zo2 1.10115 x_phase_deg x3 -0.429232 x1 -0.931121 x2 -0.303837
q1 code0: lead_deg 2.55749 inductor_path_deg -3.31156 capacitor_path_deg -3.85756 net_deg 0.546003
q1 code15: phase_deg zc3 -2.21352 bp3 -2.20346 y3 0.12809 zf1 -3.65552 zo1 -2.31358 zf2 -3.86626 zo2 -2.7609
q1 code15: gain zc3 0.98999 zf1 0.985502 zf2 1.0579 zo2 1.05792 x_phase_deg x3 -0.429232 x1 -0.931121 x2 -0.322201
q1 code15: lead_deg 4.28176 inductor_path_deg -1.58728 capacitor_path_deg -3.86626 net_deg 2.27898
vag ff_3v6_cold: vag_v=1.7992, vag_err_mv=-0.8043, idd_ua=120.25, ib3_ua=9.8515, ib1_ua=9.8515, ib2_ua=9.8515, ibt_ua=9.8515, vag_source5_mv=-0.83153, vag_sink5_mv=-0.77667, pulled_ib3_ua=-1.0262e-11, pulled_ib1_ua=9.8515, pulled_vag_err_mv=-0.8043, ib3_span_pct=0.00045429, vag_zout_2mhz_ohm=25.806, vag_zout_10mhz_ohm=140.36, vag_zout_peak_ohm=992.15, ugf_hz=5.2376e+07, phase_deg=-120.22, vag_pm_deg=59.78, loop_dc_db=37.891, step_max=1.8073, step_min=1.791, vag_settle_us=9.9614, ib_settle_us=6.4714, ib1_final_ua=9.8515, vag_step_mv=16.328
rq ff_3v6_cold: r1_q1_ohm=17889, r2_q1_ohm=17956, idd_q1_na=0.0095194, r1_q2_ohm=8968, r2_q2_ohm=35778, idd_q2_na=0.00953, r1_ten_ohm=17889, r2_ten_ohm=17956
testpath ff_3v6_cold: tp_offset=-1.6228e-08, tp_op=1.1119e-06, tp_zp=9.5818e-07, tp_lp=4.9468e-06, tp_lp10=5.0163e-06, tp_zmax=1.4102, tp_om=-1.2512e-06, tp_zm=-1.0418e-06, tp_lm=-5.1545e-06, tp_lm10=-5.1537e-06, tp_zmin=1.3262, tp_gain=1.1816, tp_limit_pos_ua=4.9468, tp_limit_neg_ua=-5.1545, tp_inj_at_8ua_ua=5.0163, tp_inj_at_minus_8ua_ua=-5.1537, tp_limit_asym_pct=-4.1125, tp_offset_na=-16.228, tp_zt_min_v=1.3261, tp_zt_max_v=1.4102, tp_lag=2.4302, tp_acg=1.1849, tp_phase_deg=2.4301, tp_gain_2mhz=1.1849, tp_zin=1.708, tp_zin_10mhz_kohm=1.708, tz1=1.5006e-06, tz2=1.7495e-06, tr=1.5189e-06, tf=1.7713e-06 and 35 more
docciii ff_3v6_cold: iy_in=2.7736e-05..5.5416e-05, ibp_out=2.767e-05..5.527e-05, bp_gain_db=-0.022944..-0.020728
ac ff_3v6_cold: response_error_db=0.15682, bp_gain_db=-0.24095..-0.15682, f0_hz=2.0222e+06, q=1.0158, code=13
row function_typ, met on the schematic: 0.15682 dB (at most 0.5) at ff_3v6_cold
row function, met on the schematic: 0.15682 dB (at most 1) at ff_3v6_cold
row bp_gain, met on the schematic: -0.24095 dB (at least -0.5, at most 0.5) at ff_3v6_cold; 2 values from -0.24095 to -0.15682
```

## ss_bcs

```
conveyor ss_bcs: net_phase_deg=0.35776..2.3011
q0 code0: phase_deg zc3 -2.8065 bp3 -2.79715 y3 -0.97474 zf1 -3.07082 zo1 -1.72412 zf2 -3.88391 zo2 -2.77198
q0 code0: gain zc3 0.985276 zf1 0.982628 zf2 1.10256 zo2 1.10289 x_phase_deg x3 -0.676714 x1 -0.60637 x2 -0.306626
q0 code0: lead_deg 2.55951 inductor_path_deg -3.31781 capacitor_path_deg -3.88391 net_deg 0.566102
q0 code15: phase_deg zc3 -2.8065 bp3 -2.79715 y3 -0.97474 zf1 -3.07082 zo1 -1.72412 zf2 -3.89534 zo2 -2.78218
q0 code15: gain zc3 0.985276 zf1 0.982628 zf2 1.0582 zo2 1.05853 x_phase_deg x3 -0.676714 x1 -0.60637 x2 -0.328442
q0 code15: lead_deg 4.28311 inductor_path_deg -1.59421 capacitor_path_deg -3.89534 net_deg 2.30114
q1 code0: phase_deg zc3 -2.28443 bp3 -2.27531 y3 -0.00791454 zf1 -3.80193 zo1 -2.45776 zf2 -3.88461 zo2 -2.77251
q1 code0: gain zc3 0.986741 zf1 0.981056 zf2 1.10257 zo2 1.10289 x_phase_deg x3 -0.469794 x1 -1.03288 x2 -0.306629
q1 code0: lead_deg 2.55951 inductor_path_deg -3.52685 capacitor_path_deg -3.88461 net_deg 0.357759
q1 code15: phase_deg zc3 -2.28443 bp3 -2.27532 y3 -0.00791521 zf1 -3.80193 zo1 -2.45776 zf2 -3.89578 zo2 -2.78251
q1 code15: gain zc3 0.986741 zf1 0.981056 zf2 1.05821 zo2 1.05853 x_phase_deg x3 -0.469794 x1 -1.03288 x2 -0.328446
q1 code15: lead_deg 4.28311 inductor_path_deg -1.80326 capacitor_path_deg -3.89578 net_deg 2.09252
vag ss_bcs: vag_v=1.4949, vag_err_mv=-5.0855, idd_ua=109.81, ib3_ua=9.8147, ib1_ua=9.8147, ib2_ua=9.8147, ibt_ua=9.8147, vag_source5_mv=-5.1192, vag_sink5_mv=-5.0512, pulled_ib3_ua=-8.2399e-12, pulled_ib1_ua=9.8147, pulled_vag_err_mv=-5.0855, ib3_span_pct=0.00051859, vag_zout_2mhz_ohm=32.006, vag_zout_10mhz_ohm=173.31, vag_zout_peak_ohm=1057.8, ugf_hz=4.637e+07, phase_deg=-119.72, vag_pm_deg=60.277, loop_dc_db=37.239, step_max=1.5042, step_min=1.4855, vag_settle_us=9.9514, ib_settle_us=8.8114, ib1_final_ua=9.8147, vag_step_mv=18.617
rq ss_bcs: r1_q1_ohm=17889, r2_q1_ohm=18017, idd_q1_na=1.2599e-05, r1_q2_ohm=8989.6, r2_q2_ohm=35778, idd_q2_na=1.5657e-05, r1_ten_ohm=17889, r2_ten_ohm=18017
testpath ss_bcs: tp_offset=-3.8366e-08, tp_op=1.0452e-06, tp_zp=9.1092e-07, tp_lp=4.9483e-06, tp_lp10=5.0108e-06, tp_zmax=1.6465, tp_om=-1.3369e-06, tp_zm=-1.089e-06, tp_lm=-5.1159e-06, tp_lm10=-5.1155e-06, tp_zmin=1.5558, tp_gain=1.1911, tp_limit_pos_ua=4.9483, tp_limit_neg_ua=-5.1159, tp_inj_at_8ua_ua=5.0108, tp_inj_at_minus_8ua_ua=-5.1155, tp_limit_asym_pct=-3.3297, tp_offset_na=-38.366, tp_zt_min_v=1.5557, tp_zt_max_v=1.6465, tp_lag=2.4798, tp_acg=1.193, tp_phase_deg=2.4798, tp_gain_2mhz=1.193, tp_zin=1.7786, tp_zin_10mhz_kohm=1.7786, tz1=1.5012e-06, tz2=1.7488e-06, tr=1.5222e-06, tf=1.7724e-06 and 35 more
docciii ss_bcs: iy_in=2.7618e-05..5.5171e-05, ibp_out=2.758e-05..5.5081e-05, bp_gain_db=-0.01426..-0.012221
ac ss_bcs: response_error_db=0.11809, bp_gain_db=-0.15679..-0.11809, f0_hz=2.0137e+06, q=1.0215, code=13
row function_typ, met on the schematic: 0.11809 dB (at most 0.5) at ss_bcs
row function, met on the schematic: 0.11809 dB (at most 1) at ss_bcs
row bp_gain, met on the schematic: -0.15679 dB (at least -0.5, at most 0.5) at ss_bcs; 2 values from -0.15679 to -0.11809
```

## ff_wcs

```
conveyor ff_wcs: net_phase_deg=1.3475..4.2881
q0 code0: phase_deg zc3 -3.39125 bp3 -3.37789 y3 -0.14104 zf1 -3.60523 zo1 -1.99005 zf2 -4.78841 zo2 -3.42074
q0 code0: gain zc3 0.987838 zf1 0.985274 zf2 1.08404 zo2 1.08467 x_phase_deg x3 -0.842306 x1 -0.764985 x2 -0.427077
q0 code0: lead_deg 3.84464 inductor_path_deg -3.15184 capacitor_path_deg -4.78841 net_deg 1.63657
q0 code15: phase_deg zc3 -3.39125 bp3 -3.37789 y3 -0.14104 zf1 -3.60523 zo1 -1.99005 zf2 -4.83715 zo2 -3.4681
q0 code15: gain zc3 0.987838 zf1 0.985274 zf2 1.05024 zo2 1.05087 x_phase_deg x3 -0.842306 x1 -0.764985 x2 -0.485116
q0 code15: lead_deg 6.4474 inductor_path_deg -0.549081 capacitor_path_deg -4.83715 net_deg 4.28807
q1 code0: phase_deg zc3 -2.74375 bp3 -2.73046 y3 1.04594 zf1 -4.54236 zo1 -2.92116 zf2 -4.78894 zo2 -3.42114
q1 code0: gain zc3 0.989834 zf1 0.983303 zf2 1.08404 zo2 1.08467 x_phase_deg x3 -0.577907 x1 -1.30461 x2 -0.427079
q1 code0: lead_deg 3.84464 inductor_path_deg -3.44147 capacitor_path_deg -4.78894 net_deg 1.34747
q1 code15: phase_deg zc3 -2.74375 bp3 -2.73046 y3 1.04594 zf1 -4.54236 zo1 -2.92116 zf2 -4.83747 zo2 -3.46835
q1 code15: gain zc3 0.989834 zf1 0.983303 zf2 1.05024 zo2 1.05087 x_phase_deg x3 -0.577907 x1 -1.30461 x2 -0.485118
q1 code15: lead_deg 6.4474 inductor_path_deg -0.838713 capacitor_path_deg -4.83747 net_deg 3.99876
vag ff_wcs: vag_v=1.8002, vag_err_mv=0.17628, idd_ua=123.54, ib3_ua=9.8655, ib1_ua=9.8655, ib2_ua=9.8655, ibt_ua=9.8655, vag_source5_mv=0.14503, vag_sink5_mv=0.20797, pulled_ib3_ua=-1.9655e-13, pulled_ib1_ua=9.8655, pulled_vag_err_mv=0.17628, ib3_span_pct=0.00052675, vag_zout_2mhz_ohm=37.908, vag_zout_10mhz_ohm=205.5, vag_zout_peak_ohm=1067.6, ugf_hz=4.1897e+07, phase_deg=-112.32, vag_pm_deg=67.676, loop_dc_db=37.911, step_max=1.81, step_min=1.7902, vag_settle_us=9.9664, ib_settle_us=5.8514, ib1_final_ua=9.8655, vag_step_mv=19.76
rq ff_wcs: r1_q1_ohm=22242, r2_q1_ohm=22333, idd_q1_na=0.20725, r1_q2_ohm=11153, r2_q2_ohm=44485, idd_q2_na=0.22174, r1_ten_ohm=22242, r2_ten_ohm=22333
testpath ff_wcs: tp_offset=2.8367e-08, tp_op=1.1958e-06, tp_zp=9.8991e-07, tp_lp=4.9598e-06, tp_lp10=5.0269e-06, tp_zmax=1.2526, tp_om=-1.1696e-06, tp_zm=-1.01e-06, tp_lm=-5.1575e-06, tp_lm10=-5.155e-06, tp_zmin=1.1543, tp_gain=1.1827, tp_limit_pos_ua=4.9598, tp_limit_neg_ua=-5.1575, tp_inj_at_8ua_ua=5.0269, tp_inj_at_minus_8ua_ua=-5.155, tp_limit_asym_pct=-3.9082, tp_offset_na=28.367, tp_zt_min_v=1.1543, tp_zt_max_v=1.2526, tp_lag=3.0443, tp_acg=1.1861, tp_phase_deg=3.0443, tp_gain_2mhz=1.1861, tp_zin=2.4864, tp_zin_10mhz_kohm=2.4864, tz1=1.5001e-06, tz2=1.7499e-06, tr=1.5189e-06, tf=1.7739e-06 and 35 more
docciii ff_wcs: iy_in=2.2349e-05..4.4657e-05, ibp_out=2.2251e-05..4.4415e-05, bp_gain_db=-0.047126..-0.038366
ac ff_wcs: response_error_db=0.090381, bp_gain_db=-0.055427..0.05173, f0_hz=2.0057e+06, q=1.0443, code=1
row function_typ, met on the schematic: 0.090381 dB (at most 0.5) at ff_wcs
row function, met on the schematic: 0.090381 dB (at most 1) at ff_wcs
row bp_gain, met on the schematic: -0.055427 dB (at least -0.5, at most 0.5) at ff_wcs; 2 values from -0.055427 to 0.05173
```

## ss_3v6_cold

```
conveyor ss_3v6_cold: net_phase_deg=1.7296..4.5229
q0 code0: phase_deg zc3 -2.83032 bp3 -2.81392 y3 0.861706 zf1 -3.00034 zo1 -1.57149 zf2 -3.98417 zo2 -2.81233
q0 code0: gain zc3 0.989041 zf1 0.986355 zf2 1.08638 zo2 1.08665 x_phase_deg x3 -0.654617 x1 -0.582443 x2 -0.319928
q0 code0: lead_deg 3.77369 inductor_path_deg -2.05698 capacitor_path_deg -3.98417 net_deg 1.92719
q0 code15: phase_deg zc3 -2.83032 bp3 -2.81392 y3 0.861706 zf1 -3.00034 zo1 -1.57149 zf2 -4.01022 zo2 -2.83725
q0 code15: gain zc3 0.989041 zf1 0.986355 zf2 1.05013 zo2 1.05041 x_phase_deg x3 -0.654617 x1 -0.582443 x2 -0.354068
q0 code15: lead_deg 6.34334 inductor_path_deg 0.512677 capacitor_path_deg -4.01022 net_deg 4.5229
q1 code0: phase_deg zc3 -2.24598 bp3 -2.22975 y3 1.97835 zf1 -3.78271 zo1 -2.35398 zf2 -3.98462 zo2 -2.81267
q1 code0: gain zc3 0.99064 zf1 0.984943 zf2 1.08638 zo2 1.08666 x_phase_deg x3 -0.457118 x1 -0.986752 x2 -0.319931
q1 code0: lead_deg 3.77369 inductor_path_deg -2.25501 capacitor_path_deg -3.98462 net_deg 1.72962
q1 code15: phase_deg zc3 -2.24598 bp3 -2.22975 y3 1.97835 zf1 -3.78271 zo1 -2.35398 zf2 -4.01049 zo2 -2.83746
q1 code15: gain zc3 0.99064 zf1 0.984943 zf2 1.05014 zo2 1.05042 x_phase_deg x3 -0.457118 x1 -0.986752 x2 -0.354071
q1 code15: lead_deg 6.34334 inductor_path_deg 0.314649 capacitor_path_deg -4.01049 net_deg 4.32514
vag ss_3v6_cold: vag_v=1.7971, vag_err_mv=-2.9006, idd_ua=115.36, ib3_ua=9.8235, ib1_ua=9.8235, ib2_ua=9.8235, ibt_ua=9.8235, vag_source5_mv=-2.9299, vag_sink5_mv=-2.8708, pulled_ib3_ua=-5.2042e-12, pulled_ib1_ua=9.8235, pulled_vag_err_mv=-2.9006, ib3_span_pct=0.00042068, vag_zout_2mhz_ohm=30.49, vag_zout_10mhz_ohm=164.86, vag_zout_peak_ohm=1023.7, ugf_hz=5.0268e+07, phase_deg=-114.29, vag_pm_deg=65.713, loop_dc_db=37.823, step_max=1.8057, step_min=1.7884, vag_settle_us=9.9664, ib_settle_us=7.3364, ib1_final_ua=9.8235, vag_step_mv=17.297
rq ss_3v6_cold: r1_q1_ohm=21848, r2_q1_ohm=21939, idd_q1_na=2.1741e-05, r1_q2_ohm=10956, r2_q2_ohm=43696, idd_q2_na=2.5382e-05, r1_ten_ohm=21848, r2_ten_ohm=21939
testpath ss_3v6_cold: tp_offset=-2.1543e-08, tp_op=1.0571e-06, tp_zp=9.1068e-07, tp_lp=4.9348e-06, tp_lp10=5.0098e-06, tp_zmax=1.6477, tp_om=-1.3174e-06, tp_zm=-1.0893e-06, tp_lm=-5.1476e-06, tp_lm10=-5.1471e-06, tp_zmin=1.5586, tp_gain=1.1873, tp_limit_pos_ua=4.9348, tp_limit_neg_ua=-5.1476, tp_inj_at_8ua_ua=5.0098, tp_inj_at_minus_8ua_ua=-5.1471, tp_limit_asym_pct=-4.2212, tp_offset_na=-21.543, tp_zt_min_v=1.5586, tp_zt_max_v=1.6477, tp_lag=2.5261, tp_acg=1.1897, tp_phase_deg=2.5261, tp_gain_2mhz=1.1897, tp_zin=1.8186, tp_zin_10mhz_kohm=1.8186, tz1=1.5012e-06, tz2=1.7488e-06, tr=1.5217e-06, tf=1.7725e-06 and 35 more
docciii ss_3v6_cold: iy_in=2.2781e-05..4.5539e-05, ibp_out=2.267e-05..4.5271e-05, bp_gain_db=-0.051278..-0.042394
ac ss_3v6_cold: response_error_db=0.31581, bp_gain_db=-0.27139..-0.19337, f0_hz=2.0273e+06, q=1.0335, code=1
row function_typ, met on the schematic: 0.31581 dB (at most 0.5) at ss_3v6_cold
row function, met on the schematic: 0.31581 dB (at most 1) at ss_3v6_cold
row bp_gain, met on the schematic: -0.27139 dB (at least -0.5, at most 0.5) at ss_3v6_cold; 2 values from -0.27139 to -0.19337
```
