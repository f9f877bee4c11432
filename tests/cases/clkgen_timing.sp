* kok_clkgen edge order with the sequencer in d_cosim

* supplies, clock through 50 Ohm, reset and a zero digit through 1 kOhm
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 100n 1n 1n 99n 200n)
rclk clk_source clk 50
* a second reset is asserted 2 ns after the edge at 3300n and released 2 ns after the edge at 3700n,
* both inside the non-overlap window
vrst rst_source 0 pwl(0 0 330n 0 331n {vdd} 3302n {vdd} 3302.5n 0 3702n 0 3702.5n {vdd})
rrst rst_source rst_n 1k
vqhi qhi_source 0 0
rqhi qhi_source qhi 1k
vqlo qlo_source 0 {vdd}
rqlo qlo_source qlo 1k
* continuous conversion
vsleep sleep 0 0
vinterval7 interval7 0 0
vinterval6 interval6 0 0
vinterval5 interval5 0 0
vinterval4 interval4 0 0
vinterval3 interval3 0 0
vinterval2 interval2 0 0
vinterval1 interval1 0 0
vinterval0 interval0 0 0

xclk vdd vss clk rst_n phase_a phase_b in_sel csel_req cmp_en dac_en pd_req clkseq
+ s_a sb_a s_b sb_b drv_a drvb_a drv_b drvb_b ina inab csel cselb clr strobe load toa tob pd pdb kok_clkgen

