* topshift: input current at the top code transition, at 1.62 V and at 1.98 V in one run
.include netlist/kokiva.spice

* own supply: 1.62 V for frames 0 and 1, a 1 us ramp in frame 2, 1.98 V for frames 3 and 4
* Frame k starts at 1.6 us + k 2 us. The sequencer's bridges keep the corner's vdd as their logic level.
vdd vdd 0 pwl(0 1.62 5.8u 1.62 6.8u 1.98)
iref vdd iref 8u
rref vdd iref 20meg

vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 1.05u 0 1.051u {vdd})
rrst rstsrc rst_n 1k

* two inputs above the ideal transition (15.844 uA), where every digit but d8 is +1
* The held r7 is linear in x there (slope 128), so the transition is found by extending the comparator's
* input to zero from the two points.
.param xa=15.93
.param xb=15.95
vx vx 0 pwl(0 {xa} 3.5u {xa} 3.51u {xb} 5.5u {xb} 5.51u {xa}
+ 9.5u {xa} 9.51u {xb})
gxp 0 iinp vx 0 1u
gxn iinn 0 vx 0 1u
vmid mid 0 0.9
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
save v(vdd) v(vx) v(valid) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.cpb_p) v(xdut.cpb_n) v(xdut.xcmp.ra) v(xdut.xcmp.rb)
tran 10n 11.6u 0 1n

* comparator-lo input on cell B's r7, 20 ns into cycle 8, before the strobe
let frame = 1.6u
let pick = 0
while pick < 5
  let t8 = frame + pick * 2u + 1.6u + 20n
  meas tran cn find v(xdut.cpb_n) at=$&t8
  meas tran cp find v(xdut.cpb_p) at=$&t8
  meas tran rb find v(xdut.xcmp.rb) at=$&t8
  meas tran ra find v(xdut.xcmp.ra) at=$&t8
  let t0 = frame + pick * 2u + 100n
  meas tran xin find v(vx) at=$&t0
  let tv = frame + pick * 2u + 1.9u
  let code = 0
  let bit = 0
  foreach node code0 code1 code2 code3 code4 code5 code6 code7
    meas tran level find v($node) at=$&tv
    if level > 0.9
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  if pick = 0
    let da = (cn - cp) - (rb - ra)
    let xa = xin
    let code_a = code
  end
  if pick = 1
    let db = (cn - cp) - (rb - ra)
    let xb = xin
    let code_b = code
  end
  if pick = 3
    let dc = (cn - cp) - (rb - ra)
    let code_c = code
  end
  if pick = 4
    let dd = (cn - cp) - (rb - ra)
    let code_d = code
  end
  let pick = pick + 1
end

echo "code_low_a = $&code_a"
echo "code_low_b = $&code_b"
echo "code_high_a = $&code_c"
echo "code_high_b = $&code_d"
let low_ua = xa - da * (xb - xa) / (db - da)
let high_ua = xa - dc * (xb - xa) / (dd - dc)
echo "top_low_ua = $&low_ua"
echo "top_high_ua = $&high_ua"
* the transition is only extended from inputs that gave code 255 on both sides
if (code_a = 255) & (code_b = 255) & (code_c = 255) & (code_d = 255)
  let shift = abs(high_ua - low_ua) * 1000
  echo "shift_na = $&shift"
else
  echo "topshift: an input did not give code 255, so the transition was not extended"
end
.endc
.end
