# make crossings

Command: `signoff sim signoff/crossings.toml bias_op stage_ramp ramp_core gate_driver logic_cosim comparator --corner ss_cold_1v7_low_rc,ff_hot_1v7,ff_hot_1v9_high_rc,ss_cold_1v9 -j 8 --out build/sim/crossings`, on 05a45d3-dirty, exit status 1.

## Printed

```
bias_op ss_cold_1v7_low_rc: ibiasp=6.2664e-07, istage=6.249e-06, current_ratio=9.9722, itail=6.2554e-07, viref=0.33536, vbp_v=0.33536, vbc_v=0.27291, vbn_v=0.74386, vsd_source=0.2881, vsd_input=0.29471, vsd_cascode=0.25541, vdsat_source=0.2342, vdsat_cascode=0.061998, gm_over_id_source=7.0324, x_stage_charge=1.1565, x_stage_idle=1.1519, x_ref_charge=1.054, x_ref_idle=1.0484, dump_stage=0.028256, dump_ref=0.035923
bias_op ff_hot_1v7: ibiasp=6.2659e-07, istage=6.2602e-06, current_ratio=9.9909, itail=6.2792e-07, viref=0.47877, vbp_v=0.47877, vbc_v=0.38057, vbn_v=0.65177, vsd_source=0.39191, vsd_input=0.39684, vsd_cascode=0.36271, vdsat_source=0.27303, vdsat_cascode=0.078317, gm_over_id_source=6.1051, x_stage_charge=0.94538, x_stage_idle=0.93768, x_ref_charge=0.81368, x_ref_idle=0.80491, dump_stage=0.045951, dump_ref=0.051066
bias_op ff_hot_1v9_high_rc: ibiasp=6.2689e-07, istage=6.2664e-06, current_ratio=9.9959, itail=6.2821e-07, viref=0.67901, vbp_v=0.67901, vbc_v=0.50658, vbn_v=0.65181, vsd_source=0.4529, vsd_input=0.45667, vsd_cascode=0.47198, vdsat_source=0.27285, vdsat_cascode=0.078376, gm_over_id_source=6.134, x_stage_charge=0.97512, x_stage_idle=0.9674, x_ref_charge=0.84269, x_ref_idle=0.83395, dump_stage=0.045989, dump_ref=0.051077
bias_op ss_cold_1v9: ibiasp=6.2666e-07, istage=6.2605e-06, current_ratio=9.9903, itail=6.2542e-07, viref=0.53615, vbp_v=0.53615, vbc_v=0.40539, vbn_v=0.74385, vsd_source=0.34438, vsd_input=0.34989, vsd_cascode=0.37115, vdsat_source=0.23358, vdsat_cascode=0.061978, gm_over_id_source=7.1546, x_stage_charge=1.1845, x_stage_idle=1.1798, x_ref_charge=1.0814, x_ref_idle=1.0758, dump_stage=0.028319, dump_ref=0.03593
ramp_core ss_cold_1v7_low_rc: v1_start=-0.0039796, v2_start=-0.0039796, held1=0.53467, held2=0.2654, held1_late=0.53604, vo_peak=0.54324, vr_a=0.1237, vr_b=0.51282, vref_peak=0.65631, cross1=9.3675e-07, cross2=5.2054e-07, vref_reset_10ns=-0.0089849, vref_reset_20ns=-0.00082973, vref_reset_50ns=-0.00010141, idda=-1.7504e-05, slope_stage1=0.026932, slope_stage2=0.026938, slope_ref=0.00064853, ratio1=41.528, ratio2=41.536, gain_error1_pct=3.8205, gain_error2_pct=3.8407, droop1_mv=1.3755, error1_lsb=5.8721, error2_lsb=3.2786, supply_ua=17.504, vref_reset_20ns_size=0.00082973
ramp_core ff_hot_1v7: v1_start=-0.0038515, v2_start=-0.0038515, held1=0.46984, held2=0.23286, held1_late=0.47038, vo_peak=0.47151, vr_a=0.10785, vr_b=0.44807, vref_peak=0.58993, cross1=9.4068e-07, cross2=5.2299e-07, vref_reset_10ns=-0.0089924, vref_reset_20ns=-0.0021032, vref_reset_50ns=-7.7631e-05, idda=-1.7529e-05, slope_stage1=0.023685, slope_stage2=0.023671, slope_ref=0.00056703, ratio1=41.77, ratio2=41.746, gain_error1_pct=4.424, gain_error2_pct=4.3641, droop1_mv=0.5358, error1_lsb=6.5008, error2_lsb=3.6709, supply_ua=17.529, vref_reset_20ns_size=0.0021032
ramp_core ff_hot_1v9_high_rc: v1_start=-0.003984, v2_start=-0.003984, held1=0.41455, held2=0.20509, held1_late=0.41494, vo_peak=0.41588, vr_a=0.094411, vr_b=0.39361, vref_peak=0.51844, cross1=9.4398e-07, cross2=5.2428e-07, vref_reset_10ns=-0.0069077, vref_reset_20ns=-0.0017728, vref_reset_50ns=-6.6311e-05, idda=-1.7547e-05, slope_stage1=0.020926, slope_stage2=0.020907, slope_ref=0.00049867, ratio1=41.965, ratio2=41.926, gain_error1_pct=4.9114, gain_error2_pct=4.8151, droop1_mv=0.3954, error1_lsb=7.0292, error2_lsb=3.8767, supply_ua=17.547, vref_reset_20ns_size=0.0017728
ramp_core ss_cold_1v9: v1_start=-0.0041522, v2_start=-0.0041522, held1=0.47031, held2=0.23279, held1_late=0.47077, vo_peak=0.47191, vr_a=0.10764, vr_b=0.44836, vref_peak=0.59043, cross1=9.4068e-07, cross2=5.2255e-07, vref_reset_10ns=-0.0071291, vref_reset_20ns=-0.00078935, vref_reset_50ns=-3.4873e-05, idda=-1.753e-05, slope_stage1=0.023723, slope_stage2=0.023694, slope_ref=0.00056787, ratio1=41.775, ratio2=41.724, gain_error1_pct=4.4385, gain_error2_pct=4.3105, droop1_mv=0.4608, error1_lsb=6.5014, error2_lsb=3.5994, supply_ua=17.53, vref_reset_20ns_size=0.00078935
gate_driver ss_cold_1v7_low_rc: in_rise=1.0586e-09, in_fall=6.0578e-09, out_rise=1.2282e-09..1.2361e-09, out_fall=6.2369e-09..6.241e-09, out_b_fall=1.2216e-09..1.2357e-09, out_b_rise=6.227e-09..6.2403e-09, delay_ps_switch_in_rise_out=177.53, delay_ps_switch_in_rise_out_b=177.07, delay_ps_switch_in_fall_out=183.17, delay_ps_switch_in_fall_out_b=182.45, skew_ps_switch_in_rise=0.455, skew_ps_switch_in_fall=0.718, rise_fall_asymmetry_ps_switch=-5.641, delay_ps_reset_in_rise_out=169.59, delay_ps_reset_in_rise_out_b=162.98, delay_ps_reset_in_fall_out=179.09, delay_ps_reset_in_fall_out_b=169.2, skew_ps_reset_in_rise=6.615, skew_ps_reset_in_fall=9.893, rise_fall_asymmetry_ps_reset=-9.498, skew_ps_worst=9.893, rise_fall_asymmetry_ps_worst=9.498
gate_driver ff_hot_1v7: in_rise=1.0597e-09, in_fall=6.0592e-09, out_rise=1.1905e-09..1.1996e-09, out_fall=6.1896e-09..6.1928e-09, out_b_fall=1.1919e-09..1.2042e-09, out_b_rise=6.1853e-09..6.198e-09, delay_ps_switch_in_rise_out=139.89, delay_ps_switch_in_rise_out_b=144.48, delay_ps_switch_in_fall_out=133.61, delay_ps_switch_in_fall_out_b=138.82, skew_ps_switch_in_rise=-4.59, skew_ps_switch_in_fall=-5.212, rise_fall_asymmetry_ps_switch=6.284, delay_ps_reset_in_rise_out=130.81, delay_ps_reset_in_rise_out_b=132.24, delay_ps_reset_in_fall_out=130.42, delay_ps_reset_in_fall_out_b=126.09, skew_ps_reset_in_rise=-1.428, skew_ps_reset_in_fall=4.328, rise_fall_asymmetry_ps_reset=0.392, skew_ps_worst=5.212, rise_fall_asymmetry_ps_worst=6.284
gate_driver ff_hot_1v9_high_rc: in_rise=1.0601e-09, in_fall=6.0594e-09..6.0594e-09, out_rise=1.1734e-09..1.1796e-09, out_fall=6.1715e-09..6.1741e-09, out_b_fall=1.1767e-09..1.1874e-09, out_b_rise=6.1693e-09..6.1796e-09, delay_ps_switch_in_rise_out=119.56, delay_ps_switch_in_rise_out_b=127.36, delay_ps_switch_in_fall_out=114.66, delay_ps_switch_in_fall_out_b=120.17, skew_ps_switch_in_rise=-7.809, skew_ps_switch_in_fall=-5.507, rise_fall_asymmetry_ps_switch=4.893, delay_ps_reset_in_rise_out=113.33, delay_ps_reset_in_rise_out_b=116.58, delay_ps_reset_in_fall_out=112.12, delay_ps_reset_in_fall_out_b=109.87, skew_ps_reset_in_rise=-3.251, skew_ps_reset_in_fall=2.252, rise_fall_asymmetry_ps_reset=1.201, skew_ps_worst=7.809, rise_fall_asymmetry_ps_worst=4.893
gate_driver ss_cold_1v9: in_rise=1.0593e-09, in_fall=6.0584e-09, out_rise=1.2002e-09..1.2055e-09, out_fall=6.2026e-09..6.2058e-09, out_b_fall=1.1957e-09..1.2078e-09, out_b_rise=6.1979e-09..6.2082e-09, delay_ps_switch_in_rise_out=146.2, delay_ps_switch_in_rise_out_b=148.51, delay_ps_switch_in_fall_out=147.46, delay_ps_switch_in_fall_out_b=149.8, skew_ps_switch_in_rise=-2.311, skew_ps_switch_in_fall=-2.338, rise_fall_asymmetry_ps_switch=-1.254, delay_ps_reset_in_rise_out=140.84, delay_ps_reset_in_rise_out_b=136.39, delay_ps_reset_in_fall_out=144.22, delay_ps_reset_in_fall_out_b=139.5, skew_ps_reset_in_rise=4.458, skew_ps_reset_in_fall=4.72, rise_fall_asymmetry_ps_reset=-3.375, skew_ps_worst=4.72, rise_fall_asymmetry_ps_worst=3.375
logic_cosim ss_cold_1v7_low_rc: vdd_level=1.7, event1=2.0098e-07, stop1=2.0275e-07, charge1_rise=2.0106e-07, charge1_fall=2.0283e-07, event2=2.185e-06, stop2=2.2028e-06, charge2_rise=2.1851e-06, charge2_fall=2.2028e-06, reset1_release=5.113e-08, park1_low=2.0761e-06, reset_ref_low=9.4875e-08, charge_ref_high=9.4875e-08, charge_ref_low=9.0738e-07, park1_high=2.9136e-06, reset1_high=2.9136e-06, c1_6=0, c1_5=0, c1_4=0, c1_3=1.7, c1_2=0, c1_1=1.7, c1_0=0, c2_6=1.7, c2_5=0, c2_4=0, c2_3=1.7, c2_2=0, c2_1=1.7, c2_0=0 and 23 more
logic_cosim ff_hot_1v7: vdd_level=1.7, event1=2.007e-07, stop1=2.0275e-07, charge1_rise=2.0078e-07, charge1_fall=2.0283e-07, event2=2.1847e-06, stop2=2.2028e-06, charge2_rise=2.1848e-06, charge2_fall=2.2028e-06, reset1_release=5.113e-08, park1_low=2.0761e-06, reset_ref_low=9.4875e-08, charge_ref_high=9.4875e-08, charge_ref_low=9.0738e-07, park1_high=2.9136e-06, reset1_high=2.9136e-06, c1_6=0, c1_5=0, c1_4=0, c1_3=1.7, c1_2=0, c1_1=1.7, c1_0=0, c2_6=1.7, c2_5=0, c2_4=0, c2_3=1.7, c2_2=0, c2_1=1.7, c2_0=0 and 23 more
logic_cosim ff_hot_1v9_high_rc: vdd_level=1.9, event1=2.0065e-07, stop1=2.0275e-07, charge1_rise=2.0073e-07, charge1_fall=2.0282e-07, event2=2.1847e-06, stop2=2.2028e-06, charge2_rise=2.1847e-06, charge2_fall=2.2028e-06, reset1_release=5.1126e-08, park1_low=2.0761e-06, reset_ref_low=9.4875e-08, charge_ref_high=9.4875e-08, charge_ref_low=9.0738e-07, park1_high=2.9136e-06, reset1_high=2.9136e-06, c1_6=0, c1_5=0, c1_4=0, c1_3=1.9, c1_2=0, c1_1=1.9, c1_0=0, c2_6=1.9, c2_5=0, c2_4=0, c2_3=1.9, c2_2=0, c2_1=1.9, c2_0=0 and 23 more
logic_cosim ss_cold_1v9: vdd_level=1.9, event1=2.0075e-07, stop1=2.0275e-07, charge1_rise=2.0083e-07, charge1_fall=2.0282e-07, event2=2.1848e-06, stop2=2.2028e-06, charge2_rise=2.1848e-06, charge2_fall=2.2028e-06, reset1_release=5.1126e-08, park1_low=2.0761e-06, reset_ref_low=9.4875e-08, charge_ref_high=9.4875e-08, charge_ref_low=9.0738e-07, park1_high=2.9136e-06, reset1_high=2.9136e-06, c1_6=0, c1_5=0, c1_4=0, c1_3=1.9, c1_2=0, c1_1=1.9, c1_0=0, c2_6=1.9, c2_5=0, c2_4=0, c2_3=1.9, c2_2=0, c2_1=1.9, c2_0=0 and 23 more
comparator ss_cold_1v7_low_rc: margin_idle=0.20649, tail_margin_mv_l50=206.49, early_high=1.7367..1.7593, t_comp=1.8278e-07..2.2202e-06, held_end=0.02882..0.44214, copy_end=0.044755..0.55389, held_high=0.045134..0.53947, copy_high=0.045372..0.55451, held_low=0.045093..0.53951, copy_low=0.045372..0.55451, vref_start=0.0014326..0.0018396, copy_start=0.0031314..0.0031336, out_high=0.002375..0.02183, out_low=-0.036256..-0.014963, vref_high=0.046121..0.54119, vref_low=0.042314..0.53755, ref_copy_high=0.04971..0.56055, ref_copy_low=0.045811..0.55665, lead_low_strobe_mv_p1_l50=0.43907, lead_high_strobe_mv_p1_l50=4.3379, charge_drop_mv_p1_l50=15.929, start_lag_mv_p1_l50=1.2918, move_mv_p1_l50=-0.18595, lag_mv_p1_l50=3.448, offset_mv_p1_l50=-0.062895, error_mv_p1_l50=3.1593, delay_ps_p1_l50=1231, t_split_small=1.8194e-07..2.2194e-06, t_split_large=1.8212e-07..2.2196e-06, winner_low=0.80963..0.94566 and 73 more
comparator ff_hot_1v7: margin_idle=0.079123..0.079123, tail_margin_mv_l50=79.123, early_high=1.7033..1.7276, t_comp=1.8244e-07..2.2199e-06, held_end=0.03096..0.4524, copy_end=0.044936..0.5543, held_high=0.045451..0.54245, copy_high=0.045553..0.5549, held_low=0.045421..0.54243, copy_low=0.045553..0.5549, vref_start=0.0015891..0.0021744, copy_start=0.0032785..0.0032785, out_high=5.6705e-05..0.028509, out_low=-0.030892..-0.0024831, vref_high=0.046668..0.54456, vref_low=0.042853..0.54075, ref_copy_high=0.049872..0.56092, ref_copy_low=0.045971..0.55702, lead_low_strobe_mv_p1_l50=0.41852, lead_high_strobe_mv_p1_l50=4.3191, charge_drop_mv_p1_l50=13.964, start_lag_mv_p1_l50=1.104, move_mv_p1_l50=0.01642, lag_mv_p1_l50=3.0568, offset_mv_p1_l50=0.16647, error_mv_p1_l50=3.2071, delay_ps_p1_l50=891.3, t_split_small=1.819e-07..2.2194e-06, t_split_large=1.8201e-07..2.2195e-06, winner_low=0.88985..1.0176 and 73 more
comparator ff_hot_1v9_high_rc: margin_idle=0.080514..0.080514, tail_margin_mv_l50=80.514, early_high=1.9034..1.9376, t_comp=1.8229e-07..2.2198e-06, held_end=0.032074..0.46316, copy_end=0.044856..0.55429, held_high=0.04554..0.54414, copy_high=0.045473..0.5549, held_low=0.045526..0.54413, copy_low=0.045473..0.5549, vref_start=0.0016597..0.0021636, copy_start=0.0031593..0.0031598, out_high=0.0044391..0.03386, out_low=-0.030908..-0.0029016, vref_high=0.046953..0.54652, vref_low=0.043127..0.5427, ref_copy_high=0.049761..0.56089, ref_copy_low=0.04586..0.55698, lead_low_strobe_mv_p1_l50=0.38743, lead_high_strobe_mv_p1_l50=4.2886, charge_drop_mv_p1_l50=12.771, start_lag_mv_p1_l50=0.99627, move_mv_p1_l50=0.17147, lag_mv_p1_l50=2.6767, offset_mv_p1_l50=0.82069, error_mv_p1_l50=3.6545, delay_ps_p1_l50=735.9, t_split_small=1.8184e-07..2.2193e-06, t_split_large=1.8192e-07..2.2194e-06, winner_low=1.0286..1.188 and 73 more
comparator ss_cold_1v9: margin_idle=0.20791, tail_margin_mv_l50=207.91, early_high=1.9251..1.9337, t_comp=1.8249e-07..2.22e-06, held_end=0.030079..0.45336, copy_end=0.04465..0.55389, held_high=0.04511..0.54269, copy_high=0.045267..0.55451, held_low=0.045076..0.54266, copy_low=0.045267..0.55451, vref_start=0.001506..0.001902, copy_start=0.0029861..0.0029863, out_high=0.0035752..0.033232, out_low=-0.042307..-0.013183, vref_high=0.046455..0.54555, vref_low=0.042635..0.54173, ref_copy_high=0.049575..0.56051, ref_copy_low=0.045675..0.55661, lead_low_strobe_mv_p1_l50=0.40814, lead_high_strobe_mv_p1_l50=4.3079, charge_drop_mv_p1_l50=14.565, start_lag_mv_p1_l50=1.1701, move_mv_p1_l50=-0.11185, lag_mv_p1_l50=2.9971, offset_mv_p1_l50=0.35303, error_mv_p1_l50=3.2062, delay_ps_p1_l50=935.8, t_split_small=1.8186e-07..2.2193e-06, t_split_large=1.8197e-07..2.2194e-06, winner_low=0.91345..1.0921 and 73 more
stage_ramp ss_cold_1v7_low_rc: v_reset_end=-0.0039707, v10a=0.030486, v10b=0.069396, v90a=0.33416, v90b=0.38121, v_mid_a=0.089525, v_mid_b=0.31078, v_before=0.40483, v_held=0.49522, v_late=0.53604, vr_a=0.08456, vr_b=0.47445, vr_start=-0.0039401, x_stage_charge=1.1545, x_stage_idle=1.1519, x_stage_after=1.1519, dump_stage=0.028258, x_ref_charge=1.0535, x_ref_idle=1.0484, x_stage_peak=1.2001, slope_stage=0.022126, slope_ref=0.00064981, slope_ratio=34.049, gain_error_pct=-14.877, held_20ns=0.49522, slope_10=0.019455, slope_90=0.023522, linearity_pct=20.906, pedestal_end_mv=67.16, pedestal_reset_mv=-3.9707 and 3 more
stage_ramp ff_hot_1v7: v_reset_end=-0.0038459, v10a=0.028245, v10b=0.064163, v90a=0.30202, v90b=0.34432, v_mid_a=0.082606, v_mid_b=0.28105, v_before=0.36563, v_held=0.44379, v_late=0.47038, vr_a=0.073664, vr_b=0.41409, vr_start=-0.0037935, x_stage_charge=0.94134, x_stage_idle=0.93768, x_stage_after=0.93767, dump_stage=0.045957, x_ref_charge=0.81156, x_ref_idle=0.80491, x_stage_peak=0.99599, slope_stage=0.019845, slope_ref=0.00056738, slope_ratio=34.976, gain_error_pct=-12.56, held_20ns=0.44379, slope_10=0.017959, slope_90=0.021154, linearity_pct=17.788, pedestal_end_mv=57.322, pedestal_reset_mv=-3.8459 and 3 more
stage_ramp ff_hot_1v9_high_rc: v_reset_end=-0.003979, v10a=0.025401, v10b=0.058124, v90a=0.27309, v90b=0.31123, v_mid_a=0.074886, v_mid_b=0.25419, v_before=0.33045, v_held=0.39714, v_late=0.41494, vr_a=0.06435, vr_b=0.36373, vr_start=-0.0038984, x_stage_charge=0.97059, x_stage_idle=0.9674, x_stage_after=0.96739, dump_stage=0.045995, x_ref_charge=0.8395, x_ref_idle=0.83395, x_stage_peak=1.0273, slope_stage=0.01793, slope_ref=0.00049896, slope_ratio=35.935, gain_error_pct=-10.162, held_20ns=0.39714, slope_10=0.016362, slope_90=0.019072, linearity_pct=16.565, pedestal_end_mv=47.86, pedestal_reset_mv=-3.979 and 3 more
stage_ramp ss_cold_1v9: v_reset_end=-0.004145, v10a=0.027454, v10b=0.062923, v90a=0.30223, v90b=0.34476, v_mid_a=0.081213, v_mid_b=0.2811, v_before=0.36613, v_held=0.44584, v_late=0.47078, vr_a=0.073571, vr_b=0.41428, vr_start=-0.0040818, x_stage_charge=1.1822, x_stage_idle=1.1798, x_stage_after=1.1798, dump_stage=0.028321, x_ref_charge=1.0801, x_ref_idle=1.0758, x_stage_peak=1.2303, slope_stage=0.019989, slope_ref=0.00056786, slope_ratio=35.201, gain_error_pct=-11.998, held_20ns=0.44584, slope_10=0.017734, slope_90=0.021265, linearity_pct=19.909, pedestal_end_mv=58.72, pedestal_reset_mv=-4.145 and 3 more
row bias_current_ratio, met: 9.972218 (at least 9.26, at most 10.87) at ss_cold_1v7_low_rc; 4 values from 9.9722 to 9.9959
row bias_ibiasp, met: 6.268945e-07 A (at least 5.625e-07, at most 6.875e-07) at ff_hot_1v9_high_rc; 4 values from 6.2659e-07 to 6.2689e-07
row bias_ibiasn, met: 6.28212e-07 A (at least 5.625e-07, at most 6.875e-07) at ff_hot_1v9_high_rc; 4 values from 6.2542e-07 to 6.2821e-07
row core_slope_ratio_stage1, met: 41.96457 (at least 37.04, at most 43.48) at ff_hot_1v9_high_rc; 4 values from 41.528 to 41.965
row core_slope_ratio_stage2, met: 41.92605 (at least 37.04, at most 43.48) at ff_hot_1v9_high_rc; 4 values from 41.536 to 41.926
row core_held_range, met: 0.5432398 V (at most 0.56) at ss_cold_1v7_low_rc; 4 values from 0.41588 to 0.54324
row core_droop, missed: 1.3755 mV (at least -0.98, at most 0.98) at ss_cold_1v7_low_rc; 4 values from 0.3954 to 1.3755, 1 outside
row core_reference_reset, missed: 0.002103237 V (at most 0.00033) at ff_hot_1v7; 4 values from 0.00078935 to 0.0021032, 4 outside
row driver_rise_fall, met: 6.284 ps (at least -15, at most 15) at ff_hot_1v7; 4 values from -5.641 to 6.284
row driver_skew, met: 9.893 ps (at most 15) at ss_cold_1v7_low_rc; 4 values from 4.72 to 9.893
row logic_code_stage1, met: 12 (at least 12, at most 12) at ss_cold_1v7_low_rc; 4 values from 12 to 12
row logic_code_stage2, met: 115 (at least 115, at most 115) at ss_cold_1v7_low_rc; 4 values from 115 to 115
row logic_charge_width_stage1, met: -5.6 ps (at least -20, at most 20) at ff_hot_1v7; 4 values from -5.6 to 1.4
row logic_charge_width_stage2, met: -6 ps (at least -20, at most 20) at ff_hot_1v7; 4 values from -6 to 2
row logic_hit_stage1, met: 1 (at least 1) at ss_cold_1v7_low_rc; 4 values from 1 to 1
row logic_hit_stage2, met: 1 (at least 1) at ss_cold_1v7_low_rc; 4 values from 1 to 1
row comparator_decisions, met: 0 (at most 0) at ss_cold_1v7_low_rc; 4 values from 0 to 0
row comparator_error, missed: 4.90352 mV (at most 0.75) at ff_hot_1v9_high_rc; 4 values from 3.9943 to 4.9035, 4 outside
row comparator_delay, met: 1353 ps (at most 6250) at ss_cold_1v7_low_rc; 4 values from 743.5 to 1353
Not a sign-off. Configured netlists; runs in build/sim/crossings/spec
```

