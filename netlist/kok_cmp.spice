* placeholder
.subckt kok_cmp vdd vss cpa_p cpa_n cpb_p cpb_n ibias csel cselb clr strobe dhi dlo
.ends
