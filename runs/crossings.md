# Crossings

Made by `make -j3 crossings` on 2026-12-25, commit 67b79e4 with uncommitted changes. Each line comes from `signoff sim benches/design/crossings.toml BENCH --corner CORNER`, with the DOCCIII's extracted layout and the other blocks' schematics; a bench that failed says so.

## ff_3v0_hot

```
conveyor ff_3v0_hot: net_phase_deg=-0.73298..1.362
q0 code0: phase_deg zc3 -3.99289 bp3 -3.9499 y3 -2.58498 zf1 -4.22532 zo1 -7.37361 zf2 -5.17117 zo2 -5.11827
q0 code0: gain zc3 0.980262 zf1 0.978172 zf2 1.08584 zo2 1.08458 x_phase_deg x3 -0.874608 x1 -0.799819 x2 -1.4092
q0 code0: za_against_twin_pct za3 -0.0550739 za1 -0.117442 za2 -0.0354854 za_against_twin_deg za3 -0.151565 za1 -0.197054 za2 -0.159554
q0 code0: lead_deg 2.61162 inductor_path_deg -5.60659 capacitor_path_deg -5.17117 net_deg -0.435419
q0 code15: phase_deg zc3 -3.99289 bp3 -3.9499 y3 -2.58498 zf1 -4.22532 zo1 -7.37361 zf2 -5.22832 zo2 -5.17415
q0 code15: gain zc3 0.980262 zf1 0.978172 zf2 1.05104 zo2 1.04985 x_phase_deg x3 -0.874608 x1 -0.799819 x2 -1.50395
q0 code15: za_against_twin_pct za3 -0.0550739 za1 -0.117442 za2 -0.0313069 za_against_twin_deg za3 -0.151565 za1 -0.197054 za2 -0.159921
q0 code15: lead_deg 4.35191 inductor_path_deg -3.8663 capacitor_path_deg -5.22832 net_deg 1.36202
q1 code0: phase_deg zc3 -3.40394 bp3 -3.36087 y3 -1.54343 zf1 -5.11261 zo1 -8.22669 zf2 -5.17195 zo2 -5.11886
q1 code0: gain zc3 0.982056 zf1 0.976177 zf2 1.08584 zo2 1.08458 x_phase_deg x3 -0.597669 x1 -1.36902 x2 -1.40921
q1 code0: za_against_twin_pct za3 -0.0592735 za1 -0.116622 za2 -0.0350039 za_against_twin_deg za3 -0.141939 za1 -0.194881 za2 -0.159493
q1 code0: lead_deg 2.61162 inductor_path_deg -5.90493 capacitor_path_deg -5.17195 net_deg -0.732977
q1 code15: phase_deg zc3 -3.40394 bp3 -3.36087 y3 -1.54343 zf1 -5.11261 zo1 -8.22669 zf2 -5.22882 zo2 -5.17452
q1 code15: gain zc3 0.982056 zf1 0.976177 zf2 1.05104 zo2 1.04985 x_phase_deg x3 -0.597669 x1 -1.36902 x2 -1.50395
q1 code15: za_against_twin_pct za3 -0.0592733 za1 -0.116622 za2 -0.0310053 za_against_twin_deg za3 -0.14194 za1 -0.194881 za2 -0.159882
q1 code15: lead_deg 4.35191 inductor_path_deg -4.16464 capacitor_path_deg -5.22882 net_deg 1.06417
vag ff_3v0_hot: vag_v=1.4979, vag_err_mv=-2.101, idd_ua=128.39, ib3_ua=9.86, ib1_ua=9.86, ib2_ua=9.86, ibt_ua=9.86, vag_source5_mv=-2.1353, vag_sink5_mv=-2.0661, pulled_ib3_ua=-1.6899e-12, pulled_ib1_ua=9.86, pulled_vag_err_mv=-2.101, ib3_span_pct=0.0006364, vag_zout_2mhz_ohm=39.06, vag_zout_10mhz_ohm=213.12, vag_zout_peak_ohm=1108.6, ugf_hz=3.9791e+07, phase_deg=-118.51, vag_pm_deg=61.487, loop_dc_db=37.612, step_max=1.5083, step_min=1.4874, vag_settle_us=9.9514, ib_settle_us=7.0364, ib1_final_ua=9.86, vag_step_mv=20.914
rq ff_3v0_hot: r1_q1_ohm=18210, r2_q1_ohm=18327, idd_q1_na=0.15271, r1_q2_ohm=9147, r2_q2_ohm=36421, idd_q2_na=0.16539, r1_ten_ohm=18210, r2_ten_ohm=18327
testpath ff_3v0_hot: tp_offset=1.1573e-08, tp_op=1.1854e-06, tp_zp=9.902e-07, tp_lp=4.967e-06, tp_lp10=5.0379e-06, tp_zmax=1.2513, tp_om=-1.1897e-06, tp_zm=-1.0097e-06, tp_lm=-5.1245e-06, tp_lm10=-5.1226e-06, tp_zmin=1.151, tp_gain=1.1876, tp_limit_pos_ua=4.967, tp_limit_neg_ua=-5.1245, tp_inj_at_8ua_ua=5.0379, tp_inj_at_minus_8ua_ua=-5.1226, tp_limit_asym_pct=-3.1202, tp_offset_na=11.573, tp_zt_min_v=1.151, tp_zt_max_v=1.2513, tp_lag=2.9858, tp_acg=1.1905, tp_phase_deg=2.9858, tp_gain_2mhz=1.1905, tp_zin=2.4332, tp_zin_10mhz_kohm=2.4332, tz1=1.5001e-06, tz2=1.7499e-06, tr=1.5199e-06, tf=1.7737e-06 and 35 more
docciii ff_3v0_hot: iy_in=2.6975e-05..5.3854e-05, ibp_out=2.6964e-05..5.3833e-05, bp_gain_db=-0.0035684..-0.0033038
ac ff_3v0_hot: response_error_db=0.42881, bp_gain_db=0.015644..0.13886, f0_hz=1.9988e+06, q=1.0239, code=13, lp_hp_gain_pct=-1.1925, lp_hp_phase_deg=-0.18293, lp_hp_gain_q2_pct=0.6807, lp_hp_phase_q2_deg=-0.43645
row function_typ, met on the schematic: 0.42881 dB (at most 0.5) at ff_3v0_hot
row function, met on the schematic: 0.42881 dB (at most 1) at ff_3v0_hot
row bp_gain, met on the schematic: 0.13886 dB (at least -0.5, at most 0.5) at ff_3v0_hot; 2 values from 0.015644 to 0.13886
outputs ff_3v0_hot: notch_depth_db=48.833, notch_f_hz=1.9895e+06, allpass_db=0.18751, allpass_phase_deg=183.96, notch_depth_q2_db=37.498, notch_f_q2_hz=2.0044e+06, allpass_q2_db=0.38202, allpass_phase_q2_deg=181.32, aen_f0_shift_pct=-0.0010362, aen_q2_shift_pct=-0.010469, aen_bp_shift_db=-0.00027227, code=13
```

