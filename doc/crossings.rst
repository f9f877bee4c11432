Crossings
=========

This file is written by ``tools/crossings.py`` (``make crossings``) and is not edited by hand. Each
block's shortest bench was run once at the crossings of the specification's process, supply,
temperature and passive ranges, outside CI. The lines below are the bench's own output as printed by
``signoff sim``, failures included. kok_mem was simulated as extracted from its layout (``make pex``),
the other blocks as schematics with estimated wire loads.

Run on 2026-12-23 from revision 9e4f5c4.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
   * - ``ss_1v62_125c``
     - ss devices, 1.62 V, 125 C, high res and cap
   * - ``ff_1v62_125c``
     - ff devices, 1.62 V, 125 C, low res and cap
   * - ``ss_1v98_m40c``
     - ss devices, 1.98 V, -40 C, high res and cap
   * - ``ss_1v98_125c``
     - ss devices, 1.98 V, 125 C, high res and cap
   * - ``ss_rc_low``
     - ss devices, 1.62 V, -40 C, low res and cap
   * - ``ff_rc_high``
     - ff devices, 1.98 V, 125 C, high res and cap

mem: kok_mem, held output, with kok_cmp's legs as the copies' load
------------------------------------------------------------------

``signoff sim tools/crossings.toml mem --corner ss_1v62_125c,ff_1v62_125c,ss_1v98_m40c,ss_1v98_125c,ss_rc_low,ff_rc_high --samples 0 -j 4 --out build/crossings/mem`` ended with exit code 0.

::

   mem ss_1v62_125c: heldp=-3.2055e-05..3.1922e-05, heldn=-3.2054e-05..3.1918e-05, legp=-1.3012e-05..1.5944e-05, legn=-1.3009e-05..1.5939e-05, held_err_na=57.625, held_cm_na=68.205, copy_cm_ua=1.4683, gain_err_pct=-0.039992, copy_gain_err_pct=-9.5248, supply=0.00028821, cell_current_ua=288.21, vs=1.62, vg=0.60851, vtg=1.1967, vts=0.60851, sw_ov_mv=423.3
   mem ff_1v62_125c: heldp=-3.2126e-05..3.1913e-05, heldn=-3.2122e-05..3.1906e-05, legp=-1.5759e-05..1.5649e-05, legn=-1.5754e-05..1.5637e-05, held_err_na=17.64, held_cm_na=110.2, copy_cm_ua=1.3003, gain_err_pct=0.052812, copy_gain_err_pct=-1.8756, supply=0.00028928, cell_current_ua=289.28, vs=1.62, vg=0.57659, vtg=1.0288, vts=0.57659, sw_ov_mv=591.23
   mem ss_1v98_m40c: heldp=-3.1982e-05..3.199e-05, heldn=-3.1984e-05..3.1985e-05, legp=-1.5292e-05..1.6042e-05, legn=-1.5294e-05..1.6041e-05, held_err_na=21.975, held_cm_na=3.7845, copy_cm_ua=0.38588, gain_err_pct=-0.046148, copy_gain_err_pct=-2.0802, supply=0.00028952, cell_current_ua=289.52, vs=1.98, vg=0.70143, vtg=1.4302, vts=0.70143, sw_ov_mv=549.77
   mem ss_1v98_125c: heldp=-3.2065e-05..3.1922e-05, heldn=-3.2063e-05..3.1925e-05, legp=-1.5925e-05..1.5923e-05, legn=-1.5919e-05..1.5923e-05, held_err_na=54.635, held_cm_na=71.375, copy_cm_ua=0.11702, gain_err_pct=-0.018836, copy_gain_err_pct=-0.48497, supply=0.00028927, cell_current_ua=289.27, vs=1.98, vg=0.60862, vtg=1.1968, vts=0.60862, sw_ov_mv=783.18
   mem ss_rc_low: heldp=-3.1985e-05..3.198e-05, heldn=-3.1988e-05..3.1976e-05, legp=-1.5151e-05..1.6155e-05, legn=-1.5153e-05..1.6153e-05, held_err_na=19.58, held_cm_na=5.9575, copy_cm_ua=0.50157, gain_err_pct=-0.056711, copy_gain_err_pct=-2.1713, supply=0.00028822, cell_current_ua=288.22, vs=1.62, vg=0.70128, vtg=1.4301, vts=0.70128, sw_ov_mv=189.94
   mem ff_rc_high: heldp=-3.2164e-05..3.1912e-05, heldn=-3.2159e-05..3.1907e-05, legp=-1.8333e-05..1.5626e-05, legn=-1.8312e-05..1.5609e-05, held_err_na=35.635, held_cm_na=128.62, copy_cm_ua=1.4893, gain_err_pct=0.1106, copy_gain_err_pct=6.0645, supply=0.00029023, cell_current_ua=290.23, vs=1.98, vg=0.57689, vtg=1.0291, vts=0.57689, sw_ov_mv=950.91
   row held_output, met on the schematic: 57.625 nA (at most 60) at ss_1v62_125c; 6 values from 17.64 to 57.625
   Not a sign-off. Schematic of kok_cmp; runs in build/crossings/mem/spec

