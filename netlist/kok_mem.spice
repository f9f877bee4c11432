* kok_mem: differential regulated class-A current memory with CMFB

.subckt kok_mem vdd vss inp inn outp outn cpp cpn ibias s sb drv drvb pd pdb

* local bias
* The line is taken straight into the unit diode, so the pin sits at vdd - Vsg.
XPB1 nb1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ unit source, 8 uA, l=4 for matching of every J source
XPB2 ibias vcp nb1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit cascode

* PMOS cascode gate
* XLF is left without a cascode so that the bias cannot rest with vcp at vdd.
XLF nl ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter unit, 2 uA
XLN nl nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ NMOS bias for the sinks below
XLS vcp nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLD vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/9 of the cascode density, unit Vsd 0.31 to 0.38 V over corners

* VX replica and the cascode gate vfvf
XVF1 vf1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter unit, 2 uA
XVF2 vfvf vcp vf1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XVFT vfvf vfvf vfw vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drops the replica cascode to the Vds of the input cascode
XVFC vfw vfvf vxr vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of the input cascode
XVFA vxr vxr vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ copy of the cascode amplifier

* local dump
XDJ1 dj ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 8 uA
XDJ2 dump vcp dj vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XDB1 db ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ 16 uA, cascode gm against the load of both outputs
XDB2 yd vcp db vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XDM dump yd vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ half the input diode, 16 uA
XDC yd vfvf dump vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ same as the input cascode

* common-mode feedback
XCSP cm yp vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1/8 sense copy
XCSN cm yn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 $ 1/8 sense copy
XCR1 cr ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ reference, 8 uA
XCR2 cm vcp cr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCN va cm vss vss sky130_fd_pr__nfet_01v8_lvt w=64 l=2 nf=4 ad=9.28 as=13.92 pd=65.16 ps=97.74 $ 8 uA at the density of the cascode amplifier, so cm sits at VX
XCD va va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ small, so the va pole sits far above the CMFB crossover
XCAP cap va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ adjusted part of J, 8 uA; 27 um2, offset sigma as at 16/3
XCBP inp vcp cap vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the input node from loading the CMFB output
XCAN can va vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=2.25 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ adjusted part of J, 8 uA; 27 um2, offset sigma as at 16/3
XCBN inn vcp can vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ keeps the input node from loading the CMFB output

* side p: input FVF
XJP1 jp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fixed part of J, 8 uA
XJP2 inp vcp jp vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBP1 bp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ Ib 16 uA, sets gm of the cascode
XBP2 yp vcp bp vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1P inp yp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 32 uA at gm/ID 18 (22 at ss), 160 um2; l=3 and l=4 missed settling, see the design notes
XMCP yp vfvf inp vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ weak inversion at 16 uA for Vds headroom

* side p: sample switch and memory
XSWP yp s gp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for overdrive at ss cold, narrow for low charge
XDUP gp sb gp vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-width dummy
* The gates on gp (about 2 pF) hold the sample, so no MIM capacitor is added there.
XM3P op gp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ matches the input diode
XM10P dp gp vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ cross copy

* side p: regulated cascode of the cross copy
XAP kp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2 uA, Vgs equals VX
XALP1 alp ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter unit, 2 uA
XALP2 kp vcp alp vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKP qp kp dp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low Vgs keeps the amplifier load in saturation
XCKP kp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ dominant pole of the cascode loop, with about 0.2 pF of drawn wiring

* side p: comparator copy, half of the memory current
XM11P ep gp vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ half a memory device, the same fingers and length
XKEP cpp kp ep vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of the cross cascode, holds the copy drain at VX

* side p: cross mirror into the other output and the other copy
* The diode and output mains have their drains held by a PMOS amplifier at 0.5 uA, so they see one Vsd
* even where they leave saturation (lvt Vth is near 0.15 V at ff 125 C).
XQDP1 qsp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ 32 uA at gm/ID 8.5 (10.5 at ss), 288 um2: l=3 for matching, l=4 sat too deep in triode at ff 125 C
XQDP2 qp gdp qsp qsp sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2 $ own well tied to its source and low density, so its gate stays above vss at ss -40 C
XADP gdp qsp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ weak inversion, its Vsg sets the main Vsd; 64 um2 because at ff 125 C the mains sit near triode and 4/1 was most of the gain variance
XBDP gdp nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, 16 um2 so the amplifier's Vsg stays matched
XCGDP gdp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ the drawn wiring adds about 0.3 pF
XQOP1 qop qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
XQOP2 on gop qop qop sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2 $ same as the diode cascode
XAOP gop qop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XBOP gop nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGOP gop vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* The copy's half output gets no drain amplifier: one rails when the leg swings past its range and
* takes microseconds to recover, and the copy only needs about 1 %.
XQCP1 qcp qp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ half output, 16 uA into the other copy, the mains' density
XQCP2 cpn vcp qcp vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ plain cascode at a quarter of the unit density, for headroom at the top of the leg

