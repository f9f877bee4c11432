* placeholder
.subckt kok_clkgen vdd vss clk rst_n phase_a phase_b in_sel csel_req cmp_en dac_en clkseq
+ s_a sb_a s_b sb_b drv_a drvb_a drv_b drvb_b ina inab csel cselb clr strobe load toa tob
.ends
