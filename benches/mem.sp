* mem: held output of kok_mem against twice its input, two cells ping-ponging at 5 MHz

.include $ROOT/netlist/kok_mem.spice
.include $ROOT/netlist/kok_cmp.spice

vdd vdd 0 {vdd}
vss vss 0 0

* cells, outputs crossed (A.outp into B.inn) through ammeters
xa vdda vss a_p a_n ao_p ao_n cpa_p cpa_n iba s_a sb_a drv_a drvb_a vss vdda kok_mem
xb vdd vss b_p b_n bo_p bo_n cpb_p cpb_n ibb s_b sb_b drv_b drvb_b vss vdd kok_mem
vap b_n ao_p 0
van b_p ao_n 0
vbp a_n bo_p 0
vbn a_p bo_n 0
vdda vdd vdda 0

* estimated wire loads
cwap a_p vss 20f
cwan a_n vss 20f
cwbp b_p vss 20f
cwbn b_n vss 20f
cwcap cpa_p vss 15f
cwcan cpa_n vss 15f
cwcbp cpb_p vss 15f
cwcbn cpb_n vss 15f

* bias lines, 8 uA pulled out of each pin
iba iba vss 8u
riba iba vss 20meg
ibb ibb vss 8u
ribb ibb vss 20meg

* comparator
* The copies end in the comparator's own legs, through ammeters on A's pins. It never strobes here.
xcmp vdd vss lap lan cpb_p cpb_n ibc cmp_lo cmp_hi cmp_hi cmp_lo dhi dlo vss vdd kok_cmp
vlap lap cpa_p 0
vlan lan cpa_n 0
xlhi dhib dhi vdd vss kok_cmp_inv
xllo dlob dlo vdd vss kok_cmp_inv
ibc ibc vss 8u
ribc ibc vss 80meg
vcmphi cmp_hi_src vss {vdd}
vcmplo cmp_lo_src vss 0
rcmphi cmp_hi_src cmp_hi 300
rcmplo cmp_lo_src cmp_lo 300

* phases
* Frames of three cycles, 600 ns. A samples the pins in cycle 0 and holds into B in cycle 1, while B
* samples A's twice-residue with the MDAC stand-in. B holds into A in cycle 2, while A samples B's
* twice-residue with its own stand-in, and B's outputs sit in its dump in cycle 0. A keeps tracking
* from cycle 2 into cycle 0, as a resting cell does in the converter. Both cells track from the
* operating point, as they do in the converter's reset, so that no memory gate starts floating.
* The holding cell's outputs move onto the other cell together with the stand-in, as the converter
* steers them with the MDAC window.
vsa s_a_src vss pulse({vdd} 0 200n 1n 1n 204n 600n)
vsba sb_a_src vss pulse(0 {vdd} 200n 1n 1n 204n 600n)
vdrva drv_a_src vss pulse(0 {vdd} 260n 1n 1n 141n 600n)
vdrvba drvb_a_src vss pulse({vdd} 0 260n 1n 1n 141n 600n)
vsb s_b_src s_b_run pulse(0 {vdd} 205n 1n 1n 194n 600n)
vsbb sb_b_src sb_b_run pulse({vdd} 0 205n 1n 1n 194n 600n)
vrstb s_b_run vss pulse({vdd} 0 190n 1n 1n 1 2)
vrstbb sb_b_run vss pulse({-vdd} 0 190n 1n 1n 1 2)
vdrvb drv_b_src vss pulse(0 {vdd} 460n 1n 1n 141n 600n)
vdrvbb drvb_b_src vss pulse({vdd} 0 460n 1n 1n 141n 600n)
rsa s_a_src s_a 300
rsba sb_a_src sb_a 300
rdrva drv_a_src drv_a 300
rdrvba drvb_a_src drvb_a 300
rsb s_b_src s_b 300
rsbb sb_b_src sb_b 300
rdrvb drv_b_src drv_b 300
rdrvbb drvb_b_src drvb_b 300

* input steering
* The input goes into A in cycle 0, and to a bench node near VX in the other two.
vina ina_src vss pulse(0 {vdd} 3n 1n 1n 196n 600n)
vinab inab_src vss pulse({vdd} 0 3n 1n 1n 196n 600n)
rina ina_src ina 300
rinab inab_src inab 300
xsip mp ina a_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsin mn ina a_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsdp mp inab park vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xsdn mn inab park vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
vpark park vss 0.46