cmp: kok_cmp through the memory cells' copy path, means only (no mismatch samples)
----------------------------------------------------------------------------------

``signoff sim tools/crossings.toml cmp --corner ss_1v62_125c,ff_1v62_125c,ss_1v98_m40c,ss_1v98_125c,ss_rc_low,ff_rc_high --samples 0 -j 4 --out build/crossings/cmp`` ended with exit code 0.

::

   cmp ss_1v62_125c: hi_from_below_ua=4.2188, hi_from_above_ua=3.9062, thr_hi_ua=4.2188, lo_from_below_ua=-3.9062, lo_from_above_ua=-4.2188, thr_lo_ua=-4.2188
   cmp ff_1v62_125c: hi_from_below_ua=3.9688, hi_from_above_ua=3.7812, thr_hi_ua=3.7812, lo_from_below_ua=-3.7812, lo_from_above_ua=-3.9688, thr_lo_ua=-3.7812
   cmp ss_1v98_m40c: hi_from_below_ua=4.0938, hi_from_above_ua=3.9688, thr_hi_ua=4.0938, lo_from_below_ua=-3.9688, lo_from_above_ua=-4.0938, thr_lo_ua=-4.0938
   cmp ss_1v98_125c: hi_from_below_ua=4.0938, hi_from_above_ua=3.8438, thr_hi_ua=3.8438, lo_from_below_ua=-3.8438, lo_from_above_ua=-4.0938, thr_lo_ua=-3.8438
   cmp ss_rc_low: hi_from_below_ua=4.0938, hi_from_above_ua=4.0312, thr_hi_ua=4.0938, lo_from_below_ua=-4.0312, lo_from_above_ua=-4.0938, thr_lo_ua=-4.0938
   cmp ff_rc_high: hi_from_below_ua=3.9062, hi_from_above_ua=3.5938, thr_hi_ua=3.5938, lo_from_below_ua=-3.5938, lo_from_above_ua=-3.9062, thr_lo_ua=-3.5938
   Not a sign-off. Schematic of kok_cmp; runs in build/crossings/cmp/spec

mdac: kok_mdac and kok_bias, MDAC full scale
--------------------------------------------

``signoff sim tools/crossings.toml mdac --corner ss_1v62_125c,ff_1v62_125c,ss_1v98_m40c,ss_1v98_125c,ss_rc_low,ff_rc_high --samples 0 -j 4 --out build/crossings/mdac`` ended with exit code 0.

