# make crossings

Command: `signoff sim signoff/crossings.toml bias_op stage_ramp ramp_core gate_driver logic_cosim comparator --corner ss_cold_1v7_low_rc,ff_hot_1v7,ff_hot_1v9_high_rc,ss_cold_1v9 -j 3 --out build/sim/crossings`, on f5c2b08-dirty, exit status 1.

## Printed

```
bias_op ss_cold_1v7_low_rc: ibiasp=6.2664e-07, istage=6.249e-06, current_ratio=9.9722, itail=6.2554e-07, viref=0.33536, vbp_v=0.33536, vbc_v=0.27291, vbn_v=0.74386, vsd_source=0.2881, vsd_input=0.29471, vsd_cascode=0.25541, vdsat_source=0.2342, vdsat_cascode=0.061998, gm_over_id_source=7.0324, x_stage_charge=1.1565, x_stage_idle=1.1519, x_ref_charge=1.054, x_ref_idle=1.0484, dump_stage=0.028256, dump_ref=0.035923
bias_op ff_hot_1v7: ibiasp=6.2659e-07, istage=6.2602e-06, current_ratio=9.9909, itail=6.2792e-07, viref=0.47877, vbp_v=0.47877, vbc_v=0.38057, vbn_v=0.65177, vsd_source=0.39191, vsd_input=0.39684, vsd_cascode=0.36271, vdsat_source=0.27303, vdsat_cascode=0.078317, gm_over_id_source=6.1051, x_stage_charge=0.94538, x_stage_idle=0.93768, x_ref_charge=0.81368, x_ref_idle=0.80491, dump_stage=0.045951, dump_ref=0.051066
bias_op ff_hot_1v9_high_rc: ibiasp=6.2689e-07, istage=6.2664e-06, current_ratio=9.9959, itail=6.2821e-07, viref=0.67901, vbp_v=0.67901, vbc_v=0.50658, vbn_v=0.65181, vsd_source=0.4529, vsd_input=0.45667, vsd_cascode=0.47198, vdsat_source=0.27285, vdsat_cascode=0.078376, gm_over_id_source=6.134, x_stage_charge=0.97512, x_stage_idle=0.9674, x_ref_charge=0.84269, x_ref_idle=0.83395, dump_stage=0.045989, dump_ref=0.051077
bias_op ss_cold_1v9: ibiasp=6.2666e-07, istage=6.2605e-06, current_ratio=9.9903, itail=6.2542e-07, viref=0.53615, vbp_v=0.53615, vbc_v=0.40539, vbn_v=0.74385, vsd_source=0.34438, vsd_input=0.34989, vsd_cascode=0.37115, vdsat_source=0.23358, vdsat_cascode=0.061978, gm_over_id_source=7.1546, x_stage_charge=1.1845, x_stage_idle=1.1798, x_ref_charge=1.0814, x_ref_idle=1.0758, dump_stage=0.028319, dump_ref=0.03593
ramp_core ss_cold_1v7_low_rc: v1a=0.11694, v1b=0.3639, v2a=0.042572, v2b=0.19118, held1=0.48987, held2=0.2436, held1_late=0.4899, vo_peak=0.4899, vr_a=0.12637, vr_b=0.51886, vref_peak=0.68208, cross1=8.5563e-07, cross2=4.7908e-07, vref_reset_10ns=0.00067217, vref_reset_20ns=3.0659e-07, vref_reset_50ns=1.1131e-08, idda=-3.2504e-05, slope_stage1=0.024696, slope_stage2=0.024768, slope_ref=0.00065416, ratio1=37.752, ratio2=37.862, gain_error1_pct=-5.6195, gain_error2_pct=-5.3448, droop1_mv=0.0372, error1_lsb=-7.1069, error2_lsb=-3.3556, supply_ua=32.504
ramp_core ff_hot_1v7: v1a=0.10336, v1b=0.32234, v2a=0.037496, v2b=0.16914, held1=0.43409, held2=0.21556, held1_late=0.43413, vo_peak=0.43413, vr_a=0.1099, vr_b=0.45256, vref_peak=0.59514, cross1=8.6765e-07, cross2=4.8493e-07, vref_reset_10ns=0.0029926, vref_reset_20ns=9.0523e-06, vref_reset_50ns=1.8644e-08, idda=-3.2529e-05, slope_stage1=0.021898, slope_stage2=0.021941, slope_ref=0.00057109, ratio1=38.345, ratio2=38.42, gain_error1_pct=-4.1387, gain_error2_pct=-3.9507, droop1_mv=0.0452, error1_lsb=-5.1832, error2_lsb=-2.4189, supply_ua=32.529
ramp_core ff_hot_1v9_high_rc: v1a=0.091847, v1b=0.28759, v2a=0.03302, v2b=0.15062, held1=0.38751, held2=0.19202, held1_late=0.38756, vo_peak=0.38756, vr_a=0.096142, vr_b=0.39774, vref_peak=0.5233, cross1=8.7966e-07, cross2=4.9068e-07, vref_reset_10ns=0.0026086, vref_reset_20ns=8.7676e-06, vref_reset_50ns=1.5056e-08, idda=-3.2548e-05, slope_stage1=0.019574, slope_stage2=0.019601, slope_ref=0.00050266, ratio1=38.942, ratio2=38.994, gain_error1_pct=-2.6458, gain_error2_pct=-2.5153, droop1_mv=0.0483, error1_lsb=-3.2621, error2_lsb=-1.4987, supply_ua=32.548
ramp_core ss_cold_1v9: v1a=0.10358, v1b=0.3237, v2a=0.037382, v2b=0.16971, held1=0.43602, held2=0.21631, held1_late=0.43607, vo_peak=0.43607, vr_a=0.10974, vr_b=0.45276, vref_peak=0.5955, cross1=8.7073e-07, cross2=4.8633e-07, vref_reset_10ns=0.00048671, vref_reset_20ns=2.278e-07, vref_reset_50ns=1.0577e-08, idda=-3.253e-05, slope_stage1=0.022012, slope_stage2=0.022054, slope_ref=0.00057169, ratio1=38.503, ratio2=38.577, gain_error1_pct=-3.7437, gain_error2_pct=-3.5573, droop1_mv=0.0418, error1_lsb=-4.6912, error2_lsb=-2.1957, supply_ua=32.53
gate_driver ss_cold_1v7_low_rc: in_rise=1.0585e-09, in_fall=6.0577e-09, out_rise=1.2146e-09..1.2295e-09, out_fall=6.2172e-09..6.2278e-09, out_b_fall=1.2168e-09..1.2263e-09, out_b_rise=6.2126e-09..6.2238e-09, delay_ps_switch_in_rise_out=170.97, delay_ps_switch_in_rise_out_b=167.79, delay_ps_switch_in_fall_out=170.12, delay_ps_switch_in_fall_out_b=166.11, skew_ps_switch_in_rise=3.178, skew_ps_switch_in_fall=4.012, rise_fall_asymmetry_ps_switch=0.85, delay_ps_reset_in_rise_out=156.01, delay_ps_reset_in_rise_out_b=158.28, delay_ps_reset_in_fall_out=159.49, delay_ps_reset_in_fall_out_b=154.9, skew_ps_reset_in_rise=-2.27, skew_ps_reset_in_fall=4.591, rise_fall_asymmetry_ps_reset=-3.477, skew_ps_worst=4.591, rise_fall_asymmetry_ps_worst=3.477
gate_driver ff_hot_1v7: in_rise=1.0598e-09, in_fall=6.0591e-09, out_rise=1.1806e-09..1.1973e-09, out_fall=6.1715e-09..6.1816e-09, out_b_fall=1.1841e-09..1.1929e-09, out_b_rise=6.1729e-09..6.1848e-09, delay_ps_switch_in_rise_out=137.5, delay_ps_switch_in_rise_out_b=133.13, delay_ps_switch_in_fall_out=122.46, delay_ps_switch_in_fall_out_b=125.63, skew_ps_switch_in_rise=4.368, skew_ps_switch_in_fall=-3.172, rise_fall_asymmetry_ps_switch=15.046, delay_ps_reset_in_rise_out=120.78, delay_ps_reset_in_rise_out_b=124.29, delay_ps_reset_in_fall_out=112.38, delay_ps_reset_in_fall_out_b=113.71, skew_ps_reset_in_rise=-3.504, skew_ps_reset_in_fall=-1.325, rise_fall_asymmetry_ps_reset=8.398, skew_ps_worst=4.368, rise_fall_asymmetry_ps_worst=15.046
gate_driver ff_hot_1v9_high_rc: in_rise=1.0602e-09, in_fall=6.0593e-09, out_rise=1.165e-09..1.1785e-09, out_fall=6.1545e-09..6.1633e-09, out_b_fall=1.1694e-09..1.1771e-09, out_b_rise=6.1588e-09..6.1686e-09, delay_ps_switch_in_rise_out=118.28, delay_ps_switch_in_rise_out_b=116.95, delay_ps_switch_in_fall_out=103.98, delay_ps_switch_in_fall_out_b=109.28, skew_ps_switch_in_rise=1.333, skew_ps_switch_in_fall=-5.301, rise_fall_asymmetry_ps_switch=14.307, delay_ps_reset_in_rise_out=104.83, delay_ps_reset_in_rise_out_b=109.17, delay_ps_reset_in_fall_out=95.19, delay_ps_reset_in_fall_out_b=99.459, skew_ps_reset_in_rise=-4.343, skew_ps_reset_in_fall=-4.269, rise_fall_asymmetry_ps_reset=9.635, skew_ps_worst=5.301, rise_fall_asymmetry_ps_worst=14.307
gate_driver ss_cold_1v9: in_rise=1.0593e-09, in_fall=6.0583e-09, out_rise=1.1886e-09..1.2002e-09, out_fall=6.1853e-09..6.1945e-09, out_b_fall=1.1907e-09..1.1989e-09, out_b_rise=6.1866e-09..6.1953e-09, delay_ps_switch_in_rise_out=140.87, delay_ps_switch_in_rise_out_b=139.62, delay_ps_switch_in_fall_out=136.2, delay_ps_switch_in_fall_out_b=137.01, skew_ps_switch_in_rise=1.256, skew_ps_switch_in_fall=-0.819, rise_fall_asymmetry_ps_switch=4.675, delay_ps_reset_in_rise_out=129.33, delay_ps_reset_in_rise_out_b=131.4, delay_ps_reset_in_fall_out=127.02, delay_ps_reset_in_fall_out_b=128.32, skew_ps_reset_in_rise=-2.069, skew_ps_reset_in_fall=-1.3, rise_fall_asymmetry_ps_reset=2.308, skew_ps_worst=2.069, rise_fall_asymmetry_ps_worst=4.675
logic_cosim ss_cold_1v7_low_rc: vdd_level=1.7, event1=2.0098e-07, stop1=2.0275e-07, charge1_rise=2.0106e-07, charge1_fall=2.0283e-07, event2=2.185e-06, stop2=2.2028e-06, charge2_rise=2.1851e-06, charge2_fall=2.2028e-06, reset1_release=5.113e-08, park1_low=2.0761e-06, reset_ref_low=9.4875e-08, charge_ref_high=9.4875e-08, charge_ref_low=9.0738e-07, park1_high=2.9136e-06, reset1_high=2.9136e-06, c1_6=0, c1_5=0, c1_4=0, c1_3=1.7, c1_2=0, c1_1=1.7, c1_0=0, c2_6=1.7, c2_5=0, c2_4=0, c2_3=1.7, c2_2=0, c2_1=1.7, c2_0=0 and 23 more
logic_cosim ff_hot_1v7: vdd_level=1.7, event1=2.007e-07, stop1=2.0275e-07, charge1_rise=2.0078e-07, charge1_fall=2.0283e-07, event2=2.1847e-06, stop2=2.2028e-06, charge2_rise=2.1848e-06, charge2_fall=2.2028e-06, reset1_release=5.113e-08, park1_low=2.0761e-06, reset_ref_low=9.4875e-08, charge_ref_high=9.4875e-08, charge_ref_low=9.0738e-07, park1_high=2.9136e-06, reset1_high=2.9136e-06, c1_6=0, c1_5=0, c1_4=0, c1_3=1.7, c1_2=0, c1_1=1.7, c1_0=0, c2_6=1.7, c2_5=0, c2_4=0, c2_3=1.7, c2_2=0, c2_1=1.7, c2_0=0 and 23 more
logic_cosim ff_hot_1v9_high_rc: vdd_level=1.9, event1=2.0065e-07, stop1=2.0275e-07, charge1_rise=2.0073e-07, charge1_fall=2.0282e-07, event2=2.1847e-06, stop2=2.2028e-06, charge2_rise=2.1847e-06, charge2_fall=2.2028e-06, reset1_release=5.1126e-08, park1_low=2.0761e-06, reset_ref_low=9.4875e-08, charge_ref_high=9.4875e-08, charge_ref_low=9.0738e-07, park1_high=2.9136e-06, reset1_high=2.9136e-06, c1_6=0, c1_5=0, c1_4=0, c1_3=1.9, c1_2=0, c1_1=1.9, c1_0=0, c2_6=1.9, c2_5=0, c2_4=0, c2_3=1.9, c2_2=0, c2_1=1.9, c2_0=0 and 23 more
logic_cosim ss_cold_1v9: vdd_level=1.9, event1=2.0075e-07, stop1=2.0275e-07, charge1_rise=2.0083e-07, charge1_fall=2.0282e-07, event2=2.1848e-06, stop2=2.2028e-06, charge2_rise=2.1848e-06, charge2_fall=2.2028e-06, reset1_release=5.1126e-08, park1_low=2.0761e-06, reset_ref_low=9.4875e-08, charge_ref_high=9.4875e-08, charge_ref_low=9.0738e-07, park1_high=2.9136e-06, reset1_high=2.9136e-06, c1_6=0, c1_5=0, c1_4=0, c1_3=1.9, c1_2=0, c1_1=1.9, c1_0=0, c2_6=1.9, c2_5=0, c2_4=0, c2_3=1.9, c2_2=0, c2_1=1.9, c2_0=0 and 23 more
comparator ss_cold_1v7_low_rc: early_high=0.00027607..1.7323, t_comp=1.8373e-07..2.1598e-06, held_end=0.049996..0.56, held_first=0.049981..0.56002, held_high=0.050315..0.55979, held_low=0.050302..0.55981, ripple_max=0.050581..0.56055, ripple_min=0.049745..0.55934, out_high=0.0023529..0.025334, out_low=-0.024175..-0.00067681, vref_high=0.053076..0.56483, vref_low=0.048867..0.5607, lead_low_strobe_mv_p1_l50=-1.447, lead_high_strobe_mv_p1_l50=2.7483, move_mv_p1_l50=0.33895, strobe_move_mv_p1_l50=0.3453, ripple_mv_p1_l50=0.84696, offset_mv_p1_l50=0.42131, error_mv_p1_l50=0.76026, delay_ps_p1_l50=2183.9, lead_low_strobe_mv_p2_l50=-1.4342, lead_high_strobe_mv_p2_l50=2.7611, move_mv_p2_l50=0.31946, strobe_move_mv_p2_l50=0.33392, ripple_mv_p2_l50=0.83584, offset_mv_p2_l50=0.42247, error_mv_p2_l50=0.74193, delay_ps_p2_l50=2180.6, comp_parked=0.00011338..0.00011724, supply_run=-6.7556e-05..-5.8851e-05 and 38 more
comparator ff_hot_1v7: early_high=1.7097..1.7419, t_comp=1.8985e-07..2.2649e-06, held_end=0.049987..0.56, held_first=0.049994..0.56007, held_high=0.05026..0.56022, held_low=0.050246..0.56022, ripple_max=0.05052..0.56051, ripple_min=0.049702..0.55953, out_high=0.00015585..0.016203, out_low=-0.019088..-0.0027274, vref_high=0.050412..0.56019, vref_low=0.046681..0.55646, lead_low_strobe_mv_p1_l50=-3.6025, lead_high_strobe_mv_p1_l50=0.11355, move_mv_p1_l50=0.33366, strobe_move_mv_p1_l50=0.30288, ripple_mv_p1_l50=0.85375, offset_mv_p1_l50=-0.077813, error_mv_p1_l50=0.25585, delay_ps_p1_l50=2046.8, lead_low_strobe_mv_p2_l50=-3.565, lead_high_strobe_mv_p2_l50=0.15129, move_mv_p2_l50=0.27314, strobe_move_mv_p2_l50=0.26683, ripple_mv_p2_l50=0.81792, offset_mv_p2_l50=-0.071874, error_mv_p2_l50=0.20127, delay_ps_p2_l50=2028.6, comp_parked=0.00011319..0.0002403, supply_run=-6.5342e-05..-5.7291e-05 and 38 more
comparator ff_hot_1v9_high_rc: early_high=1.921..1.9369, t_comp=2.0153e-07..2.3826e-06, held_end=0.04999..0.56, held_first=0.050015..0.56013, held_high=0.050252..0.56023, held_low=0.05024..0.56022, ripple_max=0.050527..0.5606, ripple_min=0.049674..0.55942, out_high=0.00085298..0.016205, out_low=-0.018442..-0.0035934, vref_high=0.051129..0.56259, vref_low=0.0478..0.55927, lead_low_strobe_mv_p1_l50=-2.4689, lead_high_strobe_mv_p1_l50=0.84865, move_mv_p1_l50=0.30793, strobe_move_mv_p1_l50=0.26468, ripple_mv_p1_l50=0.88129, offset_mv_p1_l50=-0.29652, error_mv_p1_l50=0.011405, delay_ps_p1_l50=1229.1, lead_low_strobe_mv_p2_l50=-2.4403, lead_high_strobe_mv_p2_l50=0.87745, move_mv_p2_l50=0.26153, strobe_move_mv_p2_l50=0.23681, ripple_mv_p2_l50=0.85313, offset_mv_p2_l50=-0.29304, error_mv_p2_l50=-0.031515, delay_ps_p2_l50=1226.8, comp_parked=8.8128e-05..0.0002948, supply_run=-6.9772e-05..-6.0964e-05 and 38 more
comparator ss_cold_1v9: early_high=1.9288..1.9388, t_comp=1.9534e-07..2.2647e-06, held_end=0.049997..0.56, held_first=0.049982..0.56001, held_high=0.050259..0.56019, held_low=0.050249..0.56018, ripple_max=0.050542..0.56049, ripple_min=0.049732..0.55958, out_high=0.0016803..0.025639, out_low=-0.026471..-0.0017658, vref_high=0.053929..0.56058, vref_low=0.0502..0.55685, lead_low_strobe_mv_p1_l50=-0.05886, lead_high_strobe_mv_p1_l50=3.6606, move_mv_p1_l50=0.2766, strobe_move_mv_p1_l50=0.28494, ripple_mv_p1_l50=0.81913, offset_mv_p1_l50=0.18943, error_mv_p1_l50=0.46603, delay_ps_p1_l50=1291.3, lead_low_strobe_mv_p2_l50=-0.04946, lead_high_strobe_mv_p2_l50=3.67, move_mv_p2_l50=0.26202, strobe_move_mv_p2_l50=0.27633, ripple_mv_p2_l50=0.81059, offset_mv_p2_l50=0.1902, error_mv_p2_l50=0.45222, delay_ps_p2_l50=1290.3, comp_parked=6.704e-05..8.0373e-05, supply_run=-7.2104e-05..-6.2319e-05 and 38 more
stage_ramp ss_cold_1v7_low_rc: v_reset_end=-0.0041751, v10a=0.042575, v10b=0.092169, v90a=0.38852, v90b=0.4377, v_mid_a=0.11694, v_mid_b=0.36391, v_before=0.46226, v_held=0.48987, v_late=0.4899, vr_a=0.087069, vr_b=0.47966, vr_start=-0.004384, x_stage_charge=1.1553, x_stage_idle=1.1519, x_stage_after=1.1519, dump_stage=0.028256, x_ref_charge=1.0536, x_ref_idle=1.0484, x_stage_peak=1.2013, slope_stage=0.024696, slope_ref=0.00065432, slope_ratio=37.743, gain_error_pct=-5.6415, held_20ns=0.48987, slope_10=0.024797, slope_90=0.02459, linearity_pct=-0.83717, pedestal_end_mv=1.6738, pedestal_reset_mv=-4.1751 and 3 more
stage_ramp ff_hot_1v7: v_reset_end=-0.0040467, v10a=0.037497, v10b=0.081415, v90a=0.34419, v90b=0.38786, v_mid_a=0.10336, v_mid_b=0.32234, v_before=0.40968, v_held=0.43409, v_late=0.43413, vr_a=0.075609, vr_b=0.41832, vr_start=-0.0041936, x_stage_charge=0.94233, x_stage_idle=0.93768, x_stage_after=0.93768, dump_stage=0.045951, x_ref_charge=0.81166, x_ref_idle=0.80491, x_stage_peak=0.99763, slope_stage=0.021898, slope_ref=0.00057118, slope_ratio=38.339, gain_error_pct=-4.1532, held_20ns=0.43409, slope_10=0.021959, slope_90=0.021835, linearity_pct=-0.5668, pedestal_end_mv=1.4147, pedestal_reset_mv=-4.0467 and 3 more
stage_ramp ff_hot_1v9_high_rc: v_reset_end=-0.0041624, v10a=0.033021, v10b=0.072244, v90a=0.30714, v90b=0.34621, v_mid_a=0.091847, v_mid_b=0.28759, v_before=0.36573, v_held=0.38751, v_late=0.38756, vr_a=0.065966, vr_b=0.36759, vr_start=-0.0042545, x_stage_charge=0.9714, x_stage_idle=0.9674, x_stage_after=0.9674, dump_stage=0.045989, x_ref_charge=0.83959, x_ref_idle=0.83395, x_stage_peak=1.0286, slope_stage=0.019574, slope_ref=0.00050271, slope_ratio=38.938, gain_error_pct=-2.6554, held_20ns=0.38751, slope_10=0.019612, slope_90=0.019536, linearity_pct=-0.38714, pedestal_end_mv=1.2207, pedestal_reset_mv=-4.1624 and 3 more
stage_ramp ss_cold_1v9: v_reset_end=-0.0043289, v10a=0.037383, v10b=0.081527, v90a=0.34566, v90b=0.38956, v_mid_a=0.10358, v_mid_b=0.3237, v_before=0.4115, v_held=0.43602, v_late=0.43607, vr_a=0.075411, vr_b=0.41848, vr_start=-0.0044716, x_stage_charge=1.1828, x_stage_idle=1.1798, x_stage_after=1.1798, dump_stage=0.028319, x_ref_charge=1.0802, x_ref_idle=1.0758, x_stage_peak=1.2312, slope_stage=0.022012, slope_ref=0.00057178, slope_ratio=38.497, gain_error_pct=-3.758, held_20ns=0.43602, slope_10=0.022072, slope_90=0.021948, linearity_pct=-0.55827, pedestal_end_mv=1.4172, pedestal_reset_mv=-4.3289 and 3 more
row bias_current_ratio, met: 9.972218 (at least 9.26, at most 10.87) at ss_cold_1v7_low_rc; 4 values from 9.9722 to 9.9959
row bias_ibiasp, met: 6.268945e-07 A (at least 5.625e-07, at most 6.875e-07) at ff_hot_1v9_high_rc; 4 values from 6.2659e-07 to 6.2689e-07
row bias_ibiasn, met: 6.28212e-07 A (at least 5.625e-07, at most 6.875e-07) at ff_hot_1v9_high_rc; 4 values from 6.2542e-07 to 6.2821e-07
row core_slope_ratio_stage1, met: 37.7522 (at least 37.04, at most 43.48) at ss_cold_1v7_low_rc; 4 values from 37.752 to 38.942
row core_slope_ratio_stage2, met: 37.86207 (at least 37.04, at most 43.48) at ss_cold_1v7_low_rc; 4 values from 37.862 to 38.994
row core_held_range, met: 0.4899028 V (at most 0.56) at ss_cold_1v7_low_rc; 4 values from 0.38756 to 0.4899
row core_droop, met: 0.0483 mV (at least -0.98, at most 0.98) at ff_hot_1v9_high_rc; 4 values from 0.0372 to 0.0483
row core_reference_reset, met: 9.052341e-06 V (at most 0.00033) at ff_hot_1v7; 4 values from 2.278e-07 to 9.0523e-06
row driver_rise_fall, missed: 15.046 ps (at least -15, at most 15) at ff_hot_1v7; 4 values from 0.85 to 15.046, 1 outside
row driver_skew, met: 5.301 ps (at most 15) at ff_hot_1v9_high_rc; 4 values from 2.069 to 5.301
row logic_code_stage1, met: 12 (at least 12, at most 12) at ss_cold_1v7_low_rc; 4 values from 12 to 12
row logic_code_stage2, met: 115 (at least 115, at most 115) at ss_cold_1v7_low_rc; 4 values from 115 to 115
row logic_charge_width_stage1, met: -5.6 ps (at least -20, at most 20) at ff_hot_1v7; 4 values from -5.6 to 1.4
row logic_charge_width_stage2, met: -6 ps (at least -20, at most 20) at ff_hot_1v7; 4 values from -6 to 2
row logic_hit_stage1, met: 1 (at least 1) at ss_cold_1v7_low_rc; 4 values from 1 to 1
row logic_hit_stage2, met: 1 (at least 1) at ss_cold_1v7_low_rc; 4 values from 1 to 1
row comparator_decisions, met: 0 (at most 0) at ss_cold_1v7_low_rc; 4 values from 0 to 0
row comparator_error, missed: 1.3134 mV (at most 0.75) at ss_cold_1v7_low_rc; 4 values from 0.25585 to 1.3134, 1 outside
row comparator_delay, met: 3387.5 ps (at most 6250) at ss_cold_1v7_low_rc; 4 values from 1476.1 to 3387.5
Not a sign-off. Configured netlists; runs in build/sim/crossings/spec
```

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage current over IbiasP, nominal 10; the full-scale range limits (18.4 to 21.6 ns) referred to this ratio alone | at least 9.26, at most 10.87 | 9.9722 |  | ss_cold_1v7_low_rc | 9.9722 | 9.9959 | met |
| reference stage current, IREF/4 = 625 nA within 10 %; more would take the 20 ns held level near the 0.56 V top of the held range | at least 5.625e-07, at most 6.875e-07 | 6.2689e-07 | A | ff_hot_1v9_high_rc | 6.2659e-07 | 6.2689e-07 | met |
| one IbiasN copy at 0.7 V of drain, 625 nA within 10 % | at least 5.625e-07, at most 6.875e-07 | 6.2821e-07 | A | ff_hot_1v9_high_rc | 6.2542e-07 | 6.2821e-07 | met |
| stage 1 slope over the reference slope, nominal 40; the full-scale range limits referred to the ratio | at least 37.04, at most 43.48 | 37.752 |  | ss_cold_1v7_low_rc | 37.752 | 38.942 | met |
| stage 2 slope over the reference slope, nominal 40 | at least 37.04, at most 43.48 | 37.862 |  | ss_cold_1v7_low_rc | 37.862 | 38.994 | met |
| highest held level of stage 1 after a 20 ns charge, against the held range's 0.56 V top | at most 0.56 | 0.4899 | V | ss_cold_1v7_low_rc | 0.38756 | 0.4899 | met |
| held level change over 3 us, within 0.25 LSB of 3.9 mV | at least -0.98, at most 0.98 | 0.0483 | mV | ff_hot_1v9_high_rc | 0.0372 | 0.0483 | met |
| VREF 20 ns into its reset from the top of the ramp, within the 13 ps pedestal share (0.33 mV at 25 uV/ps) | at most 0.00033 | 9.0523e-06 | V | ff_hot_1v7 | 2.278e-07 | 9.0523e-06 | met |
| rise minus fall delay of the charge switch driver, which moves CHARGE width; the gate drivers' 15 ps share of the code offset | at least -15, at most 15 | 15.046 | ps | ff_hot_1v7 | 0.85 | 15.046 | missed |
| largest delay difference between OUT and OUT_B, on either edge and either load, held to the same 15 ps share | at most 15 | 5.301 | ps | ff_hot_1v9_high_rc | 2.069 | 5.301 | met |
| code banked for a decision at strobe 20, stage 1 | at least 12, at most 12 | 12 |  | ss_cold_1v7_low_rc | 12 | 12 | met |
| code banked for a decision at strobe 123, stage 2 | at least 115, at most 115 | 115 |  | ss_cold_1v7_low_rc | 115 | 115 | met |
| CHARGE1 width minus EVENT-to-STOP delay, within the logic's 20 ps share of the code offset | at least -20, at most 20 | -5.6 | ps | ff_hot_1v7 | -5.6 | 1.4 | met |
| CHARGE2 width minus EVENT-to-STOP delay | at least -20, at most 20 | -6 | ps | ff_hot_1v7 | -6 | 2 | met |
| HIT1 set for the photon that stage 1 took | at least 1 | 1 |  | ss_cold_1v7_low_rc | 1 | 1 | met |
| HIT2 set for the photon that stage 2 took | at least 1 | 1 |  | ss_cold_1v7_low_rc | 1 | 1 | met |
| conversions with no decision, with no preamplifier crossing, or with COMP left high between conversions | at most 0 | 0 |  | ss_cold_1v7_low_rc | 0 | 0 | met |
| held-node move plus offset at the decision, worst over both pairs and three levels, within the comparator's 0.75 mV share of the code offset | at most 0.75 | 1.3134 | mV | ss_cold_1v7_low_rc | 0.25585 | 1.3134 | missed |
| strobe to COMP, under one CLK period so that the logic registers each decision at the next edge | at most 6250 | 3387.5 | ps | ss_cold_1v7_low_rc | 1476.1 | 3387.5 | met |