* mirror model
* One case a frame, set while A holds or samples B: 17 inputs from -16 to +16 uA, then x = +16 uA
* with Icm = +4 uA. The first two frames (x = 0) only settle the bias and are not measured.
ixp vss mp pwl(0u 0u 0.46u 0u 0.47u 0u 1.06u 0u 1.07u -16u 1.66u -16u
+ 1.67u -14u 2.26u -14u 2.27u -12u 2.86u -12u 2.87u -10u 3.46u -10u
+ 3.47u -8u 4.06u -8u 4.07u -6u 4.66u -6u 4.67u -4u 5.26u -4u
+ 5.27u -2u 5.86u -2u 5.87u 0u 6.46u 0u 6.47u 2u 7.06u 2u
+ 7.07u 4u 7.66u 4u 7.67u 6u 8.26u 6u 8.27u 8u 8.86u 8u
+ 8.87u 10u 9.46u 10u 9.47u 12u 10.06u 12u 10.07u 14u 10.66u 14u
+ 10.67u 16u 11.26u 16u 11.27u 20u)
ixn vss mn pwl(0u 0u 0.46u 0u 0.47u 0u 1.06u 0u 1.07u 16u 1.66u 16u
+ 1.67u 14u 2.26u 14u 2.27u 12u 2.86u 12u 2.87u 10u 3.46u 10u
+ 3.47u 8u 4.06u 8u 4.07u 6u 4.66u 6u 4.67u 4u 5.26u 4u
+ 5.27u 2u 5.86u 2u 5.87u 0u 6.46u 0u 6.47u -2u 7.06u -2u
+ 7.07u -4u 7.66u -4u 7.67u -6u 8.26u -6u 8.27u -8u 8.86u -8u
+ 8.87u -10u 9.46u -10u 9.47u -12u 10.06u -12u 10.07u -14u 10.66u -14u
+ 10.67u -16u 11.26u -16u 11.27u -12u)
rmp mp vret 5meg
rmn mn vret 5meg
cmp mp vss 0.5p
cmn mn vss 0.5p
vret vret vss 0.9