::

   mdac ss_1v62_125c: vx_v=0.40664, iref_ua=8.0459, ref_share_pct=0.57423, line_ro_mohm=376.07, fs_ua=16.079, fs_err_pct=-0.081544, fs_cm_ua=0.031776, source_before=1.6095e-05, source_after=1.6089e-05, src_recovery_na=5.19
   mdac ff_1v62_125c: vx_v=0.3691, iref_ua=8.0475, ref_share_pct=0.59417, line_ro_mohm=383.27, fs_ua=16.08, fs_err_pct=-0.092849, fs_cm_ua=0.042382, source_before=1.6101e-05, source_after=1.611e-05, src_recovery_na=9
   mdac ss_1v98_m40c: vx_v=0.51232, iref_ua=8.0611, ref_share_pct=0.76381, line_ro_mohm=319.89, fs_ua=16.117, fs_err_pct=-0.03073, fs_cm_ua=0.015492, source_before=1.6125e-05, source_after=1.612e-05, src_recovery_na=5.39
   mdac ss_1v98_125c: vx_v=0.40688, iref_ua=8.0639, ref_share_pct=0.79915, line_ro_mohm=519.34, fs_ua=16.118, fs_err_pct=-0.061947, fs_cm_ua=0.029075, source_before=1.6132e-05, source_after=1.613e-05, src_recovery_na=2.43
   mdac ss_rc_low: vx_v=0.51205, iref_ua=8.0431, ref_share_pct=0.53885, line_ro_mohm=238.23, fs_ua=16.078, fs_err_pct=-0.049136, fs_cm_ua=0.017432, source_before=1.6087e-05, source_after=1.6082e-05, src_recovery_na=4.87
   mdac ff_rc_high: vx_v=0.36925, iref_ua=8.0655, ref_share_pct=0.81909, line_ro_mohm=472.31, fs_ua=16.119, fs_err_pct=-0.071671, fs_cm_ua=0.039772, source_before=1.6139e-05, source_after=1.6148e-05, src_recovery_na=8.43
   mdac ss_1v62_125c vdd=1.62: vx_v=0.40664, iref_ua=8.0459, ref_share_pct=0.57423, line_ro_mohm=376.07, fs_ua=16.079, fs_err_pct=-0.081544, fs_cm_ua=0.031776, source_before=1.6095e-05, source_after=1.6089e-05, src_recovery_na=5.19
   mdac ff_1v62_125c vdd=1.62: vx_v=0.3691, iref_ua=8.0475, ref_share_pct=0.59417, line_ro_mohm=383.27, fs_ua=16.08, fs_err_pct=-0.092849, fs_cm_ua=0.042382, source_before=1.6101e-05, source_after=1.611e-05, src_recovery_na=9
   mdac ss_1v98_m40c vdd=1.62: vx_v=0.51205, iref_ua=8.0431, ref_share_pct=0.53885, line_ro_mohm=238.23, fs_ua=16.078, fs_err_pct=-0.049136, fs_cm_ua=0.017432, source_before=1.6087e-05, source_after=1.608e-05, src_recovery_na=6.96
   mdac ss_1v98_125c vdd=1.62: vx_v=0.40664, iref_ua=8.0459, ref_share_pct=0.57423, line_ro_mohm=376.07, fs_ua=16.079, fs_err_pct=-0.081544, fs_cm_ua=0.031776, source_before=1.6095e-05, source_after=1.6089e-05, src_recovery_na=5.19
   mdac ss_rc_low vdd=1.62: vx_v=0.51205, iref_ua=8.0431, ref_share_pct=0.53885, line_ro_mohm=238.23, fs_ua=16.078, fs_err_pct=-0.049136, fs_cm_ua=0.017432, source_before=1.6087e-05, source_after=1.6082e-05, src_recovery_na=4.87
   mdac ff_rc_high vdd=1.62: vx_v=0.3691, iref_ua=8.0475, ref_share_pct=0.59417, line_ro_mohm=383.27, fs_ua=16.08, fs_err_pct=-0.092849, fs_cm_ua=0.042382, source_before=1.6101e-05, source_after=1.612e-05, src_recovery_na=18.92
   row mdac_full_scale, met on the schematic: -0.0928488 % (at least -0.6, at most 0.6) at ff_1v62_125c; 6 values from -0.092849 to -0.03073
   row bias_line_resistance, met on the schematic: 238.234 MOhm (at least 80) at ss_1v98_m40c vdd=1.62; 6 values from 238.23 to 383.27
   Not a sign-off. Schematic of kok_bias, kok_mdac; runs in build/crossings/mdac/spec

clkgen: kok_clkgen edge order with the sequencer in d_cosim
-----------------------------------------------------------

``python3 tests/test_clkgen.py ss_1v62_125c build/crossings/clkgen/ss_1v62_125c`` ended with exit code 0.

