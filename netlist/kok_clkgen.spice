* kok_clkgen: swap phases, switch drivers and comparator/MDAC timing from sky130_fd_sc_hd cells
.subckt kok_clkgen vdd vss clk rst_n phase_a phase_b in_sel csel_req cmp_en dac_en pd_req clkseq
+ s_a sb_a s_b sb_b drv_a drvb_a drv_b drvb_b ina inab csel cselb clr strobe load toa tob pd pdb

* sequencer clock
* It comes straight from the pin, so the sleep timer keeps counting while the rest is gated.
xckseq clk vss vss vdd vdd clkseq sky130_fd_sc_hd__clkbuf_1   $ sequencer bridge only
cw_clkseq clkseq vss 5f   $ wire estimate

* power-down
xpdb pd_req vss vss vdd vdd pdb sky130_fd_sc_hd__inv_2   $ pull-up gates of every analog leaf
xpd pdb vss vss vdd vdd pd sky130_fd_sc_hd__inv_2   $ pull-down gates of every analog leaf

* clock gate
* The latch takes pdb while the clock is low, so the gated clock stops low and whole: in sleep the
* switches rest closed, and no delay line, MIM or register of this block moves.
xgate clk pdb vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_2   $ five clock loads
cw_gclk gclk vss 8f   $ wire estimate

* clock input
* The delay lines get their own buffers, because their RC load would slow the edge that opens the switches.
xckin gclk vss vss vdd vdd ck sky130_fd_sc_hd__clkbuf_2   $ strobe, clear and window gates
xckreg gclk vss vss vdd vdd ck_line2 sky130_fd_sc_hd__clkbuf_1   $ 2 ns line
xckmake gclk vss vss vdd vdd ck_line5 sky130_fd_sc_hd__clkbuf_1   $ 5 ns line
xcklong gclk vss vss vdd vdd ck_long sky130_fd_sc_hd__clkbuf_1   $ 30 ns line
cw_ck ck vss 8f   $ wire estimate

* register clock, 2 ns
* The RC delays track each other over corners, so the order of the short edges holds where gate delays would not.
xr2 ck_line2 n2 vss sky130_fd_pr__res_high_po_0p35 l=14   $ 13 kOhm, tau 1.3 ns with c2, far above the buffer's output resistance
xc2 n2 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pF
xi2a n2 vss vss vdd vdd ck2_n sky130_fd_sc_hd__inv_1   $ squares the RC edge
xi2b ck2_n vss vss vdd vdd ck2 sky130_fd_sc_hd__inv_2   $ window gates and register buffer
xi2c ck2 vss vss vdd vdd ckreg sky130_fd_sc_hd__clkbuf_2   $ six flops, and keeps them behind the window edge
cw_ck2 ck2 vss 3f   $ wire estimate
cw_ckreg ckreg vss 8f   $ wire estimate

* make delay, 5 ns
xr5 ck_line5 n5 vss sky130_fd_pr__res_high_po_0p35 l=47   $ 43 kOhm, tau 4.3 ns with c5
xc5 n5 vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7   $ 0.1 pF
xi5a n5 vss vss vdd vdd ck5_n sky130_fd_sc_hd__inv_1   $ squares the RC edge

* blank, high from the rising edge until the make delay
* The gated clock drives the blank gate directly to keep the break within 1 ns of the clock edge.
xblank gclk ck5_n vss vss vdd vdd blank_n sky130_fd_sc_hd__nand2_2   $ two switch drivers
cw_blank blank_n vss 5f   $ wire estimate

* rest
* A cell whose value no later decision needs tracks with its input and outputs in the dumps: A from
* cycle 8 to its sample in cycle 0, B from cycle 9 to its sample in cycle 1, and both during reset
* (every request flop is cleared). An over-range frame leaves one side's memory gates near 0 V and its
* cross mirror and loops railed, and a sample taken straight from that state was several uA off.
xrsa phase_b_q vss vss vdd vdd rest_a sky130_fd_sc_hd__inv_1   $ A rests unless B samples
xrsb cmp_en_q vss vss vdd vdd rest_b sky130_fd_sc_hd__inv_1   $ B rests while no digit is decided
cw_rest_a rest_a vss 4f   $ wire estimate
cw_rest_b rest_b vss 4f   $ wire estimate