* MDAC stand-in
* The digit's current, -d FS per leg with thresholds at +/-4 uA on the held residue, goes into the
* sampling cell from 60 ns after the swap to the swap that ends its sample. The converter's MDAC window
* opens 42 ns after the swap at ff and 58 ns at ss, 1.62 V, 125 C, its latest, so the stand-in is late
* at every corner. Residues of exactly 4 uA take d = 0.
imbp vss b_p pwl(0u 0u 1.46u 0u 1.461u 16u 1.602u 16u 1.603u 0u 2.06u 0u
+ 2.061u 16u 2.202u 16u 2.203u 0u 2.66u 0u 2.661u 16u 2.802u 16u
+ 2.803u 0u 3.26u 0u 3.261u 16u 3.402u 16u 3.403u 0u 3.86u 0u
+ 3.861u 16u 4.002u 16u 4.003u 0u 4.46u 0u 4.461u 16u 4.602u 16u
+ 4.603u 0u 8.06u 0u 8.061u -16u 8.202u -16u 8.203u 0u 8.66u 0u
+ 8.661u -16u 8.802u -16u 8.803u 0u 9.26u 0u 9.261u -16u 9.402u -16u
+ 9.403u 0u 9.86u 0u 9.861u -16u 10.002u -16u 10.003u 0u 10.46u 0u
+ 10.461u -16u 10.602u -16u 10.603u 0u 11.06u 0u 11.061u -16u 11.202u -16u
+ 11.203u 0u 11.66u 0u 11.661u -16u 11.802u -16u 11.803u 0u)
imbn vss b_n pwl(0u 0u 1.46u 0u 1.461u -16u 1.602u -16u 1.603u 0u 2.06u 0u
+ 2.061u -16u 2.202u -16u 2.203u 0u 2.66u 0u 2.661u -16u 2.802u -16u
+ 2.803u 0u 3.26u 0u 3.261u -16u 3.402u -16u 3.403u 0u 3.86u 0u
+ 3.861u -16u 4.002u -16u 4.003u 0u 4.46u 0u 4.461u -16u 4.602u -16u
+ 4.603u 0u 8.06u 0u 8.061u 16u 8.202u 16u 8.203u 0u 8.66u 0u
+ 8.661u 16u 8.802u 16u 8.803u 0u 9.26u 0u 9.261u 16u 9.402u 16u
+ 9.403u 0u 9.86u 0u 9.861u 16u 10.002u 16u 10.003u 0u 10.46u 0u
+ 10.461u 16u 10.602u 16u 10.603u 0u 11.06u 0u 11.061u 16u 11.202u 16u
+ 11.203u 0u 11.66u 0u 11.661u 16u 11.802u 16u 11.803u 0u)
imap vss a_p pwl(0u 0u 1.66u 0u 1.661u 16u 1.802u 16u 1.803u 0u 2.26u 0u
+ 2.261u 16u 2.402u 16u 2.403u 0u 2.86u 0u 2.861u 16u 3.002u 16u
+ 3.003u 0u 5.26u 0u 5.261u 16u 5.402u 16u 5.403u 0u 7.66u 0u
+ 7.661u -16u 7.802u -16u 7.803u 0u 10.06u 0u 10.061u -16u 10.202u -16u
+ 10.203u 0u 10.66u 0u 10.661u -16u 10.802u -16u 10.803u 0u 11.26u 0u
+ 11.261u -16u 11.402u -16u 11.403u 0u 11.86u 0u 11.861u -16u 12.002u -16u
+ 12.003u 0u)
iman vss a_n pwl(0u 0u 1.66u 0u 1.661u -16u 1.802u -16u 1.803u 0u 2.26u 0u
+ 2.261u -16u 2.402u -16u 2.403u 0u 2.86u 0u 2.861u -16u 3.002u -16u
+ 3.003u 0u 5.26u 0u 5.261u -16u 5.402u -16u 5.403u 0u 7.66u 0u
+ 7.661u 16u 7.802u 16u 7.803u 0u 10.06u 0u 10.061u 16u 10.202u 16u
+ 10.203u 0u 10.66u 0u 10.661u 16u 10.802u 16u 10.803u 0u 11.26u 0u
+ 11.261u 16u 11.402u 16u 11.403u 0u 11.86u 0u 11.861u 16u 12.002u 16u
+ 12.003u 0u)

* switch threshold at the memory gate
* A copy of the sample switch at 100 nA x W/L, its source following A's memory gate p.
ethr thr_s vss xa.gp vss 1
ithr vdd thr_g 1.33u
xthr thr_g thr_g thr_s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save i(vap) i(van) i(vbp) i(vbn) i(vlap) i(vlan) i(vdda) v(s_a) v(xa.gp) v(thr_g) v(thr_s)
tran 0.5n 12u 0 1n

