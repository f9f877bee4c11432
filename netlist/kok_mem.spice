* kok_mem: differential regulated class-A current memory with CMFB

.subckt kok_mem vdd vss inp inn outp outn cpp cpn ibias s sb drv drvb

* The vbrk_* sources are 0 V loop-break probes for the stab testbench.

* local bias
* The 8 uA line is taken into a wide-swing PMOS diode. The resistor drop (0.37 V) sets the cascode gate, which is the pin itself.
XPB1 nb1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ unit source, 8 uA at gm/ID 9
XPB2 vbp ibias nb1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ unit cascode
XRB vbp ibias vss sky130_fd_pr__res_high_po_0p35 l=48 $ 46 kOhm, 0.37 V at 8 uA

* VX replica and the cascode gate vfvf
XVF1 vf1 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter unit, 2 uA
XVF2 vfvf ibias vf1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XVFT vfvf vfvf vfw vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6 $ drops the replica cascode to the Vds of the input cascode
XVFC vfw vfvf vxr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of the input cascode
XVFA vxr vxr vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ copy of the cascode amplifier

* local dump
XDJ1 dj vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 8 uA
XDJ2 dump ibias dj vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XDB1 db vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 $ 16 uA, cascode gm against the load of both outputs
XDB2 yd ibias db vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
vbrk_dump yd ydm 0
XDM dump ydm vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=5.8 as=5.8 pd=42.3 ps=42.3 $ half the input diode, 16 uA
XDC yd vfvf dump vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2 $ same as the input cascode

* common-mode feedback
XCSP cm yp vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1/8 sense copy
XCSN cm yn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1/8 sense copy
XCR1 cr vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ reference, 8 uA
XCR2 cm ibias cr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
vbrk_cmfb cm cmg 0
XCN va cmg vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=4 ad=18.6 as=18.6 pd=130 ps=130 $ 8 uA at the density of the cascode amplifier, so cm sits at VX
XCD va va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
XCAP inp va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ adjusted part of J, 8 uA
XCAN inn va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ adjusted part of J, 8 uA

* side p: input FVF
XJP1 jp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ fixed part of J, 8 uA
XJP2 inp ibias jp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XBP1 bp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 $ Ib 16 uA, sets gm of the cascode
XBP2 yp ibias bp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
vbrk_fvfp yp ymp 0
XM1P inp ymp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ 32 uA at gm/ID 18, gate 0.73 V at 52 uA ss cold
XMCP yp vfvf inp vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2 $ weak inversion at 16 uA for Vds headroom

* side p: sample switch and memory
XSWP yp s gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for overdrive at ss cold, narrow for low charge
XDUP gp sb gp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-width dummy
XCMP gp vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ memory capacitance, about 1.3 pF
XM3P op gp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ matches the input diode
XM10P dp gp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ cross copy
XM11P ep gp vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ comparator copy, 40 um2 for threshold mismatch

* side p: regulated cascode of the cross copy
vbrk_casp dp dap 0
XAP kp dap vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.6 ps=28.6 $ 2 uA, Vgs equals VX
XALP1 alp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter unit, 2 uA
XALP2 kp ibias alp vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKP qp kp dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ low Vgs keeps the amplifier load in saturation
XCKP kp vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole of the cascode loop
XKEP cpp kp ep vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ same gate as the cross cascode, holds the copy drain at VX

* side p: cross mirror into the other output
XQDP1 qsp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=27.8 as=27.8 pd=201 ps=201 $ 32 uA at gm/ID 13, low Vdsat under the wide-swing cascode
XQDP2 qp ibias qsp vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=27.8 as=27.8 pd=201 ps=201 $ unit density, L=2 for low DIBL across the 0.7 V Vsd step
XQOP1 qop qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=27.8 as=27.8 pd=201 ps=201
XQOP2 on ibias qop vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=27.8 as=27.8 pd=201 ps=201

* side p: J replica for the comparator copy
XRP1 rp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 $ four units, 24 um2
XRP2 cpp ibias rp vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3

* side p: output steering
XSOP op drv outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ 0.8 mV at 32 uA
XSDP op drvb dump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3

* side n: input FVF
XJN1 jn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ fixed part of J, 8 uA
XJN2 inn ibias jn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.6 ps=12.6
XBN1 bn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2 $ Ib 16 uA, sets gm of the cascode
XBN2 yn ibias bn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=3.48 as=3.48 pd=25.2 ps=25.2
vbrk_fvfn yn ymn 0
XM1N inn ymn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ 32 uA at gm/ID 18, gate 0.73 V at 52 uA ss cold
XMCN yn vfvf inn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.2 ps=49.2 $ weak inversion at 16 uA for Vds headroom

* side n: sample switch and memory
XSWN yn s gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for overdrive at ss cold, narrow for low charge
XDUN gn sb gn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-width dummy
XCMN gn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ memory capacitance, about 1.3 pF
XM3N on gn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ matches the input diode
XM10N dn gn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ cross copy
XM11N en gn vss vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8 ad=11.6 as=11.6 pd=84.6 ps=84.6 $ comparator copy, 40 um2 for threshold mismatch

* side n: regulated cascode of the cross copy
vbrk_casn dn dan 0
XAN kn dan vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.6 ps=28.6 $ 2 uA, Vgs equals VX
XALN1 aln vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ quarter unit, 2 uA
XALN2 kn ibias aln vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKN qn kn dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ low Vgs keeps the amplifier load in saturation
XCKN kn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ dominant pole of the cascode loop
XKEN cpn kn en vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2 $ same gate as the cross cascode, holds the copy drain at VX

* side n: cross mirror into the other output
XQDN1 qsn qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=27.8 as=27.8 pd=201 ps=201 $ 32 uA at gm/ID 13, low Vdsat under the wide-swing cascode
XQDN2 qn ibias qsn vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=27.8 as=27.8 pd=201 ps=201 $ unit density, L=2 for low DIBL across the 0.7 V Vsd step
XQON1 qon qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=27.8 as=27.8 pd=201 ps=201
XQON2 op ibias qon vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 nf=16 ad=27.8 as=27.8 pd=201 ps=201

* side n: J replica for the comparator copy
XRN1 rn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3 $ four units, 24 um2
XRN2 cpn ibias rn vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=4 ad=6.96 as=6.96 pd=50.3 ps=50.3

* side n: output steering
XSON on drv outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3 $ 0.8 mV at 32 uA
XSDN on drvb dump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3

* compensation
XCYP yp vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCYN yn vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
XCYD yd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCM cm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* estimated wire loads
cwvfvf vfvf vss 5f
cwdump dump vss 10f
cwop op vss 5f
cwon on vss 5f
.ends