* request registers
xfpa ckreg phase_a rst_n vss vss vdd vdd phase_a_q sky130_fd_sc_hd__dfrtp_1
xfpb ckreg phase_b rst_n vss vss vdd vdd phase_b_q sky130_fd_sc_hd__dfrtp_1
xfin ckreg in_sel rst_n vss vss vdd vdd in_sel_q sky130_fd_sc_hd__dfrtp_1
xfcs ckreg csel_req rst_n vss vss vdd vdd csel_q sky130_fd_sc_hd__dfrtp_1
xfcm ckreg cmp_en rst_n vss vss vdd vdd cmp_en_q sky130_fd_sc_hd__dfrtp_1
xfda ckreg dac_en rst_n vss vss vdd vdd dac_en_q sky130_fd_sc_hd__dfrtp_1
cw_phase_a_q phase_a_q vss 4f   $ wire estimate
cw_phase_b_q phase_b_q vss 4f   $ wire estimate

* sampling switches, cell A
* sb lags s by one light inverter, 0.17 ns at ss.
xsa rest_a blank_n vss vss vdd vdd sa_n sky130_fd_sc_hd__nand2_2   $ drives both output stages
xsa1 sa_n vss vss vdd vdd s_a sky130_fd_sc_hd__inv_4   $ 50 fF switch gates, under 0.2 ns edges
xsa2 sa_n vss vss vdd vdd sa_p sky130_fd_sc_hd__inv_2   $ lightly loaded polarity stage
xsa3 sa_p vss vss vdd vdd sb_a sky130_fd_sc_hd__inv_4   $ 50 fF dummy gates
cw_s_a s_a vss 5f   $ wire estimate
cw_sb_a sb_a vss 5f   $ wire estimate

* sampling switches, cell B
xsb phase_b_q rest_b blank_n vss vss vdd vdd sb_n sky130_fd_sc_hd__o21ai_2   $ drives both output stages, blank path as in nand2_2
xsb1 sb_n vss vss vdd vdd s_b sky130_fd_sc_hd__inv_4   $ 50 fF switch gates, under 0.2 ns edges
xsb2 sb_n vss vss vdd vdd sb_p sky130_fd_sc_hd__inv_2   $ lightly loaded polarity stage
xsb3 sb_p vss vss vdd vdd sb_b sky130_fd_sc_hd__inv_4   $ 50 fF dummy gates
cw_s_b s_b vss 5f   $ wire estimate
cw_sb_b sb_b vss 5f   $ wire estimate

* output steering
* A holding cell's outputs stay in its dump until the MDAC window opens, and then move onto the sampling
* cell together with the MDAC's -d FS. Twice a near-full-scale residue alone would starve one input
* diode of the sampling cell for the 45 ns until the digit is latched, and its loops recover too slowly.
xda0 window phase_b_q vss vss vdd vdd drive_a sky130_fd_sc_hd__and2_1   $ A drives B with the MDAC
xda1 drive_a vss vss vdd vdd drvb_a sky130_fd_sc_hd__inv_2   $ steering switch gates
xda2 drvb_a vss vss vdd vdd drv_a sky130_fd_sc_hd__inv_2   $ steering switch gates
xdb0 in_sel_q window phase_a_q vss vss vdd vdd drive_b sky130_fd_sc_hd__and3b_1   $ B drives A only while A samples a residue
xdb1 drive_b vss vss vdd vdd drvb_b sky130_fd_sc_hd__inv_2   $ steering switch gates
xdb2 drvb_b vss vss vdd vdd drv_b sky130_fd_sc_hd__inv_2   $ steering switch gates
cw_drv_a drv_a vss 5f   $ wire estimate
cw_drvb_a drvb_a vss 5f   $ wire estimate
cw_drv_b drv_b vss 5f   $ wire estimate
cw_drvb_b drvb_b vss 5f   $ wire estimate