## ss_3v0_hot

```
conveyor ss_3v0_hot: net_phase_deg=-0.29999..2.7704
q0 code0: phase_deg zc3 -4.06489 bp3 -4.01267 y3 -0.937483 zf1 -4.14327 zo1 -8.62819 zf2 -4.3865 zo2 -4.9928
q0 code0: gain zc3 0.98307 zf1 0.980699 zf2 1.07559 zo2 1.07256 x_phase_deg x3 -0.934049 x1 -0.845688 x2 -1.69737
q0 code0: za_against_twin_pct za3 0.00327417 za1 -0.00961707 za2 -0.0216028 za_against_twin_deg za3 -0.146948 za1 -0.190584 za2 -0.164187
q0 code0: lead_deg 3.83744 inductor_path_deg -4.37073 capacitor_path_deg -4.3865 net_deg 0.0157729
q0 code15: phase_deg zc3 -4.06489 bp3 -4.01267 y3 -0.937483 zf1 -4.14327 zo1 -8.62819 zf2 -4.5286 zo2 -5.13397
q0 code15: gain zc3 0.98307 zf1 0.980699 zf2 1.04816 zo2 1.04522 x_phase_deg x3 -0.934049 x1 -0.845688 x2 -1.87583
q0 code15: za_against_twin_pct za3 0.00327415 za1 -0.00961697 za2 -0.0180856 za_against_twin_deg za3 -0.146948 za1 -0.190584 za2 -0.16475
q0 code15: lead_deg 6.44998 inductor_path_deg -1.75819 capacitor_path_deg -4.5286 net_deg 2.77041
q1 code0: phase_deg zc3 -3.39239 bp3 -3.33997 y3 0.289418 zf1 -5.13209 zo1 -9.52844 zf2 -4.38705 zo2 -4.99321
q1 code0: gain zc3 0.985291 zf1 0.978287 zf2 1.07559 zo2 1.07256 x_phase_deg x3 -0.638719 x1 -1.4504 x2 -1.69737
q1 code0: za_against_twin_pct za3 -0.00118724 za1 -0.00804381 za2 -0.0212778 za_against_twin_deg za3 -0.136505 za1 -0.186888 za2 -0.164159
q1 code0: lead_deg 3.83744 inductor_path_deg -4.68704 capacitor_path_deg -4.38705 net_deg -0.299988
q1 code15: phase_deg zc3 -3.39239 bp3 -3.33997 y3 0.289418 zf1 -5.13209 zo1 -9.52844 zf2 -4.52894 zo2 -5.13423
q1 code15: gain zc3 0.985291 zf1 0.978287 zf2 1.04816 zo2 1.04523 x_phase_deg x3 -0.638719 x1 -1.4504 x2 -1.87583
q1 code15: za_against_twin_pct za3 -0.00118729 za1 -0.00804375 za2 -0.0178849 za_against_twin_deg za3 -0.136505 za1 -0.186888 za2 -0.164732
q1 code15: lead_deg 6.44998 inductor_path_deg -2.0745 capacitor_path_deg -4.52894 net_deg 2.45444
vag ss_3v0_hot: vag_v=1.4958, vag_err_mv=-4.1827, idd_ua=124.56, ib3_ua=9.8332, ib1_ua=9.8332, ib2_ua=9.8332, ibt_ua=9.8332, vag_source5_mv=-4.2216, vag_sink5_mv=-4.1432, pulled_ib3_ua=4.7489e-12, pulled_ib1_ua=9.8332, pulled_vag_err_mv=-4.1827, ib3_span_pct=0.00060228, vag_zout_2mhz_ohm=45.749, vag_zout_10mhz_ohm=245.88, vag_zout_peak_ohm=1109.4, ugf_hz=3.719e+07, phase_deg=-111.53, vag_pm_deg=68.473, loop_dc_db=37.008, step_max=1.5066, step_min=1.4848, vag_settle_us=9.9564, ib_settle_us=8.0514, ib1_final_ua=9.8332, vag_step_mv=21.735
rq ss_3v0_hot: r1_q1_ohm=22242, r2_q1_ohm=22403, idd_q1_na=0.0085998, r1_q2_ohm=11179, r2_q2_ohm=44485, idd_q2_na=0.0090722, r1_ten_ohm=22242, r2_ten_ohm=22403
testpath ss_3v0_hot: tp_offset=8.6594e-09, tp_op=1.1313e-06, tp_zp=9.4333e-07, tp_lp=4.9583e-06, tp_lp10=5.0266e-06, tp_zmax=1.4853, tp_om=-1.2518e-06, tp_zm=-1.0566e-06, tp_lm=-5.1183e-06, tp_lm10=-5.117e-06, tp_zmin=1.38, tp_gain=1.1916, tp_limit_pos_ua=4.9583, tp_limit_neg_ua=-5.1183, tp_inj_at_8ua_ua=5.0266, tp_inj_at_minus_8ua_ua=-5.117, tp_limit_asym_pct=-3.1748, tp_offset_na=8.6594, tp_zt_min_v=1.38, tp_zt_max_v=1.4853, tp_lag=3.0699, tp_acg=1.1938, tp_phase_deg=3.0699, tp_gain_2mhz=1.1938, tp_zin=2.6186, tp_zin_10mhz_kohm=2.6186, tz1=1.5008e-06, tz2=1.7493e-06, tr=1.5233e-06, tf=1.7756e-06 and 35 more
docciii ss_3v0_hot: iy_in=2.2218e-05..4.4379e-05, ibp_out=2.2148e-05..4.4199e-05, bp_gain_db=-0.03515..-0.027527
ac ss_3v0_hot: response_error_db=0.069636, bp_gain_db=0.069636..0.31147, f0_hz=2.017e+06, q=1.0554, code=1, lp_hp_gain_pct=0.18761, lp_hp_phase_deg=-1.721, lp_hp_gain_q2_pct=1.2138, lp_hp_phase_q2_deg=-2.0287
row function_typ, met on the schematic: 0.069636 dB (at most 0.5) at ss_3v0_hot
row function, met on the schematic: 0.069636 dB (at most 1) at ss_3v0_hot
row bp_gain, met on the schematic: 0.31147 dB (at least -0.5, at most 0.5) at ss_3v0_hot; 2 values from 0.069636 to 0.31147
outputs ss_3v0_hot: notch_depth_db=31.395, notch_f_hz=2.0212e+06, allpass_db=-0.3535, allpass_phase_deg=183.65, notch_depth_q2_db=22.756, notch_f_q2_hz=2.0445e+06, allpass_q2_db=0.97908, allpass_phase_q2_deg=181.26, aen_f0_shift_pct=-0.00068498, aen_q2_shift_pct=-0.011021, aen_bp_shift_db=-0.00028271, code=1
```