::

   t1 = 1.1005e-06
   t1_sa = 1.10103e-06
   t1_sba = 1.10113e-06
   t1_sb = 1.10669e-06
   t1_sbb = 1.1067e-06
   t1_drv = 1.10425e-06
   t1_ina = 1.10407e-06
   t1_clr = 1.13236e-06
   t1_strobe = 1.13266e-06
   t1_load_on = 1.13241e-06
   t1_load = 1.15702e-06
   t1_window = 1.15756e-06
   t2 = 1.3005e-06
   t2_sb = 1.30102e-06
   t2_sbb = 1.30112e-06
   t2_sa = 1.30668e-06
   t2_sba = 1.30669e-06
   t2_drv = 1.30442e-06
   t2_csel = 1.30406e-06
   t2_mdac = 1.30367e-06
   t2_window = 1.35753e-06
   strobe_idle_v = 0.000300205
   strobe_idle9_v = 0.000769013
   mdac_idle_v = 0.000582225
   rest_a8_v = 1.62
   rest_a9_v = 1.62
   rest_b9_v = 1.62
   rest_b0_v = 1.62
   hold_b8_v = 7.53822e-07
   rest_drva_v = 2.09055e-05
   rest_drvb_v = 1.5015e-08
   rest_drvb0_v = 1.61517e-08
   reset_sa_v = 1.62
   reset_sb_v = 1.62
   reset2_sa_v = 1.61999
   reset2_sb_v = 1.61999
   reset2_drva_v = 1.91551e-06
   reset2_drvb_v = 1.90006e-08
   reset2_ina_v = 1.71785e-06
   reset2_toa_v = 0.000571379
   reset2_tob_v = 0.000571572
   release_sa_v = 1.62
   release_sb_v = 1.62
   release2_sa_v = 1.62
   release2_sb_v = 1.62
   valid2_v = 1.6241
   code7_2_v = 1.62
   code6_2_v = 0
   valid_v = 1.62554
   code7_v = 1.62
   code6_v = 0
   idd_mean = -1.08294e-05
   s_fall_ns = 0.525
   s_fall2_ns = 0.524
   s_rise_ns = 6.189
   nonoverlap_ns = 5.656
   sb_skew_ns = 0.102
   steer_first_ns = 3.559
   steer_last_ns = 3.921
   mdac_off_ns = 3.169
   clr_end_ns = 31.862
   strobe_start_ns = 32.159
   load_start_ns = 31.904
   load_end_ns = 56.52
   window_start_ns = 57.029
   idd_ua = 10.8294
   reset_track_v = 1.61999
   reset_steer_v = 0.000571573
   release_track_v = 1.62
   rest_track_v = 1.62
   rest_steer_v = 2.09055e-05
   failures: none

``python3 tests/test_clkgen.py ff_1v62_125c build/crossings/clkgen/ff_1v62_125c`` ended with exit code 0.

::

   t1 = 1.1005e-06
   t1_sa = 1.10088e-06
   t1_sba = 1.10097e-06
   t1_sb = 1.1043e-06
   t1_sbb = 1.1043e-06
   t1_drv = 1.10283e-06
   t1_ina = 1.10266e-06
   t1_clr = 1.12685e-06
   t1_strobe = 1.12691e-06
   t1_load_on = 1.12686e-06
   t1_load = 1.14648e-06
   t1_window = 1.14688e-06
   t2 = 1.3005e-06
   t2_sb = 1.30088e-06
   t2_sbb = 1.30097e-06
   t2_sa = 1.30428e-06
   t2_sba = 1.30428e-06
   t2_drv = 1.30292e-06
   t2_csel = 1.30267e-06
   t2_mdac = 1.30238e-06
   t2_window = 1.34678e-06
   strobe_idle_v = 0.00110717
   strobe_idle9_v = 0.000866143
   mdac_idle_v = 0.000526992
   rest_a8_v = 1.62
   rest_a9_v = 1.62
   rest_b9_v = 1.62
   rest_b0_v = 1.62
   hold_b8_v = 1.25461e-06
   rest_drva_v = 2.391e-05
   rest_drvb_v = 1.24475e-06
   rest_drvb0_v = 1.267e-06
   reset_sa_v = 1.61999
   reset_sb_v = 1.62
   reset2_sa_v = 1.62
   reset2_sb_v = 1.62
   reset2_drva_v = 3.74494e-06
   reset2_drvb_v = 1.24648e-06
   reset2_ina_v = 2.97036e-06
   reset2_toa_v = 0.000531617
   reset2_tob_v = 0.00051274
   release_sa_v = 1.62
   release_sb_v = 1.62
   release2_sa_v = 1.62
   release2_sb_v = 1.62
   valid2_v = 1.62473
   code7_2_v = 1.62
   code6_2_v = 0
   valid_v = 1.62624
   code7_v = 1.62
   code6_v = 0
   idd_mean = -1.45428e-05
   s_fall_ns = 0.379
   s_fall2_ns = 0.379
   s_rise_ns = 3.803
   nonoverlap_ns = 3.399
   sb_skew_ns = 0.089
   steer_first_ns = 2.16
   steer_last_ns = 2.414
   mdac_off_ns = 1.882
   clr_end_ns = 26.351
   strobe_start_ns = 26.412
   load_start_ns = 26.362
   load_end_ns = 45.98
   window_start_ns = 46.282
   idd_ua = 14.5428
   reset_track_v = 1.61999
   reset_steer_v = 0.000531617
   release_track_v = 1.62
   rest_track_v = 1.62
   rest_steer_v = 2.391e-05
   failures: none

