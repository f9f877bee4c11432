* topshift: input current at the top code transition, at 1.62 V and at 1.98 V in one run
.include netlist/kokiva.spice

* own supply: 1.62 V for frames 0 to 2, a 1 us ramp in frame 3, 1.98 V for frames 4 and 5
* Frame k starts at 1.6 us + k 2 us; frame 0 is the warm-up after reset. The sequencer's bridges keep
* the corner's vdd as their logic level.
vdd vdd 0 pwl(0 1.62 7.7u 1.62 8.7u 1.98)
iref vdd iref 8u
rref vdd iref 20meg

vclk clksrc 0 pulse(0 {vdd} 0 1n 1n 99n 200n)
rclk clksrc clk 50
vrst rstsrc 0 pwl(0 0 1.05u 0 1.051u {vdd})
rrst rstsrc rst_n 1k

* inputs 15.90 uA and 16.00 uA, around the transition (ideal 15.844 uA, moved up by the reference's
* 20 MOhm); each changes in cycle 9 of the frame before
vx vx 0 pwl(0 15.90 5.45u 15.90 5.46u 16.00 7.45u 16.00 7.46u 15.90 11.45u 15.90 11.46u 16.00)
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
+ v(xdut.cpa_p) v(xdut.cpa_n) v(xdut.cpb_p) v(xdut.cpb_n) v(xdut.xcmp.ra) v(xdut.xcmp.rb)
tran 10n 13.6u 0 1n

* Near the top every digit up to d7 is +1 and r7 = 128 x - 127 FS, so the transition is
* x - (r7 + FS/4)/128. r7 + FS/4 is read from the low comparator's input on cell B before the
* cycle-8 strobe, scaled by the reference legs (4 uA each). A frame counts only if d7 = +1 (the high
* comparator's input on cell A before the cycle-7 strobe is positive) and |r7 + FS/4| < 10 uA, where
* the copy is linear.
let best_low = 1e9
let best_high = 1e9
let low_ua = 0
let high_ua = 0
foreach frame 1 2 4 5
  let start = 1.6u + $frame * 2u
  let t7 = start + 1.4u + 20n
  let t8 = start + 1.6u + 20n
  meas tran an find v(xdut.cpa_n) at=$&t7
  meas tran ap find v(xdut.cpa_p) at=$&t7
  meas tran ra7 find v(xdut.xcmp.ra) at=$&t7
  meas tran rb7 find v(xdut.xcmp.rb) at=$&t7
  meas tran bn find v(xdut.cpb_n) at=$&t8
  meas tran bp find v(xdut.cpb_p) at=$&t8
  meas tran ra8 find v(xdut.xcmp.ra) at=$&t8
  meas tran rb8 find v(xdut.xcmp.rb) at=$&t8
  let tx = start + 100n
  meas tran xin find v(vx) at=$&tx
  let d7 = (an - ap) - (ra7 - rb7)
  let r7_off_ua = 4 * ((bn - bp) - (rb8 - ra8)) / (ra8 - rb8)
  let estimate = xin - r7_off_ua / 128
  let tv = start + 1.9u
  let code = 0
  let bit = 0
  foreach node code0 code1 code2 code3 code4 code5 code6 code7
    meas tran level find v($node) at=$&tv
    if level > 0.9
      let code = code + 2^bit
    end
    let bit = bit + 1
  end
  echo "frame $frame: x $&xin uA, code $&code, d7 input $&d7 V, r7 + FS/4 $&r7_off_ua uA, transition $&estimate uA"
  if (d7 > 0) & (abs(r7_off_ua) < 10)
    if $frame < 3
      if abs(r7_off_ua) < best_low
        let best_low = abs(r7_off_ua)
        let low_ua = estimate
      end
    else
      if abs(r7_off_ua) < best_high
        let best_high = abs(r7_off_ua)
        let high_ua = estimate
      end
    end
  end
end

if (best_low < 1e9) & (best_high < 1e9)
  let shift = abs(high_ua - low_ua) * 1000
  echo "top_low_ua = $&low_ua"
  echo "top_high_ua = $&high_ua"
  echo "shift_na = $&shift"
else
  echo "topshift: no frame near the transition at one supply, so the shift was not measured"
end
.endc
.end