## ff_3v6_cold

```
conveyor ff_3v6_cold: net_phase_deg=-0.37212..1.5594
q0 code0: phase_deg zc3 -3.1894 bp3 -3.14764 y3 -1.27669 zf1 -3.31239 zo1 -5.91644 zf2 -3.76297 zo2 -3.96826
q0 code0: gain zc3 0.987886 zf1 0.986441 zf2 1.09157 zo2 1.08999 x_phase_deg x3 -0.613292 x1 -0.55262 x2 -1.09581
q0 code0: za_against_twin_pct za3 0.00421151 za1 -0.0586916 za2 -0.0152819 za_against_twin_deg za3 -0.109062 za1 -0.145141 za2 -0.119984
q0 code0: lead_deg 2.5574 inductor_path_deg -3.94439 capacitor_path_deg -3.76297 net_deg -0.181421
q0 code15: phase_deg zc3 -3.1894 bp3 -3.14764 y3 -1.27669 zf1 -3.31239 zo1 -5.91644 zf2 -3.77947 zo2 -3.98356
q0 code15: gain zc3 0.987886 zf1 0.986441 zf2 1.05489 zo2 1.05338 x_phase_deg x3 -0.613292 x1 -0.55262 x2 -1.14344
q0 code15: za_against_twin_pct za3 0.00421169 za1 -0.0586913 za2 -0.0105807 za_against_twin_deg za3 -0.109062 za1 -0.145141 za2 -0.120182
q0 code15: lead_deg 4.28168 inductor_path_deg -2.22012 capacitor_path_deg -3.77947 net_deg 1.55935
q1 code0: phase_deg zc3 -2.68811 bp3 -2.6463 y3 -0.336159 zf1 -4.00495 zo1 -6.59292 zf2 -3.76354 zo2 -3.96869
q1 code0: gain zc3 0.98921 zf1 0.985189 zf2 1.09158 zo2 1.09 x_phase_deg x3 -0.429293 x1 -0.931147 x2 -1.09581
q1 code0: za_against_twin_pct za3 -0.00625686 za1 -0.0579618 za2 -0.0148449 za_against_twin_deg za3 -0.0994961 za1 -0.143156 za2 -0.119797
q1 code0: lead_deg 2.5574 inductor_path_deg -4.13566 capacitor_path_deg -3.76354 net_deg -0.372117
q1 code15: phase_deg zc3 -2.68811 bp3 -2.6463 y3 -0.33616 zf1 -4.00495 zo1 -6.59292 zf2 -3.77982 zo2 -3.98384
q1 code15: gain zc3 0.98921 zf1 0.985189 zf2 1.0549 zo2 1.05338 x_phase_deg x3 -0.429293 x1 -0.931147 x2 -1.14345
q1 code15: za_against_twin_pct za3 -0.00625651 za1 -0.0579617 za2 -0.0103068 za_against_twin_deg za3 -0.0994964 za1 -0.143157 za2 -0.120065
q1 code15: lead_deg 4.28168 inductor_path_deg -2.41138 capacitor_path_deg -3.77982 net_deg 1.36844
vag ff_3v6_cold: vag_v=1.7992, vag_err_mv=-0.8043, idd_ua=130.1, ib3_ua=9.8515, ib1_ua=9.8515, ib2_ua=9.8515, ibt_ua=9.8515, vag_source5_mv=-0.83153, vag_sink5_mv=-0.77667, pulled_ib3_ua=-1.469e-11, pulled_ib1_ua=9.8515, pulled_vag_err_mv=-0.8043, ib3_span_pct=0.00045429, vag_zout_2mhz_ohm=25.806, vag_zout_10mhz_ohm=140.36, vag_zout_peak_ohm=992.15, ugf_hz=5.2376e+07, phase_deg=-120.22, vag_pm_deg=59.78, loop_dc_db=37.891, step_max=1.8073, step_min=1.791, vag_settle_us=9.9614, ib_settle_us=6.4714, ib1_final_ua=9.8515, vag_step_mv=16.328
rq ff_3v6_cold: r1_q1_ohm=17889, r2_q1_ohm=17956, idd_q1_na=0.0095194, r1_q2_ohm=8968, r2_q2_ohm=35778, idd_q2_na=0.00953, r1_ten_ohm=17889, r2_ten_ohm=17956
testpath ff_3v6_cold: tp_offset=-1.6228e-08, tp_op=1.1119e-06, tp_zp=9.5818e-07, tp_lp=4.9468e-06, tp_lp10=5.0163e-06, tp_zmax=1.4102, tp_om=-1.2512e-06, tp_zm=-1.0418e-06, tp_lm=-5.1545e-06, tp_lm10=-5.1537e-06, tp_zmin=1.3262, tp_gain=1.1816, tp_limit_pos_ua=4.9468, tp_limit_neg_ua=-5.1545, tp_inj_at_8ua_ua=5.0163, tp_inj_at_minus_8ua_ua=-5.1537, tp_limit_asym_pct=-4.1125, tp_offset_na=-16.228, tp_zt_min_v=1.3261, tp_zt_max_v=1.4102, tp_lag=2.4302, tp_acg=1.1849, tp_phase_deg=2.4301, tp_gain_2mhz=1.1849, tp_zin=1.708, tp_zin_10mhz_kohm=1.708, tz1=1.5006e-06, tz2=1.7495e-06, tr=1.5189e-06, tf=1.7713e-06 and 35 more
docciii ff_3v6_cold: iy_in=2.7708e-05..5.5354e-05, ibp_out=2.7647e-05..5.5223e-05, bp_gain_db=-0.020583..-0.01919
ac ff_3v6_cold: response_error_db=0.27775, bp_gain_db=-0.33204..-0.1984, f0_hz=2.0343e+06, q=1.005, code=13, lp_hp_gain_pct=0.15228, lp_hp_phase_deg=0.91269, lp_hp_gain_q2_pct=1.1226, lp_hp_phase_q2_deg=0.82767
row function_typ, met on the schematic: 0.27775 dB (at most 0.5) at ff_3v6_cold
row function, met on the schematic: 0.27775 dB (at most 1) at ff_3v6_cold
row bp_gain, met on the schematic: -0.33204 dB (at least -0.5, at most 0.5) at ff_3v6_cold; 2 values from -0.33204 to -0.1984
outputs ff_3v6_cold: notch_depth_db=32.417, notch_f_hz=2.0373e+06, allpass_db=-0.3783, allpass_phase_deg=182.49, notch_depth_q2_db=28.725, notch_f_q2_hz=2.0522e+06, allpass_q2_db=-0.71946, allpass_phase_q2_deg=180.13, aen_f0_shift_pct=-0.0017052, aen_q2_shift_pct=-0.0073617, aen_bp_shift_db=-0.00018073, code=13
```