``python3 tests/test_clkgen.py ss_1v98_m40c build/crossings/clkgen/ss_1v98_m40c`` ended with exit code 0.

::

   t1 = 1.1005e-06
   t1_sa = 1.10084e-06
   t1_sba = 1.10094e-06
   t1_sb = 1.10533e-06
   t1_sbb = 1.10532e-06
   t1_drv = 1.1033e-06
   t1_ina = 1.10315e-06
   t1_clr = 1.12581e-06
   t1_strobe = 1.12604e-06
   t1_load_on = 1.12587e-06
   t1_load = 1.14389e-06
   t1_window = 1.1443e-06
   t2 = 1.3005e-06
   t2_sb = 1.30084e-06
   t2_sbb = 1.30093e-06
   t2_sa = 1.30531e-06
   t2_sba = 1.3053e-06
   t2_drv = 1.30338e-06
   t2_csel = 1.30315e-06
   t2_mdac = 1.30285e-06
   t2_window = 1.3443e-06
   strobe_idle_v = 0.00112641
   strobe_idle9_v = 0.00106119
   mdac_idle_v = 0.000238907
   rest_a8_v = 1.98001
   rest_a9_v = 1.98
   rest_b9_v = 1.98
   rest_b0_v = 1.98
   hold_b8_v = -5.77372e-07
   rest_drva_v = 2.25685e-05
   rest_drvb_v = 1.13275e-08
   rest_drvb0_v = 1.291e-08
   reset_sa_v = 1.97999
   reset_sb_v = 1.97999
   reset2_sa_v = 1.97999
   reset2_sb_v = 1.97999
   reset2_drva_v = 2.83754e-06
   reset2_drvb_v = 9.43387e-09
   reset2_ina_v = 1.05487e-06
   reset2_toa_v = 0.000549359
   reset2_tob_v = 0.000549375
   release_sa_v = 1.98
   release_sb_v = 1.98
   release2_sa_v = 1.98
   release2_sb_v = 1.98
   valid2_v = 1.98581
   code7_2_v = 1.98
   code6_2_v = 0
   valid_v = 1.98581
   code7_v = 1.98
   code6_v = 0
   idd_mean = -1.22029e-05
   s_fall_ns = 0.342
   s_fall2_ns = 0.338
   s_rise_ns = 4.83
   nonoverlap_ns = 4.472
   sb_skew_ns = 0.093
   steer_first_ns = 2.644
   steer_last_ns = 2.882
   mdac_off_ns = 2.348
   clr_end_ns = 25.309
   strobe_start_ns = 25.542
   load_start_ns = 25.371
   load_end_ns = 43.389
   window_start_ns = 43.794
   idd_ua = 12.2029
   reset_track_v = 1.97999
   reset_steer_v = 0.000549375
   release_track_v = 1.98
   rest_track_v = 1.98
   rest_steer_v = 2.25685e-05
   failures: none

``python3 tests/test_clkgen.py ss_1v98_125c build/crossings/clkgen/ss_1v98_125c`` ended with exit code 0.