* side p: output steering
XSOP op drv outp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.8 mV at 32 uA
XSDP op drvb dump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* side n: input FVF
XJN1 jn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ fixed part of J, 8 uA
XJN2 inn vcp jn vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBN1 bn ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=4 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ Ib 16 uA, sets gm of the cascode
XBN2 yn vcp bn vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XM1N inn yn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ 32 uA at gm/ID 18 (22 at ss), 160 um2; l=3 and l=4 missed settling, see the design notes
XMCN yn vfvf inn vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ weak inversion at 16 uA for Vds headroom

* side n: sample switch and memory
XSWN yn s gn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for overdrive at ss cold, narrow for low charge
XDUN gn sb gn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half-width dummy
XM3N on gn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ matches the input diode
XM10N dn gn vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22 $ cross copy

* side n: regulated cascode of the cross copy
XAN kn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ 2 uA, Vgs equals VX
XALN1 aln ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ quarter unit, 2 uA
XALN2 kn vcp aln vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XKN qn kn dn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ low Vgs keeps the amplifier load in saturation
XCKN kn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ dominant pole of the cascode loop, with about 0.2 pF of drawn wiring

* side n: comparator copy, half of the memory current
XM11N en gn vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ half a memory device, the same fingers and length
XKEN cpn kn en vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of the cross cascode, holds the copy drain at VX

* side n: cross mirror into the other output and the other copy
* The diode and output mains have their drains held by a PMOS amplifier at 0.5 uA, so they see one Vsd
* even where they leave saturation (lvt Vth is near 0.15 V at ff 125 C).
XQDN1 qsn qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2 $ 32 uA at gm/ID 8.5 (10.5 at ss), 288 um2: l=3 for matching, l=4 sat too deep in triode at ff 125 C
XQDN2 qn gdn qsn qsn sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2
XADN gdn qsn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ weak inversion, its Vsg sets the main Vsd; 64 um2 because at ff 125 C the mains sit near triode and 4/1 was most of the gain variance
XBDN gdn nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA, 16 um2 so the amplifier's Vsg stays matched
XCGDN gdn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XQON1 qon qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=3 nf=16 ad=13.92 as=15.66 pd=100.6 ps=113.2
XQON2 op gon qon qon sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=16 ad=27.84 as=31.32 pd=196.6 ps=221.2
XAON gon qon vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XBON gon nl vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCGON gon vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* The copy's half output gets no drain amplifier: one rails when the leg swings past its range and
* takes microseconds to recover, and the copy only needs about 1 %.
XQCN1 qcn qn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9 $ half output, 16 uA into the other copy, the mains' density
XQCN2 cpp vcp qcn vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74 $ plain cascode at a quarter of the unit density, for headroom at the top of the leg

* side n: output steering
XSON on drv outn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74 $ 0.8 mV at 32 uA
XSDN on drvb dump vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* power-down pull-ups
* Every PMOS pull is hvt, so it leaks a few pA into its node awake.
XUIB ibias pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ every J source off, wide for the 10 pF of J gates
XUQP qp pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross mirror mains off, the diode lifts qp most of the way
XUQN qn pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* With qop and qon at vdd the drain amplifiers XAOP and XAON are off, and the output cascodes pass
* vdd to on and op, whose NMOS side is off.
XUOP qop pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaks into the output, so long and hvt
XUON qon pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ leaks into the output, so long and hvt

* The input nodes are pulled up, not down. They are the other cell's outputs, which sit at vdd behind
* their off steering switches, and at ff, 125 C each of those lvt switches leaks about 0.5 uA across
* the full supply.
XUIP inp pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input node between off devices, long and hvt
XUIN inn pdb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down pull-downs
XZNL nl pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS sinks off
XZVF vfvf pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ NMOS cascodes off, XDC too
XZYD yd pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ dump diode off
XZCM cm pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ else XCN runs from the va diode
* gp and gn follow yp and yn through the closed sample switches, so they get no pull of their own,
* whose leak in hold would move the sample.
XZYP yp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input diode and memory off
XZYN yn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZKP kp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cross cascodes off
XZKN kn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* The cascode gates are pulled down, the way their PMOS amplifiers recharge them fast on waking.
* XBDP and the others would take microseconds to bring them down from vdd.
XZDP gdp pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZOP gop pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZDN gdn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XZON gon pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* compensation
* The drawn wiring adds 0.2 to 0.55 pF to each compensation node. The MIMs on yp, yn and cm are their
* design values less that wiring, and those on kp, kn and the cascode gates were cut as well, so a late
* residue step settles in the extracted cell as fast as in the schematic.
XCYP yp vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCYN yn vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCYD yd vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCCM cm vss sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ CMFB dominant pole, 1.0 pF with its wiring

.ends