## ss_bcs

```
conveyor ss_bcs: net_phase_deg=-0.48134..1.4768
q0 code0: phase_deg zc3 -3.2824 bp3 -3.24042 y3 -1.44717 zf1 -3.41718 zo1 -6.16076 zf2 -3.86906 zo2 -4.03636
q0 code0: gain zc3 0.984484 zf1 0.982322 zf2 1.09247 zo2 1.09121 x_phase_deg x3 -0.676604 x1 -0.60638 x2 -1.14184
q0 code0: za_against_twin_pct za3 -0.00708495 za1 -0.03449 za2 -0.0133993 za_against_twin_deg za3 -0.118908 za1 -0.159094 za2 -0.127427
q0 code0: lead_deg 2.55943 inductor_path_deg -4.14015 capacitor_path_deg -3.86906 net_deg -0.271091
q0 code15: phase_deg zc3 -3.2824 bp3 -3.24042 y3 -1.44717 zf1 -3.41718 zo1 -6.16076 zf2 -3.89331 zo2 -4.05958
q0 code15: gain zc3 0.984484 zf1 0.982322 zf2 1.05492 zo2 1.05373 x_phase_deg x3 -0.676604 x1 -0.60638 x2 -1.19793
q0 code15: za_against_twin_pct za3 -0.00708477 za1 -0.0344897 za2 -0.00929931 za_against_twin_deg za3 -0.118908 za1 -0.159094 za2 -0.127711
q0 code15: lead_deg 4.28303 inductor_path_deg -2.41655 capacitor_path_deg -3.89331 net_deg 1.47676
q1 code0: phase_deg zc3 -2.76244 bp3 -2.72037 y3 -0.474785 zf1 -4.14805 zo1 -6.8249 zf2 -3.86972 zo2 -4.03686
q1 code0: gain zc3 0.985959 zf1 0.980753 zf2 1.09247 zo2 1.09122 x_phase_deg x3 -0.469851 x1 -1.0329 x2 -1.14185
q1 code0: za_against_twin_pct za3 -0.0177749 za1 -0.0337827 za2 -0.0128969 za_against_twin_deg za3 -0.109975 za1 -0.155536 za2 -0.12722
q1 code0: lead_deg 2.55943 inductor_path_deg -4.35106 capacitor_path_deg -3.86972 net_deg -0.481339
q1 code15: phase_deg zc3 -2.76244 bp3 -2.72037 y3 -0.474786 zf1 -4.14805 zo1 -6.8249 zf2 -3.89373 zo2 -4.0599
q1 code15: gain zc3 0.985959 zf1 0.980753 zf2 1.05493 zo2 1.05373 x_phase_deg x3 -0.469851 x1 -1.0329 x2 -1.19793
q1 code15: za_against_twin_pct za3 -0.0177746 za1 -0.0337826 za2 -0.00898377 za_against_twin_deg za3 -0.109975 za1 -0.155536 za2 -0.12758
q1 code15: lead_deg 4.28303 inductor_path_deg -2.62746 capacitor_path_deg -3.89373 net_deg 1.26627
vag ss_bcs: vag_v=1.4949, vag_err_mv=-5.0855, idd_ua=119.63, ib3_ua=9.8147, ib1_ua=9.8147, ib2_ua=9.8147, ibt_ua=9.8147, vag_source5_mv=-5.1192, vag_sink5_mv=-5.0512, pulled_ib3_ua=4.3368e-13, pulled_ib1_ua=9.8147, pulled_vag_err_mv=-5.0855, ib3_span_pct=0.00051859, vag_zout_2mhz_ohm=32.006, vag_zout_10mhz_ohm=173.31, vag_zout_peak_ohm=1057.8, ugf_hz=4.637e+07, phase_deg=-119.72, vag_pm_deg=60.277, loop_dc_db=37.239, step_max=1.5042, step_min=1.4855, vag_settle_us=9.9514, ib_settle_us=8.8114, ib1_final_ua=9.8147, vag_step_mv=18.617
rq ss_bcs: r1_q1_ohm=17889, r2_q1_ohm=18017, idd_q1_na=1.2599e-05, r1_q2_ohm=8989.6, r2_q2_ohm=35778, idd_q2_na=1.5657e-05, r1_ten_ohm=17889, r2_ten_ohm=18017
testpath ss_bcs: tp_offset=-3.8366e-08, tp_op=1.0452e-06, tp_zp=9.1092e-07, tp_lp=4.9483e-06, tp_lp10=5.0108e-06, tp_zmax=1.6465, tp_om=-1.3369e-06, tp_zm=-1.089e-06, tp_lm=-5.1159e-06, tp_lm10=-5.1155e-06, tp_zmin=1.5558, tp_gain=1.1911, tp_limit_pos_ua=4.9483, tp_limit_neg_ua=-5.1159, tp_inj_at_8ua_ua=5.0108, tp_inj_at_minus_8ua_ua=-5.1155, tp_limit_asym_pct=-3.3297, tp_offset_na=-38.366, tp_zt_min_v=1.5557, tp_zt_max_v=1.6465, tp_lag=2.4798, tp_acg=1.193, tp_phase_deg=2.4798, tp_gain_2mhz=1.193, tp_zin=1.7786, tp_zin_10mhz_kohm=1.7786, tz1=1.5012e-06, tz2=1.7488e-06, tr=1.5222e-06, tf=1.7724e-06 and 35 more
docciii ss_bcs: iy_in=2.759e-05..5.5108e-05, ibp_out=2.7557e-05..5.5034e-05, bp_gain_db=-0.011711..-0.010512
ac ss_bcs: response_error_db=0.30183, bp_gain_db=-0.25049..-0.16052, f0_hz=2.0253e+06, q=1.0106, code=13, lp_hp_gain_pct=-0.056149, lp_hp_phase_deg=0.55693, lp_hp_gain_q2_pct=1.1235, lp_hp_phase_q2_deg=0.42181
row function_typ, met on the schematic: 0.30183 dB (at most 0.5) at ss_bcs
row function, met on the schematic: 0.30183 dB (at most 1) at ss_bcs
row bp_gain, met on the schematic: -0.25049 dB (at least -0.5, at most 0.5) at ss_bcs; 2 values from -0.25049 to -0.16052
outputs ss_bcs: notch_depth_db=34.989, notch_f_hz=2.0262e+06, allpass_db=-0.29662, allpass_phase_deg=182.69, notch_depth_q2_db=32.559, notch_f_q2_hz=2.0428e+06, allpass_q2_db=-0.55346, allpass_phase_q2_deg=180.18, aen_f0_shift_pct=-0.0017086, aen_q2_shift_pct=-0.0074158, aen_bp_shift_db=-0.00020433, code=13
```