* sequencer, the same lines as in the top level
* The input bridges switch at one threshold, because Icarus takes a 1-X-0 clock edge as two falling edges.
.model kokiva_seq_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kokiva_seq.vvp"]
.model kokiva_seq_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model kokiva_seq_out dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
aseq_in [clkseq rst_n qhi qlo sleep interval7 interval6 interval5 interval4 interval3 interval2 interval1 interval0]
+ [clkseq_d rst_n_d qhi_d qlo_d sleep_d interval7_d interval6_d interval5_d interval4_d interval3_d interval2_d interval1_d interval0_d] kokiva_seq_in
aseq [clkseq_d rst_n_d qhi_d qlo_d sleep_d interval7_d interval6_d interval5_d interval4_d interval3_d interval2_d interval1_d interval0_d]
+ [phase_a_d phase_b_d in_sel_d csel_req_d cmp_en_d dac_en_d pd_req_d ref_en_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d] kokiva_seq_model
aseq_out [phase_a_d phase_b_d in_sel_d csel_req_d cmp_en_d dac_en_d pd_req_d ref_en_d
+ code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [phase_a_o phase_b_o in_sel_o csel_req_o cmp_en_o dac_en_o pd_req_o ref_en_o
+ code7_o code6_o code5_o code4_o code3_o code2_o code1_o code0_o valid_o] kokiva_seq_out
rseq1 phase_a_o phase_a 1k
rseq2 phase_b_o phase_b 1k
rseq3 in_sel_o in_sel 1k
rseq4 csel_req_o csel_req 1k
rseq5 cmp_en_o cmp_en 1k
rseq6 dac_en_o dac_en 1k
rseq7 code7_o code7 1k
rseq8 code6_o code6 1k
rseq9 code5_o code5 1k
rseq10 code4_o code4 1k
rseq11 code3_o code3 1k
rseq12 code2_o code2 1k
rseq13 code1_o code1 1k
rseq14 code0_o code0 1k
rseq15 valid_o valid 1k
rseq16 pd_req_o pd_req 1k
rseq17 ref_en_o ref_en 1k
cw_seq1 phase_a vss 5f   $ wire estimate
cw_seq2 phase_b vss 5f   $ wire estimate
cw_seq3 in_sel vss 5f   $ wire estimate
cw_seq4 csel_req vss 5f   $ wire estimate
cw_seq5 cmp_en vss 5f   $ wire estimate
cw_seq6 dac_en vss 5f   $ wire estimate
cw_seq7 code7 vss 5f   $ wire estimate
cw_seq8 code6 vss 5f   $ wire estimate
cw_seq9 code5 vss 5f   $ wire estimate
cw_seq10 code4 vss 5f   $ wire estimate
cw_seq11 code3 vss 5f   $ wire estimate
cw_seq12 code2 vss 5f   $ wire estimate
cw_seq13 code1 vss 5f   $ wire estimate
cw_seq14 code0 vss 5f   $ wire estimate
cw_seq15 valid vss 5f   $ wire estimate

* next-stage gate loads (estimates)
cl_s_a s_a vss 50f
cl_sb_a sb_a vss 50f
cl_s_b s_b vss 50f
cl_sb_b sb_b vss 50f
cl_drv_a drv_a vss 30f
cl_drvb_a drvb_a vss 30f
cl_drv_b drv_b vss 30f
cl_drvb_b drvb_b vss 30f
cl_ina ina vss 30f
cl_inab inab vss 30f
cl_csel csel vss 20f
cl_cselb cselb vss 20f
cl_clr clr vss 20f
cl_strobe strobe vss 20f
cl_load load vss 10f
cl_toa toa vss 30f
cl_tob tob vss 30f

.save v(vdd) v(clk) v(s_a) v(sb_a) v(s_b) v(sb_b) v(drv_a) v(drv_b) v(ina) v(csel) v(clr) v(strobe)
+ v(load) v(toa) v(tob) v(valid) v(code7) v(code6) i(vdd)

.control
set num_threads=1
tran 1n 6500n

let half = v(vdd)[0] / 2
let tenth = v(vdd)[0] / 10
set half = $&half

* swap 1, A holds and B samples (t0 is the clk edge)
meas tran t1 when v(clk)=$half rise=1 from=1050n
meas tran t1_sa when v(s_a)=$half fall=1 from=1050n
meas tran t1_sba when v(sb_a)=$half rise=1 from=1050n
meas tran t1_sb when v(s_b)=$half rise=1 from=1050n
meas tran t1_sbb when v(sb_b)=$half fall=1 from=1050n
meas tran t1_drv when v(drv_a)=$half rise=1 from=1050n
meas tran t1_ina when v(ina)=$half fall=1 from=1050n
meas tran t1_clr when v(clr)=$half fall=1 from=1050n
meas tran t1_strobe when v(strobe)=$half rise=1 from=1050n
meas tran t1_load_on when v(load)=$half rise=1 from=1050n
meas tran t1_load when v(load)=$half fall=1 from=1050n
meas tran t1_window when v(tob)=$half rise=1 from=1050n

* swap 2, B holds and A samples
meas tran t2 when v(clk)=$half rise=1 from=1250n
meas tran t2_sb when v(s_b)=$half fall=1 from=1250n
meas tran t2_sbb when v(sb_b)=$half rise=1 from=1250n
meas tran t2_sa when v(s_a)=$half rise=1 from=1250n
meas tran t2_sba when v(sb_a)=$half fall=1 from=1250n
meas tran t2_drv when v(drv_b)=$half rise=1 from=1250n
meas tran t2_drva when v(drv_a)=$half fall=1 from=1250n
meas tran t2_csel when v(csel)=$half rise=1 from=1250n
meas tran t2_mdac when v(tob)=$half fall=1 from=1250n
meas tran t2_window when v(toa)=$half rise=1 from=1250n

* idle cycles: no strobe in cycles 0 and 9, no MDAC in cycle 8, no switch during reset
meas tran strobe_idle_v max v(strobe) from=901n to=1099n
meas tran strobe_idle9_v max v(strobe) from=2701n to=2899n
meas tran mdac_idle_v max v(toa) from=2503n to=2699n

* rest: A tracks in cycles 8 and 9, B in cycles 9 and 0, each with its outputs in its dump from the make on
meas tran rest_a8_v find v(s_a) at=2600n
meas tran rest_a9_v find v(s_a) at=2800n
meas tran rest_b9_v find v(s_b) at=2800n
meas tran rest_b0_v find v(s_b) at=1000n
meas tran hold_b8_v find v(s_b) at=2600n
meas tran rest_drva_v max v(drv_a) from=2510n to=2899n
meas tran rest_drvb_v max v(drv_b) from=2710n to=2899n
meas tran rest_drvb0_v max v(drv_b) from=910n to=1099n

* reset: both cells track, steering in the dumps, and both keep tracking from the release to the first frame
meas tran reset_sa_v min v(s_a) from=110n to=295n
meas tran reset_sb_v min v(s_b) from=110n to=295n
meas tran reset2_sa_v min v(s_a) from=3310n to=3495n
meas tran reset2_sb_v min v(s_b) from=3310n to=3495n
meas tran reset2_drva_v max v(drv_a) from=3310n to=3700n
meas tran reset2_drvb_v max v(drv_b) from=3310n to=3700n
meas tran reset2_ina_v max v(ina) from=3310n to=3700n
meas tran reset2_toa_v max v(toa) from=3310n to=3700n
meas tran reset2_tob_v max v(tob) from=3310n to=3700n
* mid-cycle samples, away from the break at each edge
meas tran release_sa_v find v(s_a) at=600n
meas tran release_sb_v find v(s_b) at=600n
meas tran release2_sa_v find v(s_a) at=4000n
meas tran release2_sb_v find v(s_b) at=4000n
meas tran valid2_v max v(valid) from=6100n to=6500n
meas tran code7_2_v find v(code7) at=6350n
meas tran code6_2_v find v(code6) at=6350n
meas tran valid_v max v(valid) from=2700n to=3100n
meas tran code7_v find v(code7) at=2950n
meas tran code6_v find v(code6) at=2950n

* supply over one frame
meas tran idd_mean avg i(vdd) from=900.5n to=2900.5n

* figures in ns and uA
let s_fall_ns = (t1_sa - t1) * 1e9
let s_fall2_ns = (t2_sb - t2) * 1e9
let s_rise_ns = (t1_sb - t1) * 1e9
let gap1 = t1_sb - t1_sa
let gap2 = t2_sa - t2_sb
let skew1 = abs(t1_sba - t1_sa)
let skew2 = abs(t1_sbb - t1_sb)
let skew3 = abs(t2_sbb - t2_sb)
let skew4 = abs(t2_sba - t2_sa)
let steer1 = t2_drva - t2
let steer2 = t1_ina - t1
let steer3 = t2_csel - t2
let join1 = abs(t1_drv - t1_window)
let join2 = abs(t2_drv - t2_window)
let window1 = t1_window - t1
let window2 = t2_window - t2
compose nonoverlap values $&gap1 $&gap2
compose skew values $&skew1 $&skew2 $&skew3 $&skew4
compose steer values $&steer1 $&steer2 $&steer3
compose join values $&join1 $&join2
compose window values $&window1 $&window2
let nonoverlap_ns = vecmin(nonoverlap) * 1e9
let sb_skew_ns = vecmax(skew) * 1e9
let steer_first_ns = vecmin(steer) * 1e9
let steer_last_ns = vecmax(steer) * 1e9
let output_join_ns = vecmax(join) * 1e9
let mdac_off_ns = (t2_mdac - t2) * 1e9
let clr_end_ns = (t1_clr - t1) * 1e9
let strobe_start_ns = (t1_strobe - t1) * 1e9
let load_start_ns = (t1_load_on - t1) * 1e9
let load_end_ns = (t1_load - t1) * 1e9
let window_start_ns = vecmin(window) * 1e9
let idd_ua = -idd_mean * 1e6
compose reset_track values $&reset_sa_v $&reset_sb_v $&reset2_sa_v $&reset2_sb_v
compose reset_steer values $&reset2_drva_v $&reset2_drvb_v $&reset2_ina_v $&reset2_toa_v $&reset2_tob_v
compose release_track values $&release_sa_v $&release_sb_v $&release2_sa_v $&release2_sb_v
compose rest_track values $&rest_a8_v $&rest_a9_v $&rest_b9_v $&rest_b0_v
compose rest_steer values $&rest_drva_v $&rest_drvb_v $&rest_drvb0_v
let reset_track_v = vecmin(reset_track)
let reset_steer_v = vecmax(reset_steer)
let release_track_v = vecmin(release_track)
let rest_track_v = vecmin(rest_track)
let rest_steer_v = vecmax(rest_steer)
foreach figure s_fall_ns s_fall2_ns s_rise_ns nonoverlap_ns sb_skew_ns steer_first_ns steer_last_ns output_join_ns mdac_off_ns clr_end_ns strobe_start_ns load_start_ns load_end_ns window_start_ns idd_ua reset_track_v reset_steer_v release_track_v rest_track_v rest_steer_v hold_b8_v
  print $figure
end
.endc

.end
