Crossings
=========

This file is written by ``tools/crossings.py`` (``make crossings``) and is not edited by hand. Each
block's shortest bench was run once at the crossings of the specification's process, supply,
temperature and passive ranges, outside CI. The lines below are the bench's own output as printed by
``signoff sim``, failures included. The schematic netlists were simulated, with estimated wire loads.

Run on 2026-12-22 from revision e35e804.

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

``signoff sim tools/crossings.toml mem --corner ss_1v62_125c,ff_1v62_125c,ss_1v98_m40c,ss_1v98_125c,ss_rc_low,ff_rc_high --samples 0 -j 3 --out build/crossings/mem`` ended with exit code 0.

::

   mem ss_1v62_125c: heldp=-3.203e-05..3.1923e-05, heldn=-3.2023e-05..3.193e-05, legp=-1.3278e-05..1.5831e-05, legn=-1.327e-05..1.5835e-05, held_err_na=50.47, held_cm_na=49.885, copy_cm_ua=1.2828, gain_err_pct=-0.07325, copy_gain_err_pct=-9.0406, supply=0.00027558, cell_current_ua=275.58, vs=1.62, vg=0.60863, vtg=1.1968, vts=0.60863, sw_ov_mv=423.17
   mem ff_1v62_125c: heldp=-3.2057e-05..3.1901e-05, heldn=-3.2064e-05..3.1894e-05, legp=-1.629e-05..1.5367e-05, legn=-1.6281e-05..1.536e-05, held_err_na=24.13, held_cm_na=81.59, copy_cm_ua=1.7615, gain_err_pct=-0.06518, copy_gain_err_pct=-1.0973, supply=0.00028134, cell_current_ua=281.34, vs=1.62, vg=0.57691, vtg=1.0291, vts=0.57691, sw_ov_mv=590.89
   mem ss_1v98_m40c: heldp=-3.1974e-05..3.1962e-05, heldn=-3.1971e-05..3.1965e-05, legp=-1.5111e-05..1.6095e-05, legn=-1.511e-05..1.6096e-05, held_err_na=38.9, held_cm_na=4.635, copy_cm_ua=0.52229, gain_err_pct=-0.099547, copy_gain_err_pct=-2.4812, supply=0.00027081, cell_current_ua=270.81, vs=1.98, vg=0.70153, vtg=1.4303, vts=0.70153, sw_ov_mv=549.67
   mem ss_1v98_125c: heldp=-3.2032e-05..3.1925e-05, heldn=-3.2022e-05..3.1934e-05, legp=-1.6094e-05..1.5813e-05, legn=-1.6089e-05..1.5818e-05, held_err_na=50.34, held_cm_na=48.86, copy_cm_ua=0.22594, gain_err_pct=-0.067039, copy_gain_err_pct=-0.29039, supply=0.00027367, cell_current_ua=273.67, vs=1.98, vg=0.60878, vtg=1.197, vts=0.60878, sw_ov_mv=783.01
   mem ss_rc_low: heldp=-3.1975e-05..3.1959e-05, heldn=-3.1976e-05..3.1958e-05, legp=-1.4973e-05..1.6232e-05, legn=-1.4973e-05..1.623e-05, held_err_na=33.66, held_cm_na=8.64, copy_cm_ua=0.63062, gain_err_pct=-0.10437, copy_gain_err_pct=-2.4901, supply=0.00027435, cell_current_ua=274.35, vs=1.62, vg=0.70133, vtg=1.4301, vts=0.70133, sw_ov_mv=189.89
   mem ff_rc_high: heldp=-3.2094e-05..3.191e-05, heldn=-3.2085e-05..3.1935e-05, legp=-1.8931e-05..1.5344e-05, legn=-1.8896e-05..1.5355e-05, held_err_na=28.535, held_cm_na=87.29, copy_cm_ua=1.9448, gain_err_pct=0.019656, copy_gain_err_pct=7.0721, supply=0.00027686, cell_current_ua=276.86, vs=1.98, vg=0.57723, vtg=1.0294, vts=0.57723, sw_ov_mv=950.55
   row held_output, met on the schematic: 50.47 nA (at most 60) at ss_1v62_125c; 6 values from 24.13 to 50.47
   Not a sign-off. Schematic of kok_mem, kok_cmp; runs in build/crossings/mem/spec

cmp: kok_cmp through the memory cells' copy path, means only (no mismatch samples)
----------------------------------------------------------------------------------

``signoff sim tools/crossings.toml cmp --corner ss_1v62_125c,ff_1v62_125c,ss_1v98_m40c,ss_1v98_125c,ss_rc_low,ff_rc_high --samples 0 -j 3 --out build/crossings/cmp`` ended with exit code 0.