## ff_wcs

```
conveyor ff_wcs: net_phase_deg=-0.16483..2.8502
q0 code0: phase_deg zc3 -3.95691 bp3 -3.90493 y3 -0.700488 zf1 -4.02686 zo1 -8.30096 zf2 -4.26608 zo2 -4.90675
q0 code0: gain zc3 0.986696 zf1 0.984927 zf2 1.07497 zo2 1.07195 x_phase_deg x3 -0.842144 x1 -0.765053 x2 -1.62282
q0 code0: za_against_twin_pct za3 0.00936908 za1 -0.0742206 za2 -0.0274657 za_against_twin_deg za3 -0.139522 za1 -0.175922 za2 -0.157292
q0 code0: lead_deg 3.8445 inductor_path_deg -4.13927 capacitor_path_deg -4.26608 net_deg 0.126812
q0 code15: phase_deg zc3 -3.95691 bp3 -3.90493 y3 -0.700488 zf1 -4.02686 zo1 -8.30096 zf2 -4.38672 zo2 -5.02628
q0 code15: gain zc3 0.986696 zf1 0.984927 zf2 1.04803 zo2 1.0451 x_phase_deg x3 -0.842144 x1 -0.765053 x2 -1.7781
q0 code15: za_against_twin_pct za3 0.00936907 za1 -0.0742205 za2 -0.0234132 za_against_twin_deg za3 -0.139522 za1 -0.175922 za2 -0.157809
q0 code15: lead_deg 6.44726 inductor_path_deg -1.53651 capacitor_path_deg -4.38672 net_deg 2.8502
q1 code0: phase_deg zc3 -3.31129 bp3 -3.25916 y3 0.493887 zf1 -4.96462 zo1 -9.21236 zf2 -4.26657 zo2 -4.90712
q1 code0: gain zc3 0.988701 zf1 0.982953 zf2 1.07497 zo2 1.07195 x_phase_deg x3 -0.577957 x1 -1.30475 x2 -1.62282
q1 code0: za_against_twin_pct za3 0.00527748 za1 -0.0731384 za2 -0.0271714 za_against_twin_deg za3 -0.128352 za1 -0.174272 za2 -0.157262
q1 code0: lead_deg 3.8445 inductor_path_deg -4.4314 capacitor_path_deg -4.26657 net_deg -0.164828
q1 code15: phase_deg zc3 -3.31129 bp3 -3.25916 y3 0.493888 zf1 -4.96462 zo1 -9.21236 zf2 -4.38702 zo2 -5.02651
q1 code15: gain zc3 0.988701 zf1 0.982953 zf2 1.04803 zo2 1.0451 x_phase_deg x3 -0.577957 x1 -1.30475 x2 -1.7781
q1 code15: za_against_twin_pct za3 0.00527745 za1 -0.0731383 za2 -0.0232317 za_against_twin_deg za3 -0.128353 za1 -0.174272 za2 -0.157791
q1 code15: lead_deg 6.44726 inductor_path_deg -1.82865 capacitor_path_deg -4.38702 net_deg 2.55837
vag ff_wcs: vag_v=1.8002, vag_err_mv=0.17628, idd_ua=133.4, ib3_ua=9.8655, ib1_ua=9.8655, ib2_ua=9.8655, ibt_ua=9.8655, vag_source5_mv=0.14503, vag_sink5_mv=0.20797, pulled_ib3_ua=-1.8426e-12, pulled_ib1_ua=9.8655, pulled_vag_err_mv=0.17628, ib3_span_pct=0.00052676, vag_zout_2mhz_ohm=37.908, vag_zout_10mhz_ohm=205.5, vag_zout_peak_ohm=1067.6, ugf_hz=4.1897e+07, phase_deg=-112.32, vag_pm_deg=67.676, loop_dc_db=37.911, step_max=1.81, step_min=1.7902, vag_settle_us=9.9664, ib_settle_us=5.8514, ib1_final_ua=9.8655, vag_step_mv=19.76
rq ff_wcs: r1_q1_ohm=22242, r2_q1_ohm=22333, idd_q1_na=0.20725, r1_q2_ohm=11153, r2_q2_ohm=44485, idd_q2_na=0.22174, r1_ten_ohm=22242, r2_ten_ohm=22333
testpath ff_wcs: tp_offset=2.8367e-08, tp_op=1.1958e-06, tp_zp=9.8991e-07, tp_lp=4.9598e-06, tp_lp10=5.0269e-06, tp_zmax=1.2526, tp_om=-1.1696e-06, tp_zm=-1.01e-06, tp_lm=-5.1575e-06, tp_lm10=-5.155e-06, tp_zmin=1.1543, tp_gain=1.1827, tp_limit_pos_ua=4.9598, tp_limit_neg_ua=-5.1575, tp_inj_at_8ua_ua=5.0269, tp_inj_at_minus_8ua_ua=-5.155, tp_limit_asym_pct=-3.9082, tp_offset_na=28.367, tp_zt_min_v=1.1543, tp_zt_max_v=1.2526, tp_lag=3.0443, tp_acg=1.1861, tp_phase_deg=3.0443, tp_gain_2mhz=1.1861, tp_zin=2.4864, tp_zin_10mhz_kohm=2.4864, tz1=1.5001e-06, tz2=1.7499e-06, tr=1.5189e-06, tf=1.7739e-06 and 35 more
docciii ff_wcs: iy_in=2.2321e-05..4.4593e-05, ibp_out=2.2224e-05..4.4361e-05, bp_gain_db=-0.045313..-0.037786
ac ff_wcs: response_error_db=0.020794, bp_gain_db=0.020794..0.1983, f0_hz=2.0255e+06, q=1.0484, code=1, lp_hp_gain_pct=0.59371, lp_hp_phase_deg=-1.2542, lp_hp_gain_q2_pct=1.3141, lp_hp_phase_q2_deg=-1.4876
row function_typ, met on the schematic: 0.020794 dB (at most 0.5) at ff_wcs
row function, met on the schematic: 0.020794 dB (at most 1) at ff_wcs
row bp_gain, met on the schematic: 0.1983 dB (at least -0.5, at most 0.5) at ff_wcs; 2 values from 0.020794 to 0.1983
outputs ff_wcs: notch_depth_db=32.623, notch_f_hz=2.0308e+06, allpass_db=-0.42103, allpass_phase_deg=183.57, notch_depth_q2_db=24.94, notch_f_q2_hz=2.0538e+06, allpass_q2_db=0.73505, allpass_phase_q2_deg=181.33, aen_f0_shift_pct=-0.00044135, aen_q2_shift_pct=-0.011602, aen_bp_shift_db=-0.00027512, code=1
```