* input steering
xin1 in_sel_q vss vss vdd vdd ina_n sky130_fd_sc_hd__inv_1
xin2 ina_n vss vss vdd vdd ina sky130_fd_sc_hd__inv_2   $ input switch gates
xin3 in_sel_q vss vss vdd vdd inab sky130_fd_sc_hd__inv_2   $ dump switch gates
cw_ina ina vss 5f   $ wire estimate
cw_inab inab vss 5f   $ wire estimate

* comparator select
xcs1 csel_q vss vss vdd vdd csel_n sky130_fd_sc_hd__inv_1
xcs2 csel_n vss vss vdd vdd csel sky130_fd_sc_hd__inv_2   $ preamplifier select gates
xcs3 csel_q vss vss vdd vdd cselb sky130_fd_sc_hd__inv_2   $ preamplifier select gates
cw_csel csel vss 5f   $ wire estimate
cw_cselb cselb vss 5f   $ wire estimate

* strobe delay, 30 ns
* The squaring inverter follows a 48 ns slope and leaves an edge of several ns. Two more stages
* sharpen it before clr and strobe are split, because their order flipped at ff without them.
xrd1 ck_long nd1 vss sky130_fd_pr__res_high_po_0p35 l=258   $ 240 kOhm, tau 48 ns with cd1
xcd1 nd1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF
xid1a nd1 vss vss vdd vdd d1_slow sky130_fd_sc_hd__inv_1   $ smallest, so the least crowbar current on the slow edge
xid1b d1_slow vss vss vdd vdd ckd1 sky130_fd_sc_hd__inv_1   $ sharpens
xid1c ckd1 vss vss vdd vdd ckd1_n sky130_fd_sc_hd__inv_1   $ sharpens
cw_ckd1 ckd1 vss 3f   $ wire estimate

* load end and MDAC window, 20 ns more
xrd2 ckd1 nd2 vss sky130_fd_pr__res_high_po_0p35 l=178   $ 165 kOhm, tau 33 ns with cd2
xcd2 nd2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10   $ 0.2 pF
xid2a nd2 vss vss vdd vdd d2_slow sky130_fd_sc_hd__inv_1   $ smallest, so the least crowbar current on the slow edge
xid2b d2_slow vss vss vdd vdd ckd2 sky130_fd_sc_hd__inv_1   $ sharpens
xid2c ckd2 vss vss vdd vdd ckd2_n sky130_fd_sc_hd__inv_1   $ sharpens
xid2d ckd2_n vss vss vdd vdd ckd2_nl sky130_fd_sc_hd__dlygate4sd1_1   $ window opens after the load has closed
cw_ckd2 ckd2_n vss 3f   $ wire estimate

* comparator clear and strobe
xclr ck ckd1_n vss vss vdd vdd clr sky130_fd_sc_hd__and2_1   $ SR latch clear input
xid1d ckd1 vss vss vdd vdd ckd1_late sky130_fd_sc_hd__dlygate4sd1_1   $ strobe starts after the clear has ended
xstb ck ckd1_late cmp_en_q vss vss vdd vdd strobe sky130_fd_sc_hd__and3_1   $ dynamic latch clocks
cw_clr clr vss 5f   $ wire estimate
cw_strobe strobe vss 5f   $ wire estimate

* MDAC digit latch and window
xload ckd1 ckd2_n vss vss vdd vdd load sky130_fd_sc_hd__and2_1   $ MDAC latch enable
xwin ck2 ckd2_nl vss vss vdd vdd window sky130_fd_sc_hd__nand2_1   $ MDAC and output steering
cw_window window vss 5f   $ wire estimate
xtoa window dac_en_q phase_a_q vss vss vdd vdd toa sky130_fd_sc_hd__and3_1   $ MDAC steering gates
xtob window dac_en_q phase_b_q vss vss vdd vdd tob sky130_fd_sc_hd__and3_1   $ MDAC steering gates
cw_load load vss 5f   $ wire estimate
cw_toa toa vss 5f   $ wire estimate
cw_tob tob vss 5f   $ wire estimate
.ends