## Values

```
row,where,value,unit,netlist
bias_current_ratio,ss_cold_1v7_low_rc,9.972217629,,configured
bias_current_ratio,ff_hot_1v7,9.990923035,,configured
bias_current_ratio,ff_hot_1v9_high_rc,9.9959061497,,configured
bias_current_ratio,ss_cold_1v9,9.9902702455,,configured
bias_ibiasp,ss_cold_1v7_low_rc,6.2663757471e-07,A,configured
bias_ibiasp,ff_hot_1v7,6.2658624205e-07,A,configured
bias_ibiasp,ff_hot_1v9_high_rc,6.2689454846e-07,A,configured
bias_ibiasp,ss_cold_1v9,6.2666458909e-07,A,configured
bias_ibiasn,ss_cold_1v7_low_rc,6.2553935579e-07,A,configured
bias_ibiasn,ff_hot_1v7,6.2792157766e-07,A,configured
bias_ibiasn,ff_hot_1v9_high_rc,6.2821196164e-07,A,configured
bias_ibiasn,ss_cold_1v9,6.2542384753e-07,A,configured
core_slope_ratio_stage1,ss_cold_1v7_low_rc,37.752204732,,configured
core_slope_ratio_stage1,ff_hot_1v7,38.344509784,,configured
core_slope_ratio_stage1,ff_hot_1v9_high_rc,38.941661276,,configured
core_slope_ratio_stage1,ss_cold_1v9,38.502509355,,configured
core_slope_ratio_stage2,ss_cold_1v7_low_rc,37.8620732,,configured
core_slope_ratio_stage2,ff_hot_1v7,38.419716625,,configured
core_slope_ratio_stage2,ff_hot_1v9_high_rc,38.993893389,,configured
core_slope_ratio_stage2,ss_cold_1v9,38.577074281,,configured
core_held_range,ss_cold_1v7_low_rc,0.4899028,V,configured
core_held_range,ff_hot_1v7,0.4341332,V,configured
core_held_range,ff_hot_1v9_high_rc,0.3875553,V,configured
core_held_range,ss_cold_1v9,0.4360661,V,configured
core_droop,ss_cold_1v7_low_rc,0.0372,mV,configured
core_droop,ff_hot_1v7,0.0452,mV,configured
core_droop,ff_hot_1v9_high_rc,0.0483,mV,configured
core_droop,ss_cold_1v9,0.0418,mV,configured
core_reference_reset,ss_cold_1v7_low_rc,3.06593e-07,V,configured
core_reference_reset,ff_hot_1v7,9.052341e-06,V,configured
core_reference_reset,ff_hot_1v9_high_rc,8.767564e-06,V,configured
core_reference_reset,ss_cold_1v9,2.277978e-07,V,configured
driver_rise_fall,ss_cold_1v7_low_rc,0.85,ps,configured
driver_rise_fall,ff_hot_1v7,15.046,ps,configured
driver_rise_fall,ff_hot_1v9_high_rc,14.307,ps,configured
driver_rise_fall,ss_cold_1v9,4.675,ps,configured
driver_skew,ss_cold_1v7_low_rc,4.591,ps,configured
driver_skew,ff_hot_1v7,4.368,ps,configured
driver_skew,ff_hot_1v9_high_rc,5.301,ps,configured
driver_skew,ss_cold_1v9,2.069,ps,configured
logic_code_stage1,ss_cold_1v7_low_rc,12.0,,configured
logic_code_stage1,ff_hot_1v7,12.0,,configured
logic_code_stage1,ff_hot_1v9_high_rc,12.0,,configured
logic_code_stage1,ss_cold_1v9,12.0,,configured
logic_code_stage2,ss_cold_1v7_low_rc,115.0,,configured
logic_code_stage2,ff_hot_1v7,115.0,,configured
logic_code_stage2,ff_hot_1v9_high_rc,115.0,,configured
logic_code_stage2,ss_cold_1v9,115.0,,configured
logic_charge_width_stage1,ss_cold_1v7_low_rc,0.39999999997,ps,configured
logic_charge_width_stage1,ff_hot_1v7,-5.6,ps,configured
logic_charge_width_stage1,ff_hot_1v9_high_rc,1.4,ps,configured
logic_charge_width_stage1,ss_cold_1v9,-1.5,ps,configured
logic_charge_width_stage2,ss_cold_1v7_low_rc,-4.235164736e-10,ps,configured
logic_charge_width_stage2,ff_hot_1v7,-6.0,ps,configured
logic_charge_width_stage2,ff_hot_1v9_high_rc,1.9999999996,ps,configured
logic_charge_width_stage2,ss_cold_1v9,-1.000000001,ps,configured
logic_hit_stage1,ss_cold_1v7_low_rc,1.0,,configured
logic_hit_stage1,ff_hot_1v7,1.0,,configured
logic_hit_stage1,ff_hot_1v9_high_rc,1.0,,configured
logic_hit_stage1,ss_cold_1v9,1.0,,configured
logic_hit_stage2,ss_cold_1v7_low_rc,1.0,,configured
logic_hit_stage2,ff_hot_1v7,1.0,,configured
logic_hit_stage2,ff_hot_1v9_high_rc,1.0,,configured
logic_hit_stage2,ss_cold_1v9,1.0,,configured
comparator_decisions,ss_cold_1v7_low_rc,0.0,,configured
comparator_decisions,ff_hot_1v7,0.0,,configured
comparator_decisions,ff_hot_1v9_high_rc,0.0,,configured
comparator_decisions,ss_cold_1v9,0.0,,configured
comparator_error,ss_cold_1v7_low_rc,1.3134,mV,configured
comparator_error,ff_hot_1v7,0.255848,mV,configured
comparator_error,ff_hot_1v9_high_rc,0.322358,mV,configured
comparator_error,ss_cold_1v9,0.466034,mV,configured
comparator_delay,ss_cold_1v7_low_rc,3387.5,ps,configured
comparator_delay,ff_hot_1v7,2209.0,ps,configured
comparator_delay,ff_hot_1v9_high_rc,1476.1,ps,configured
comparator_delay,ss_cold_1v9,1936.0,ps,configured
```