## ss_3v6_cold

```
conveyor ss_3v6_cold: net_phase_deg=-0.19165..2.6396
q0 code0: phase_deg zc3 -3.3457 bp3 -3.29477 y3 0.346081 zf1 -3.36564 zo1 -7.05561 zf2 -2.9458 zo2 -3.82874
q0 code0: gain zc3 0.988071 zf1 0.98605 zf2 1.07912 zo2 1.07576 x_phase_deg x3 -0.654465 x1 -0.58247 x2 -1.32175
q0 code0: za_against_twin_pct za3 0.0272606 za1 -0.0458028 za2 -0.0143352 za_against_twin_deg za3 -0.111636 za1 -0.149236 za2 -0.129172
q0 code0: lead_deg 3.77355 inductor_path_deg -2.9378 capacitor_path_deg -2.9458 net_deg 0.00800562
q0 code15: phase_deg zc3 -3.3457 bp3 -3.29477 y3 0.346081 zf1 -3.36564 zo1 -7.05561 zf2 -3.00778 zo2 -3.88982
q0 code15: gain zc3 0.988071 zf1 0.98605 zf2 1.04924 zo2 1.04599 x_phase_deg x3 -0.654465 x1 -0.58247 x2 -1.41348
q0 code15: za_against_twin_pct za3 0.0272608 za1 -0.0458025 za2 -0.0104059 za_against_twin_deg za3 -0.111636 za1 -0.149236 za2 -0.129517
q0 code15: lead_deg 6.34321 inductor_path_deg -0.368139 capacitor_path_deg -3.00778 net_deg 2.63964
q1 code0: phase_deg zc3 -2.76376 bp3 -2.71269 y3 1.46964 zf1 -4.14766 zo1 -7.77696 zf2 -2.94622 zo2 -3.82906
q1 code0: gain zc3 0.989682 zf1 0.984638 zf2 1.07912 zo2 1.07576 x_phase_deg x3 -0.457152 x1 -0.986806 x2 -1.32176
q1 code0: za_against_twin_pct za3 0.0150026 za1 -0.0443684 za2 -0.0140204 za_against_twin_deg za3 -0.100516 za1 -0.146031 za2 -0.129053
q1 code0: lead_deg 3.77355 inductor_path_deg -3.13787 capacitor_path_deg -2.94622 net_deg -0.191651
q1 code15: phase_deg zc3 -2.76376 bp3 -2.71269 y3 1.46964 zf1 -4.14766 zo1 -7.77696 zf2 -3.00804 zo2 -3.89002
q1 code15: gain zc3 0.989682 zf1 0.984638 zf2 1.04924 zo2 1.04599 x_phase_deg x3 -0.457152 x1 -0.986806 x2 -1.41348
q1 code15: za_against_twin_pct za3 0.015003 za1 -0.0443682 za2 -0.0102113 za_against_twin_deg za3 -0.100516 za1 -0.146031 za2 -0.129444
q1 code15: lead_deg 6.34321 inductor_path_deg -0.568216 capacitor_path_deg -3.00804 net_deg 2.43982
vag ss_3v6_cold: vag_v=1.7971, vag_err_mv=-2.9006, idd_ua=125.18, ib3_ua=9.8235, ib1_ua=9.8235, ib2_ua=9.8235, ibt_ua=9.8235, vag_source5_mv=-2.9299, vag_sink5_mv=-2.8708, pulled_ib3_ua=-5.2042e-12, pulled_ib1_ua=9.8235, pulled_vag_err_mv=-2.9006, ib3_span_pct=0.00042068, vag_zout_2mhz_ohm=30.49, vag_zout_10mhz_ohm=164.86, vag_zout_peak_ohm=1023.7, ugf_hz=5.0268e+07, phase_deg=-114.29, vag_pm_deg=65.713, loop_dc_db=37.823, step_max=1.8057, step_min=1.7884, vag_settle_us=9.9664, ib_settle_us=7.3364, ib1_final_ua=9.8235, vag_step_mv=17.297
rq ss_3v6_cold: r1_q1_ohm=21848, r2_q1_ohm=21939, idd_q1_na=2.1741e-05, r1_q2_ohm=10956, r2_q2_ohm=43696, idd_q2_na=2.5382e-05, r1_ten_ohm=21848, r2_ten_ohm=21939
testpath ss_3v6_cold: tp_offset=-2.1543e-08, tp_op=1.0571e-06, tp_zp=9.1068e-07, tp_lp=4.9348e-06, tp_lp10=5.0098e-06, tp_zmax=1.6477, tp_om=-1.3174e-06, tp_zm=-1.0893e-06, tp_lm=-5.1476e-06, tp_lm10=-5.1471e-06, tp_zmin=1.5586, tp_gain=1.1873, tp_limit_pos_ua=4.9348, tp_limit_neg_ua=-5.1476, tp_inj_at_8ua_ua=5.0098, tp_inj_at_minus_8ua_ua=-5.1471, tp_limit_asym_pct=-4.2212, tp_offset_na=-21.543, tp_zt_min_v=1.5586, tp_zt_max_v=1.6477, tp_lag=2.5261, tp_acg=1.1897, tp_phase_deg=2.5261, tp_gain_2mhz=1.1897, tp_zin=1.8186, tp_zin_10mhz_kohm=1.8186, tz1=1.5012e-06, tz2=1.7488e-06, tr=1.5217e-06, tf=1.7725e-06 and 35 more
docciii ss_3v6_cold: iy_in=2.276e-05..4.549e-05, ibp_out=2.2647e-05..4.5225e-05, bp_gain_db=-0.050901..-0.043071
ac ss_3v6_cold: response_error_db=0.13018, bp_gain_db=-0.1508..-0.13018, f0_hz=2.0467e+06, q=1.0361, code=1, lp_hp_gain_pct=1.7863, lp_hp_phase_deg=-0.56967, lp_hp_gain_q2_pct=1.7816, lp_hp_phase_q2_deg=-0.66928
row function_typ, met on the schematic: 0.13018 dB (at most 0.5) at ss_3v6_cold
row function, met on the schematic: 0.13018 dB (at most 1) at ss_3v6_cold
row bp_gain, met on the schematic: -0.1508 dB (at least -0.5, at most 0.5) at ss_3v6_cold; 2 values from -0.1508 to -0.13018
outputs ss_3v6_cold: notch_depth_db=43.865, notch_f_hz=2.068e+06, allpass_db=-0.37765, allpass_phase_deg=182.05, notch_depth_q2_db=34.465, notch_f_q2_hz=2.0866e+06, allpass_q2_db=-0.56796, allpass_phase_q2_deg=179.94, aen_f0_shift_pct=-0.001451, aen_q2_shift_pct=-0.0083893, aen_bp_shift_db=-0.00019615, code=1
```