## Table

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| stage current over IbiasP, nominal 10; the full-scale range limits (18.4 to 21.6 ns) referred to this ratio alone | at least 9.26, at most 10.87 | 9.9722 |  | ss_cold_1v7_low_rc | 9.9722 | 9.9959 | met |
| reference stage current, IREF/4 = 625 nA within 10 %; more would take the 20 ns held level near the 0.56 V top of the held range | at least 5.625e-07, at most 6.875e-07 | 6.2689e-07 | A | ff_hot_1v9_high_rc | 6.2659e-07 | 6.2689e-07 | met |
| one IbiasN copy at 0.7 V of drain, 625 nA within 10 % | at least 5.625e-07, at most 6.875e-07 | 6.2821e-07 | A | ff_hot_1v9_high_rc | 6.2542e-07 | 6.2821e-07 | met |
| stage 1 slope over the reference slope, nominal 40; the full-scale range limits referred to the ratio | at least 37.04, at most 43.48 | 41.965 |  | ff_hot_1v9_high_rc | 41.528 | 41.965 | met |
| stage 2 slope over the reference slope, nominal 40 | at least 37.04, at most 43.48 | 41.926 |  | ff_hot_1v9_high_rc | 41.536 | 41.926 | met |
| highest held level of stage 1 after a 20 ns charge, against the held range's 0.56 V top | at most 0.56 | 0.54324 | V | ss_cold_1v7_low_rc | 0.41588 | 0.54324 | met |
| held level change over 3 us, within 0.25 LSB of 3.9 mV | at least -0.98, at most 0.98 | 1.3755 | mV | ss_cold_1v7_low_rc | 0.3954 | 1.3755 | missed |
| distance of VREF from VSSA, either side, 20 ns into its reset from the top of the ramp, within the 13 ps pedestal share (0.33 mV at 25 uV/ps) | at most 0.00033 | 0.0021032 | V | ff_hot_1v7 | 0.00078935 | 0.0021032 | missed |
| rise minus fall delay of the charge switch driver, which moves CHARGE width; the gate drivers' 15 ps share of the code offset | at least -15, at most 15 | 6.284 | ps | ff_hot_1v7 | -5.641 | 6.284 | met |
| largest delay difference between OUT and OUT_B, on either edge and either load, held to the same 15 ps share | at most 15 | 9.893 | ps | ss_cold_1v7_low_rc | 4.72 | 9.893 | met |
| code banked for a decision at strobe 20, stage 1 | at least 12, at most 12 | 12 |  | ss_cold_1v7_low_rc | 12 | 12 | met |
| code banked for a decision at strobe 123, stage 2 | at least 115, at most 115 | 115 |  | ss_cold_1v7_low_rc | 115 | 115 | met |
| CHARGE1 width minus EVENT-to-STOP delay, within the logic's 20 ps share of the code offset | at least -20, at most 20 | -5.6 | ps | ff_hot_1v7 | -5.6 | 1.4 | met |
| CHARGE2 width minus EVENT-to-STOP delay | at least -20, at most 20 | -6 | ps | ff_hot_1v7 | -6 | 2 | met |
| HIT1 set for the photon that stage 1 took | at least 1 | 1 |  | ss_cold_1v7_low_rc | 1 | 1 | met |
| HIT2 set for the photon that stage 2 took | at least 1 | 1 |  | ss_cold_1v7_low_rc | 1 | 1 | met |
| conversions with no decision, with no preamplifier crossing, or with COMP left high between conversions | at most 0 | 0 |  | ss_cold_1v7_low_rc | 0 | 0 | met |
| lead of the reference over the held level at the decision, both read on unloaded copies of Cs and 4·Cs after a 25 V/us charge, worst over both pairs and three levels, within the comparator's 0.75 mV share of the code offset | at most 0.75 | 4.9035 | mV | ff_hot_1v9_high_rc | 3.9943 | 4.9035 | missed |
| strobe to COMP, under one CLK period so that the logic registers each decision at the next edge | at most 6250 | 1353 | ps | ss_cold_1v7_low_rc | 743.5 | 1353 | met |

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
core_slope_ratio_stage1,ss_cold_1v7_low_rc,41.528192133,,configured
core_slope_ratio_stage1,ff_hot_1v7,41.769619751,,configured
core_slope_ratio_stage1,ff_hot_1v9_high_rc,41.964570171,,configured
core_slope_ratio_stage1,ss_cold_1v9,41.775410501,,configured
core_slope_ratio_stage2,ss_cold_1v7_low_rc,41.536271828,,configured
core_slope_ratio_stage2,ff_hot_1v7,41.745626322,,configured
core_slope_ratio_stage2,ff_hot_1v9_high_rc,41.92604892,,configured
core_slope_ratio_stage2,ss_cold_1v9,41.724188736,,configured
core_held_range,ss_cold_1v7_low_rc,0.5432398,V,configured
core_held_range,ff_hot_1v7,0.4715108,V,configured
core_held_range,ff_hot_1v9_high_rc,0.4158786,V,configured
core_held_range,ss_cold_1v9,0.4719104,V,configured
core_droop,ss_cold_1v7_low_rc,1.3755,mV,configured
core_droop,ff_hot_1v7,0.5358,mV,configured
core_droop,ff_hot_1v9_high_rc,0.3954,mV,configured
core_droop,ss_cold_1v9,0.4608,mV,configured
core_reference_reset,ss_cold_1v7_low_rc,0.0008297254,V,configured
core_reference_reset,ff_hot_1v7,0.002103237,V,configured
core_reference_reset,ff_hot_1v9_high_rc,0.001772815,V,configured
core_reference_reset,ss_cold_1v9,0.0007893493,V,configured
driver_rise_fall,ss_cold_1v7_low_rc,-5.641,ps,configured
driver_rise_fall,ff_hot_1v7,6.284,ps,configured
driver_rise_fall,ff_hot_1v9_high_rc,4.893,ps,configured
driver_rise_fall,ss_cold_1v9,-1.254,ps,configured
driver_skew,ss_cold_1v7_low_rc,9.893,ps,configured
driver_skew,ff_hot_1v7,5.212,ps,configured
driver_skew,ff_hot_1v9_high_rc,7.809,ps,configured
driver_skew,ss_cold_1v9,4.72,ps,configured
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
comparator_error,ss_cold_1v7_low_rc,4.75427,mV,configured
comparator_error,ff_hot_1v7,4.62428,mV,configured
comparator_error,ff_hot_1v9_high_rc,4.90352,mV,configured
comparator_error,ss_cold_1v9,3.99428,mV,configured
comparator_delay,ss_cold_1v7_low_rc,1353.0,ps,configured
comparator_delay,ff_hot_1v7,991.8,ps,configured
comparator_delay,ff_hot_1v9_high_rc,743.5,ps,configured
comparator_delay,ss_cold_1v9,982.0,ps,configured
```