::

   t1 = 1.1005e-06
   t1_sa = 1.10087e-06
   t1_sba = 1.10094e-06
   t1_sb = 1.10586e-06
   t1_sbb = 1.10587e-06
   t1_drv = 1.10337e-06
   t1_ina = 1.10325e-06
   t1_clr = 1.12976e-06
   t1_strobe = 1.12993e-06
   t1_load_on = 1.12976e-06
   t1_load = 1.15211e-06
   t1_window = 1.15248e-06
   t2 = 1.3005e-06
   t2_sb = 1.30087e-06
   t2_sbb = 1.30093e-06
   t2_sa = 1.30582e-06
   t2_sba = 1.30584e-06
   t2_drv = 1.3035e-06
   t2_csel = 1.30324e-06
   t2_mdac = 1.30298e-06
   t2_window = 1.35247e-06
   strobe_idle_v = 0.000556254
   strobe_idle9_v = 0.000951939
   mdac_idle_v = 0.000652594
   rest_a8_v = 1.98
   rest_a9_v = 1.98
   rest_b9_v = 1.98
   rest_b0_v = 1.98
   hold_b8_v = 3.72294e-08
   rest_drva_v = 2.82498e-05
   rest_drvb_v = 2.18511e-08
   rest_drvb0_v = 2.43765e-08
   reset_sa_v = 1.98
   reset_sb_v = 1.98
   reset2_sa_v = 1.97999
   reset2_sb_v = 1.98
   reset2_drva_v = 2.74451e-06
   reset2_drvb_v = 2.71185e-08
   reset2_ina_v = 1.81328e-06
   reset2_toa_v = 0.00066558
   reset2_tob_v = 0.000665872
   release_sa_v = 1.98
   release_sb_v = 1.98
   release2_sa_v = 1.98
   release2_sb_v = 1.98
   valid2_v = 1.98498
   code7_2_v = 1.98
   code6_2_v = 0
   valid_v = 1.98631
   code7_v = 1.98
   code6_v = 0
   idd_mean = -1.97525e-05
   s_fall_ns = 0.367
   s_fall2_ns = 0.366
   s_rise_ns = 5.358
   nonoverlap_ns = 4.958
   sb_skew_ns = 0.069
   steer_first_ns = 2.742
   steer_last_ns = 3
   mdac_off_ns = 2.474
   clr_end_ns = 29.262
   strobe_start_ns = 29.425
   load_start_ns = 29.263
   load_end_ns = 51.605
   window_start_ns = 51.974
   idd_ua = 19.7524
   reset_track_v = 1.97999
   reset_steer_v = 0.000665872
   release_track_v = 1.98
   rest_track_v = 1.98
   rest_steer_v = 2.82498e-05
   failures: none

``python3 tests/test_clkgen.py ss_rc_low build/crossings/clkgen/ss_rc_low`` ended with exit code 0.

::

   t1 = 1.1005e-06
   t1_sa = 1.10105e-06
   t1_sba = 1.10121e-06
   t1_sb = 1.1049e-06
   t1_sbb = 1.10486e-06
   t1_drv = 1.10422e-06
   t1_ina = 1.10393e-06
   t1_clr = 1.12473e-06
   t1_strobe = 1.12511e-06
   t1_load_on = 1.12481e-06
   t1_load = 1.14196e-06
   t1_window = 1.14266e-06
   t2 = 1.3005e-06
   t2_sb = 1.30104e-06
   t2_sbb = 1.3012e-06
   t2_sa = 1.3049e-06
   t2_sba = 1.30485e-06
   t2_drv = 1.30434e-06
   t2_csel = 1.30396e-06
   t2_mdac = 1.30344e-06
   t2_window = 1.34267e-06
   strobe_idle_v = 0.000618493
   strobe_idle9_v = 0.000620796
   mdac_idle_v = 0.00030006
   rest_a8_v = 1.62
   rest_a9_v = 1.62
   rest_b9_v = 1.62
   rest_b0_v = 1.62
   hold_b8_v = 1.54454e-06
   rest_drva_v = 1.33368e-05
   rest_drvb_v = 4.79519e-09
   rest_drvb0_v = 4.8573e-09
   reset_sa_v = 1.61999
   reset_sb_v = 1.61999
   reset2_sa_v = 1.62
   reset2_sb_v = 1.62
   reset2_drva_v = 2.56964e-06
   reset2_drvb_v = 5.20857e-09
   reset2_ina_v = 5.86323e-07
   reset2_toa_v = 0.000377994
   reset2_tob_v = 0.000378081
   release_sa_v = 1.62
   release_sb_v = 1.62
   release2_sa_v = 1.62
   release2_sb_v = 1.62
   valid2_v = 1.6256
   code7_2_v = 1.62
   code6_2_v = 0
   valid_v = 1.62646
   code7_v = 1.62
   code6_v = 0
   idd_mean = -8.68411e-06
   s_fall_ns = 0.547
   s_fall2_ns = 0.54
   s_rise_ns = 4.405
   nonoverlap_ns = 3.856
   sb_skew_ns = 0.167
   steer_first_ns = 3.429
   steer_last_ns = 3.844
   mdac_off_ns = 2.936
   clr_end_ns = 24.231
   strobe_start_ns = 24.608
   load_start_ns = 24.308
   load_end_ns = 41.456
   window_start_ns = 42.157
   idd_ua = 8.68411
   reset_track_v = 1.61999
   reset_steer_v = 0.000378081
   release_track_v = 1.62
   rest_track_v = 1.62
   rest_steer_v = 1.33368e-05
   failures: none