::

   cmp ss_1v62_125c: hi_from_below_ua=4.0938, hi_from_above_ua=4.0312, thr_hi_ua=4.0938, lo_from_below_ua=-4.0312, lo_from_above_ua=-4.0938, thr_lo_ua=-4.0938
   cmp ff_1v62_125c: hi_from_below_ua=3.9062, hi_from_above_ua=3.8438, thr_hi_ua=3.8438, lo_from_below_ua=-3.8438, lo_from_above_ua=-3.9062, thr_lo_ua=-3.8438
   cmp ss_1v98_m40c: hi_from_below_ua=4.0938, hi_from_above_ua=4.0938, thr_hi_ua=4.0938, lo_from_below_ua=-4.0938, lo_from_above_ua=-4.0938, thr_lo_ua=-4.0938
   cmp ss_1v98_125c: hi_from_below_ua=3.9688, hi_from_above_ua=3.9688, thr_hi_ua=3.9688, lo_from_below_ua=-3.9688, lo_from_above_ua=-3.9688, thr_lo_ua=-3.9688
   cmp ss_rc_low: hi_from_below_ua=4.0938, hi_from_above_ua=4.0938, thr_hi_ua=4.0938, lo_from_below_ua=-4.0938, lo_from_above_ua=-4.0938, thr_lo_ua=-4.0938
   cmp ff_rc_high: hi_from_below_ua=3.7812, hi_from_above_ua=3.7188, thr_hi_ua=3.7188, lo_from_below_ua=-3.7188, lo_from_above_ua=-3.7812, thr_lo_ua=-3.7188
   Not a sign-off. Schematic of kok_mem, kok_cmp; runs in build/crossings/cmp/spec

mdac: kok_mdac and kok_bias, MDAC full scale
--------------------------------------------

``signoff sim tools/crossings.toml mdac --corner ss_1v62_125c,ff_1v62_125c,ss_1v98_m40c,ss_1v98_125c,ss_rc_low,ff_rc_high --samples 0 -j 3 --out build/crossings/mdac`` ended with exit code 0.

::

   mdac ss_1v62_125c: vx_v=0.40664, iref_ua=8.0459, ref_share_pct=0.57423, line_ro_mohm=376.07, fs_ua=16.079, fs_err_pct=-0.081333, fs_cm_ua=0.031844
   mdac ff_1v62_125c: vx_v=0.3691, iref_ua=8.0475, ref_share_pct=0.59417, line_ro_mohm=383.27, fs_ua=16.08, fs_err_pct=-0.092522, fs_cm_ua=0.042487
   mdac ss_1v98_m40c: vx_v=0.51232, iref_ua=8.0611, ref_share_pct=0.76381, line_ro_mohm=319.89, fs_ua=16.117, fs_err_pct=-0.030728, fs_cm_ua=0.015492
   mdac ss_1v98_125c: vx_v=0.40688, iref_ua=8.0639, ref_share_pct=0.79915, line_ro_mohm=519.34, fs_ua=16.118, fs_err_pct=-0.061754, fs_cm_ua=0.029138
   mdac ss_rc_low: vx_v=0.51205, iref_ua=8.0431, ref_share_pct=0.53885, line_ro_mohm=238.23, fs_ua=16.078, fs_err_pct=-0.049134, fs_cm_ua=0.017433
   mdac ff_rc_high: vx_v=0.36925, iref_ua=8.0655, ref_share_pct=0.81909, line_ro_mohm=472.31, fs_ua=16.119, fs_err_pct=-0.071376, fs_cm_ua=0.039867
   mdac ss_1v62_125c vdd=1.62: vx_v=0.40664, iref_ua=8.0459, ref_share_pct=0.57423, line_ro_mohm=376.07, fs_ua=16.079, fs_err_pct=-0.081333, fs_cm_ua=0.031844
   mdac ff_1v62_125c vdd=1.62: vx_v=0.3691, iref_ua=8.0475, ref_share_pct=0.59417, line_ro_mohm=383.27, fs_ua=16.08, fs_err_pct=-0.092522, fs_cm_ua=0.042487
   mdac ss_1v98_m40c vdd=1.62: vx_v=0.51205, iref_ua=8.0431, ref_share_pct=0.53885, line_ro_mohm=238.23, fs_ua=16.078, fs_err_pct=-0.049134, fs_cm_ua=0.017433
   mdac ss_1v98_125c vdd=1.62: vx_v=0.40664, iref_ua=8.0459, ref_share_pct=0.57423, line_ro_mohm=376.07, fs_ua=16.079, fs_err_pct=-0.081333, fs_cm_ua=0.031844
   mdac ss_rc_low vdd=1.62: vx_v=0.51205, iref_ua=8.0431, ref_share_pct=0.53885, line_ro_mohm=238.23, fs_ua=16.078, fs_err_pct=-0.049134, fs_cm_ua=0.017433
   mdac ff_rc_high vdd=1.62: vx_v=0.3691, iref_ua=8.0475, ref_share_pct=0.59417, line_ro_mohm=383.27, fs_ua=16.08, fs_err_pct=-0.092522, fs_cm_ua=0.042487
   row mdac_full_scale, met on the schematic: -0.0925223 % (at least -0.6, at most 0.6) at ff_1v62_125c; 6 values from -0.092522 to -0.030728
   row bias_line_resistance, met on the schematic: 238.234 MOhm (at least 80) at ss_1v98_m40c vdd=1.62; 6 values from 238.23 to 383.27
   Not a sign-off. Schematic of kok_bias, kok_mdac; runs in build/crossings/mdac/spec