* held outputs, frames 2 to 19
* A holds its sample of the pins in the last 25 ns of cycle 1, against 2x. B holds its sample of A's
* twice-residue and the stand-in in the last 25 ns of cycle 2, against twice what reached it in the
* last 5 ns of its sample: A's held output and the stand-in, -d FS. Each held output is the differential
* part (I(outp) - I(outn))/2, since the next cell's CMFB takes out the common part, which is printed on
* its own as held_cm_na. Each frame's signed errors go to mem_held.txt and mem_residue.txt for the
* datasheet's plot (make plots).
let xs = (vector(18) - 8) * 2u
let xs[17] = 16u
let digits = vector(18) * 0
let digits[0] = -1
let digits[1] = -1
let digits[2] = -1
let digits[3] = -1
let digits[4] = -1
let digits[5] = -1
let digits[11] = 1
let digits[12] = 1
let digits[13] = 1
let digits[14] = 1
let digits[15] = 1
let digits[16] = 1
let digits[17] = 1
let worst = 0
let worst_a = 0
let worst_b = 0
let worst_cm = 0
let worst_copy_cm = 0
let outp = vector(18)
let outn = vector(18)
let copyp = vector(18)
let copyn = vector(18)
let k = 0
echo frame x_ua icm_ua held_err_na > mem_held.txt
echo frame x_ua held_ua held_err_na > mem_residue.txt
while k < 18
  let t0 = 600n * (k + 2)
  let t1 = t0 + 370n
  let t2 = t1 + 25n
  meas tran heldp avg i(vap) from=$&t1 to=$&t2
  meas tran heldn avg i(van) from=$&t1 to=$&t2
  meas tran legp avg i(vlap) from=$&t1 to=$&t2
  meas tran legn avg i(vlan) from=$&t1 to=$&t2
  let t3 = t0 + 394n
  let t4 = t0 + 399n
  meas tran lastp avg i(vap) from=$&t3 to=$&t4
  meas tran lastn avg i(van) from=$&t3 to=$&t4
  let t5 = t0 + 570n
  let t6 = t5 + 25n
  meas tran heldbp avg i(vbp) from=$&t5 to=$&t6
  meas tran heldbn avg i(vbn) from=$&t5 to=$&t6
  let outp[k] = heldp
  let outn[k] = heldn
  let copyp[k] = legp
  let copyn[k] = legn
  let err = abs((heldp - heldn) / 2 - 2 * xs[k])
  let residue = (lastp - lastn) / 2 - digits[k] * 16u
  let err_b = abs((heldbp - heldbn) / 2 - 2 * residue)
  let cm = abs((heldp + heldn) / 2)
  let cm_b = abs((heldbp + heldbn) / 2)
  let copy_cm = abs((legp + legn) / 2)
  let x_ua = xs[k] * 1e6
  let icm_ua = 0
  if k = 17
    let icm_ua = 4
  end
  let frame_err_na = ((heldp - heldn) / 2 - 2 * xs[k]) * 1e9
  echo $&k $&x_ua $&icm_ua $&frame_err_na >> mem_held.txt
  let held_b_ua = residue * 2e6
  let frame_err_b_na = ((heldbp - heldbn) / 2 - 2 * residue) * 1e9
  echo $&k $&x_ua $&held_b_ua $&frame_err_b_na >> mem_residue.txt
  if err > worst_a
    let worst_a = err
  end
  if err_b > worst_b
    let worst_b = err_b
  end
  if cm > worst_cm
    let worst_cm = cm
  end
  if cm_b > worst_cm
    let worst_cm = cm_b
  end
  if copy_cm > worst_copy_cm
    let worst_copy_cm = copy_cm
  end
  let k = k + 1
end
let worst = worst_a
if worst_b > worst
  let worst = worst_b
end
let held_err_na = worst * 1e9
let pins_err_na = worst_a * 1e9
let residue_err_na = worst_b * 1e9
let held_cm_na = worst_cm * 1e9
let copy_cm_ua = worst_copy_cm * 1e6
echo "held_err_na = $&held_err_na"
echo "pins_err_na = $&pins_err_na"
echo "residue_err_na = $&residue_err_na"
echo "held_cm_na = $&held_cm_na"
echo "copy_cm_ua = $&copy_cm_ua"

* copy gains from the two ends of full scale
let gain = (outp[16] - outp[0] - outn[16] + outn[0]) / (8 * 16u)
let gain_err_pct = (gain - 1) * 100
echo "gain_err_pct = $&gain_err_pct"
let copy_gain = (copyp[16] - copyp[0] - copyn[16] + copyn[0]) / (4 * 16u)
let copy_gain_err_pct = (copy_gain - 1) * 100
echo "copy_gain_err_pct = $&copy_gain_err_pct"

* supply current of A over the second frame (x = 0, two samples and one hold)
meas tran supply avg i(vdda) from=0.6u to=1.2u
let cell_current_ua = supply * 1e6
echo "cell_current_ua = $&cell_current_ua"

* switch overdrive in the 52 uA case, at the end of A's sample of the pins
meas tran vs avg v(s_a) from=11.58u to=11.59u
meas tran vg avg v(xa.gp) from=11.58u to=11.59u
meas tran vtg avg v(thr_g) from=11.58u to=11.59u
meas tran vts avg v(thr_s) from=11.58u to=11.59u
let sw_ov_mv = (vs - vg - vtg + vts) * 1000
echo "sw_ov_mv = $&sw_ov_mv"
.endc
.end