``python3 tests/test_clkgen.py ff_rc_high build/crossings/clkgen/ff_rc_high`` ended with exit code 0.

::

   t1 = 1.1005e-06
   t1_sa = 1.10078e-06
   t1_sba = 1.10085e-06
   t1_sb = 1.10579e-06
   t1_sbb = 1.10578e-06
   t1_drv = 1.10304e-06
   t1_ina = 1.1029e-06
   t1_clr = 1.13006e-06
   t1_strobe = 1.13017e-06
   t1_load_on = 1.13008e-06
   t1_load = 1.15266e-06
   t1_window = 1.1528e-06
   t2 = 1.3005e-06
   t2_sb = 1.30078e-06
   t2_sbb = 1.30085e-06
   t2_sa = 1.30577e-06
   t2_sba = 1.30576e-06
   t2_drv = 1.30311e-06
   t2_csel = 1.30292e-06
   t2_mdac = 1.30269e-06
   t2_window = 1.35299e-06
   strobe_idle_v = 0.000822877
   strobe_idle9_v = 0.00116353
   mdac_idle_v = 0.00042722
   rest_a8_v = 1.98
   rest_a9_v = 1.98
   rest_b9_v = 1.98
   rest_b0_v = 1.98
   hold_b8_v = 1.88581e-06
   rest_drva_v = 3.49948e-05
   rest_drvb_v = 1.77049e-06
   rest_drvb0_v = 1.80026e-06
   reset_sa_v = 1.97999
   reset_sb_v = 1.97999
   reset2_sa_v = 1.98
   reset2_sb_v = 1.98
   reset2_drva_v = 4.26247e-06
   reset2_drvb_v = 1.77113e-06
   reset2_ina_v = 3.62883e-06
   reset2_toa_v = 0.000535246
   reset2_tob_v = 0.000442528
   release_sa_v = 1.98
   release_sb_v = 1.98
   release2_sa_v = 1.98
   release2_sb_v = 1.98
   valid2_v = 1.98154
   code7_2_v = 1.98
   code6_2_v = 0
   valid_v = 1.98155
   code7_v = 1.98
   code6_v = 0
   idd_mean = -4.16981e-05
   s_fall_ns = 0.277
   s_fall2_ns = 0.277
   s_rise_ns = 5.287
   nonoverlap_ns = 4.988
   sb_skew_ns = 0.074
   steer_first_ns = 2.4
   steer_last_ns = 2.606
   mdac_off_ns = 2.188
   clr_end_ns = 29.554
   strobe_start_ns = 29.665
   load_start_ns = 29.576
   load_end_ns = 52.16
   window_start_ns = 52.303
   idd_ua = 41.6981
   reset_track_v = 1.97999
   reset_steer_v = 0.000535246
   release_track_v = 1.98
   rest_track_v = 1.98
   rest_steer_v = 3.49948e-05
   failures: none

