* startup: 10 us supply ramp, bias and CMFB settling, then conversions
.include netlist/kokiva.spice

* supply ramps from zero; the clock starts and reset releases once it is up
* The reference and the sense mirror share the rail, so their currents ramp with it.
vdd vdd 0 pwl(0 0 10u {vdd})
iref vdd iref pwl(0 0 10u 8u)
rref vdd iref 20meg
vclk clksrc 0 pulse(0 {vdd} 10.2u 1n 1n 99n 200n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 10.5u 0 10.501u {vdd})
rrst rstsrc rst_n 1k

* sense mirror model at a fixed input: x = 5.0312 uA, code 168
vx vx 0 pwl(0 0 10u 5.0312)
gxp 0 iinp vx 0 1u
gxn iinn 0 vx 0 1u
vmid mid 0 pwl(0 0 10u 0.9)
rmp iinp mid 5meg
rmn iinn mid 5meg
cmp iinp 0 0.5p
cmn iinn 0 0.5p

xdut vdd 0 iinp iinn iref clk rst_n code7 code6 code5 code4 code3 code2 code1 code0 valid kokiva
cl7 code7 0 10f
cl6 code6 0 10f
cl5 code5 0 10f
cl4 code4 0 10f
cl3 code3 0 10f
cl2 code2 0 10f
cl1 code1 0 10f
cl0 code0 0 10f
clv valid 0 10f

.control
set num_threads=1
option klu
option reltol=1e-3
* No maxstep: the 1 ns limit held the quiet supply ramp to 10 000 points, and the figures agreed without it.
tran 5n 20u

* bias lines and regulation nodes, read as cycle means by the post script
let bias_line_mema = v(xdut.ib_mema)
let bias_line_memb = v(xdut.ib_memb)
let bias_line_cmp = v(xdut.ib_cmp)
let bias_line_mdac = v(xdut.ib_mdac)
let bias_tree_cascode = v(xdut.xbias.vcn)
let bias_dump_replica = v(xdut.xmdac.vfvf)
let bias_cmfb_a = v(xdut.xmema.va)
let bias_cmfb_b = v(xdut.xmemb.va)
let bias_vcp_a = v(xdut.xmema.vcp)
let bias_vcp_b = v(xdut.xmemb.vcp)
set wr_singlescale
set wr_vecnames
linearize v(vx) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) bias_line_mema bias_line_memb bias_line_cmp bias_line_mdac bias_tree_cascode bias_dump_replica bias_cmfb_a bias_cmfb_b bias_vcp_a bias_vcp_b
wrdata startup_wave.txt v(vx) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) bias_line_mema bias_line_memb bias_line_cmp bias_line_mdac bias_tree_cascode bias_dump_replica bias_cmfb_a bias_cmfb_b bias_vcp_a bias_vcp_b
.endc
.end
