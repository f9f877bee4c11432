* stab: loop gain of the kok_mem regulation loops and CMFB, cell A in sample and in hold

.include $ROOT/netlist/kok_mem.spice

vdd vdd 0 {vdd}
vss vss 0 0

* cells as in the converter, outputs crossed
xa vdd vss a_p a_n b_n b_p cpa_p cpa_n iba s_a sb_a drv_a drvb_a kok_mem
xb vdd vss b_p b_n a_n a_p cpb_p cpb_n ibb s_b sb_b drv_b drvb_b kok_mem

* estimated wire loads
cwap a_p vss 20f
cwan a_n vss 20f
cwbp b_p vss 20f
cwbn b_n vss 20f
cwcap cpa_p vss 15f
cwcan cpa_n vss 15f
cwcbp cpb_p vss 15f
cwcbn cpb_n vss 15f

* bias lines
iba iba vss 8u
riba iba vss 20meg
ibb ibb vss 8u
ribb ibb vss 20meg

* comparator legs
ioff vdd voff 40u
xnoff voff voff vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlap voff cpa_p vss sky130_fd_pr__res_high_po_0p35 l=24
xlan voff cpa_n vss sky130_fd_pr__res_high_po_0p35 l=24
xlbp voff cpb_p vss sky130_fd_pr__res_high_po_0p35 l=24
xlbn voff cpb_n vss sky130_fd_pr__res_high_po_0p35 l=24

* mirror model on A, which also takes B's output while A samples
rmp a_p vret 5meg
rmn a_n vret 5meg
cmp a_p vss 0.5p
cmn a_n vss 0.5p
vret vret vss 0.9

* phases, sample state of A to start
vsa s_a vss {vdd}
vsba sb_a vss 0
vdrva drv_a vss 0
vdrvba drvb_a vss {vdd}
vsb s_b vss 0
vsbb sb_b vss {vdd}
vdrvb drv_b vss {vdd}
vdrvbb drvb_b vss 0

* held memory gates
* A gigaohm from each diode to its memory gate gives the floating gate its held DC value. Its pole
* sits below 100 Hz, under the start of the sweep, so in AC the gate floats as in hold.
rha xa.yp xa.gp 1g
rhb xa.yn xa.gn 1g
rhc xb.yp xb.gp 1g
rhd xb.yn xb.gn 1g

* current injection for the loop-break probes vbrk_* in kok_mem
iifvfp vss xa.ymp dc 0 ac 0
iifvfn vss xa.ymn dc 0 ac 0
iicasp vss xa.dap dc 0 ac 0
iicasn vss xa.dan dc 0 ac 0
iidump vss xa.ydm dc 0 ac 0
iicmfb vss xa.cmg dc 0 ac 0
iiqdp vss xa.gdpm dc 0 ac 0
iiqdn vss xa.gdnm dc 0 ac 0
iiqop vss xa.gopm dc 0 ac 0
iiqon vss xa.gonm dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set vsupply = "$&supply"
set loops = ( cmfb fvfp fvfn casp casn dump qdp qdn qop qon )
set returns = ( cm yp yn dp dn yd gdp gdn gop gon )
set forwards = ( cmg ymp ymn dap dan ydm gdpm gdnm gopm gonm )
set regulation = ( )
set cmfb = ( )

* Middlebrook's double injection: Tv = -v(r)/v(f) from the series probe, Ti from the shunt current into f,
* and T = (Tv Ti - 1) / (Tv + Ti + 2)
foreach state sample hold
  foreach k 1 2 3 4 5 6 7 8 9 10
    set loop = $loops[$k]
    set r = $returns[$k]
    set f = $forwards[$k]

    alter @v.xa.vbrk_{$loop}[acmag] = 1
    ac dec 20 1k 10g
    let tv = -v(xa.$r) / v(xa.$f)
    set voltageplot = $curplot
    alter @v.xa.vbrk_{$loop}[acmag] = 0

    alter @ii{$loop}[acmag] = 1
    ac dec 20 1k 10g
    let ti = -i(v.xa.vbrk_$loop) / (1 + i(v.xa.vbrk_$loop))
    alter @ii{$loop}[acmag] = 0

    let tv = {$voltageplot}.tv
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tmag = mag(t)
    let tphase = cph(t) * 180 / pi
    let dc_gain_db = db(tmag[0])
    let peak = vecmax(tmag)

    * A copy cascode whose amplifier sits at its rail (ss, copy node high) has no crossover
    * and cannot ring, so it is reported and left out of the margins.
    if peak > 1
      meas ac fc when tmag=1 fall=last
      meas ac phc find tphase at=$&fc
      let pm = 180 + phc - 360 * ceil(phc / 360)
      echo "loop $loop, $state: dc gain $&dc_gain_db dB, crossover $&fc Hz, margin $&pm deg"
      if $k eq 1
        set cmfb = ( $cmfb $&pm )
      else
        set regulation = ( $regulation $&pm )
      end
    else
      echo "loop $loop, $state: dc gain $&dc_gain_db dB, no crossover"
    end
  end

  * the hold state for the next pass
  alter @vsa[dc] = 0
  alter @vsba[dc] = $vsupply
  alter @vdrva[dc] = $vsupply
  alter @vdrvba[dc] = 0
  alter @vsb[dc] = $vsupply
  alter @vsbb[dc] = 0
  alter @vdrvb[dc] = 0
  alter @vdrvbb[dc] = $vsupply
end

compose cmfb_margins values $cmfb
compose regulation_margins values $regulation
let cmfb_pm_deg = vecmin(cmfb_margins)
let reg_pm_deg = vecmin(regulation_margins)
echo "cmfb_pm_deg = $&cmfb_pm_deg"
echo "reg_pm_deg = $&reg_pm_deg"
.endc
.end
