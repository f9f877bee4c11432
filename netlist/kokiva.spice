* kokiva: 8-bit switched-current cyclic converter, top level
* Wiring only. The memory outputs cross polarity into the other cell (A.outp to B.inn).

.subckt kokiva vdd vss iinp iinn iref clk rst_n code7 code6 code5 code4 code3 code2 code1 code0 valid

* bias tree
xbias vdd vss iref ib_mema ib_memb ib_cmp ib_mdac kok_bias

* memory cells
xmema vdd vss a_p a_n b_n b_p cpa_p cpa_n ib_mema s_a sb_a drv_a drvb_a kok_mem
xmemb vdd vss b_p b_n a_n a_p cpb_p cpb_n ib_memb s_b sb_b drv_b drvb_b kok_mem

* comparator pair
xcmp vdd vss cpa_p cpa_n cpb_p cpb_n ib_cmp csel cselb clr strobe dhi dlo kok_cmp

* mdac, input steering and dump
xmdac vdd vss iinp iinn a_p a_n b_p b_n dump ib_mdac dhi dlo load toa tob ina inab qhi qlo kok_mdac

* phases
xclk vdd vss clk rst_n phase_a phase_b in_sel csel_req cmp_en dac_en clkseq
+ s_a sb_a s_b sb_b drv_a drvb_a drv_b drvb_b ina inab csel cselb clr strobe load toa tob kok_clkgen

* sequencer (rtl/kokiva_seq.sv through Icarus)
.ends
