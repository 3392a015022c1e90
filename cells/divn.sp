* Programmable divider by N
.subckt divn ck n0 n1 n2 n3 n4 rstb fb vdd vss

* first count bit, clocked by ck
* It is held at 0 on the terminal count and through the load, so its falling edge never meets the
* release of the load. In every first stage the clock PMOS sits next to x, because the other order
* lets the stack's charge lift x while the clock is high.
Nb0p1 b0x ck b0s vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb0p2 b0s cb0 vdd vdd pmos_lvt nfin=2 l=21n ; matches the clock device
Nb0p3 b0s hitb vdd vdd pmos_lvt nfin=2 l=21n ; matches the clock device
Nb0p4 b0s loadb vdd vdd pmos_lvt nfin=2 l=21n ; matches the clock device
Nb0n1 b0x cb0 b0m1 vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nb0n2 b0m1 hitb b0m2 vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nb0n3 b0m2 loadb vss vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nb0p5 b0y ck vdd vdd pmos_lvt nfin=2 l=21n ; precharge within half a cycle at ss
Nb0n4 b0y b0x b0m3 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb0n5 b0m3 ck vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb0p6 cb0 b0y vdd vdd pmos_lvt nfin=3 l=21n ; drives the next bit and the detector, 3 fins for the ripple within a ck cycle at ss with 0.3 fF wires
Nb0n6 cb0 ck b0m4 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb0n7 b0m4 b0y vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table

* second bit, loaded with 1 and released while its clock is high
Nb1p1 b1s1 load vdd vdd pmos_lvt nfin=2 l=21n ; half rate, 2 fins suffice
Nb1p2 b1x cb0 b1s2 vdd pmos_lvt nfin=2 l=21n ; half rate, 2 fins suffice
Nb1p3 b1s2 cb1 b1s1 vdd pmos_lvt nfin=2 l=21n ; half rate, 2 fins suffice
Nb1n1 b1x cb1 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb1n2 b1x load vss vss nmos_lvt nfin=2 l=21n ; holds x low so no edge is taken on release
Nb1p4 b1y cb0 vdd vdd pmos_lvt nfin=2 l=21n ; precharge within half a cycle at ss
Nb1p5 b1y loadb vdd vdd pmos_lvt nfin=2 l=21n ; load only, 2 fins
Nb1n3 b1y b1x b1m1 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb1n4 b1m1 cb0 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb1p6 cb1 b1y vdd vdd pmos_lvt nfin=4 l=21n ; drives the next bit and the detector, 4 fins for the ripple within a ck cycle at ss with 0.3 fF wires
Nb1n5 cb1 cb0 b1m2 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb1n6 b1m2 b1y vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nb1n7 cb1 load vss vss nmos_lvt nfin=2 l=21n ; load only, 2 fins

* upper bits, loaded with 0
xb2 cb1 cb2 load loadb vdd vss divn_bit
xb3 cb2 cb3 load loadb vdd vss divn_bit
xb4 cb3 cb4 load loadb vdd vss divn_bit

* terminal count, first count that holds every set bit of N
Nhlp1 hlu1 n0 vdd vdd pmos_lvt nfin=2 l=21n ; three in series, rises within a cycle at ss
Nhlp2 hlu1 cb0 vdd vdd pmos_lvt nfin=2 l=21n ; three in series, rises within a cycle at ss
Nhlp3 hlu2 n1 hlu1 vdd pmos_lvt nfin=2 l=21n ; three in series, rises within a cycle at ss
Nhlp4 hlu2 cb1 hlu1 vdd pmos_lvt nfin=2 l=21n ; three in series, rises within a cycle at ss
Nhlp5 hitlow n2 hlu2 vdd pmos_lvt nfin=2 l=21n ; three in series, rises within a cycle at ss
Nhlp6 hitlow cb2 hlu2 vdd pmos_lvt nfin=2 l=21n ; three in series, rises within a cycle at ss
Nhln1 hitlow n0 hld1 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhln2 hld1 cb0 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhln3 hitlow n1 hld2 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhln4 hld2 cb1 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhln5 hitlow n2 hld3 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhln6 hld3 cb2 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhhp1 hhu n3 vdd vdd pmos_lvt nfin=3 l=21n ; last carry path, 3 fins so hitb falls before ck rises at ss, 0.3 fF
Nhhp2 hhu cb3 vdd vdd pmos_lvt nfin=3 l=21n ; last carry path, 3 fins so hitb falls before ck rises at ss, 0.3 fF
Nhhp3 hithigh n4 hhu vdd pmos_lvt nfin=3 l=21n ; last carry path, 3 fins so hitb falls before ck rises at ss, 0.3 fF
Nhhp4 hithigh cb4 hhu vdd pmos_lvt nfin=3 l=21n ; last carry path, 3 fins so hitb falls before ck rises at ss, 0.3 fF
Nhhn1 hithigh n3 hhd1 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhhn2 hhd1 cb3 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhhn3 hithigh n4 hhd2 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhhn4 hhd2 cb4 vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhbp1 hitb hitlow vdd vdd pmos_lvt nfin=2 l=21n ; fans out to three flops
Nhbp2 hitb hithigh vdd vdd pmos_lvt nfin=2 l=21n ; fans out to three flops
Nhbn1 hitb hitlow hbm vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins
Nhbn2 hbm hithigh vss vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins

* restart synchroniser, two flops on ck
* A low rstb sets hold and clears run at once, so the load and output flops see the assertion
* without waiting for ck. The release passes through both flops, so run rises just after a ck edge
* and the load flop takes it on the next one. A release near a ck edge can leave hold part-way,
* and the second flop resolves it a cycle later.
Nrsp1 reset rstb vdd vdd pmos_lvt nfin=2 l=21n ; two gates, 2 fins
Nrsn1 reset rstb vss vss nmos_lvt nfin=2 l=21n ; two gates, 2 fins
Nhop1 hox ck hos vdd pmos_lvt nfin=1 l=21n ; 1 fin on ck, half a cycle to charge two gates
Nhop2 hos rstb vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhon1 hox rstb vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhop3 hoy ck vdd vdd pmos_lvt nfin=1 l=21n ; 1 fin on ck, half a cycle to precharge
Nhon2 hoy hox hom1 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nhon3 hom1 ck vss vss nmos_lvt nfin=1 l=21n ; 1 fin on ck, a whole cycle to settle
Nhop4 hold hoy vdd vdd pmos_lvt nfin=2 l=21n ; drives one flop, a cycle to settle
Nhop5 hold rstb vdd vdd pmos_lvt nfin=2 l=21n ; sets hold while rstb is low
Nhon4 hold ck hom2 vss nmos_lvt nfin=1 l=21n ; 1 fin on ck, a whole cycle to settle
Nhon5 hom2 hoy hom3 vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nhon6 hom3 rstb vss vss nmos_lvt nfin=3 l=21n ; at the foot, so its release moves no charge onto hold
Nrup1 rux ck rus vdd pmos_lvt nfin=1 l=21n ; 1 fin on ck, half a cycle to charge two gates
Nrup2 rus hold vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nrun1 rux hold vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nrup3 ruy ck vdd vdd pmos_lvt nfin=1 l=21n ; 1 fin on ck, half a cycle to precharge
Nrun2 ruy rux rum1 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nrun3 rum1 ck vss vss nmos_lvt nfin=1 l=21n ; 1 fin on ck, a whole cycle to settle
Nrup4 ruu reset vdd vdd pmos_lvt nfin=2 l=21n ; two in series, slow rise adds hold margin at the load flop
Nrup5 run ruy ruu vdd pmos_lvt nfin=2 l=21n ; two in series, slow rise adds hold margin at the load flop
Nrun4 run ck rum2 vss nmos_lvt nfin=1 l=21n ; 1 fin on ck, a whole cycle to settle
Nrun5 rum2 ruy vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nrun6 run reset vss vss nmos_lvt nfin=2 l=21n ; clears run while rstb is low

* load flop, high on the cycle after terminal count or while run is low
Nldp1 ldx ck lds vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nldp2 lds hitb vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nldp3 lds run vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nldn1 ldx hitb ldm1 vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins
Nldn2 ldm1 run vss vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins
Nldp4 ldy ck vdd vdd pmos_lvt nfin=2 l=21n ; precharge within half a cycle at ss
Nldn3 ldy ldx ldm2 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nldn4 ldm2 ck vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nldp5 load ldy vdd vdd pmos_lvt nfin=4 l=21n ; drives 12 gates and an inverter
Nldn5 load ck ldm3 vss nmos_lvt nfin=4 l=21n ; drives 12 gates and an inverter
Nldn6 ldm3 ldy vss vss nmos_lvt nfin=4 l=21n ; drives 12 gates and an inverter
Nlip1 loadb load vdd vdd pmos_lvt nfin=3 l=21n ; drives 6 gates
Nlin1 loadb load vss vss nmos_lvt nfin=3 l=21n ; drives 6 gates

* output flop, high for the two cycles after terminal count
* run sits at the foot of the stack, because it rises while ck is high. At the top, such a rise
* joins the discharged inner nodes to fbx, which fell to half the supply at ff with rstb there.
Nfbp1 fbx ck fbs vdd pmos_lvt nfin=3 l=21n ; clock device below a two-high stack
Nfbp2 fbs run vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfbp3 fbu hitlow vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfbp4 fbu hithigh vdd vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfbp5 fbs load fbu vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfbp6 fbs fb fbu vdd pmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfbn2 fbx hitlow fbm2 vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nfbn3 fbm2 hithigh fbm1 vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nfbn4 fbx load fbm3 vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nfbn5 fbm3 fb fbm1 vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nfbn1 fbm1 run vss vss nmos_lvt nfin=3 l=21n ; three in series, 3 fins
Nfbp7 fby ck vdd vdd pmos_lvt nfin=2 l=21n ; precharge within half a cycle at ss
Nfbn6 fby fbx fbm4 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfbn7 fbm4 ck vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfbp8 fbb fby vdd vdd pmos_lvt nfin=2 l=21n ; drives the output inverter only
Nfbn8 fbb ck fbm5 vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfbn9 fbm5 fby vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Nfop1 fb fbb vdd vdd pmos_lvt nfin=3 l=21n ; detector input and own feedback, 10 ps edge
Nfon1 fb fbb vss vss nmos_lvt nfin=3 l=21n ; detector input and own feedback, 10 ps edge

Cck ck 0 {cwire}
Cn0 n0 0 {cwire}
Cn1 n1 0 {cwire}
Cn2 n2 0 {cwire}
Cn3 n3 0 {cwire}
Cn4 n4 0 {cwire}
Crstb rstb 0 {cwire}
Cfb fb 0 {cwire}
Cvdd vdd 0 {cwire}
Cvss vss 0 {cwire}
Cb0s b0s 0 {cwire}
Cb0x b0x 0 {cwire}
Cb0m1 b0m1 0 {cwire}
Cb0m2 b0m2 0 {cwire}
Cb0y b0y 0 {cwire}
Cb0m3 b0m3 0 {cwire}
Ccb0 cb0 0 {cwire}
Cb0m4 b0m4 0 {cwire}
Cb1s1 b1s1 0 {cwire}
Cb1s2 b1s2 0 {cwire}
Cb1x b1x 0 {cwire}
Cb1y b1y 0 {cwire}
Cb1m1 b1m1 0 {cwire}
Ccb1 cb1 0 {cwire}
Cb1m2 b1m2 0 {cwire}
Ccb2 cb2 0 {cwire}
Ccb3 cb3 0 {cwire}
Ccb4 cb4 0 {cwire}
Chlu1 hlu1 0 {cwire}
Chlu2 hlu2 0 {cwire}
Chitlow hitlow 0 {cwire}
Chld1 hld1 0 {cwire}
Chld2 hld2 0 {cwire}
Chld3 hld3 0 {cwire}
Chhu hhu 0 {cwire}
Chithigh hithigh 0 {cwire}
Chhd1 hhd1 0 {cwire}
Chhd2 hhd2 0 {cwire}
Chitb hitb 0 {cwire}
Chbm hbm 0 {cwire}
Clds lds 0 {cwire}
Cldx ldx 0 {cwire}
Cldm1 ldm1 0 {cwire}
Cldy ldy 0 {cwire}
Cldm2 ldm2 0 {cwire}
Cload load 0 {cwire}
Cldm3 ldm3 0 {cwire}
Cloadb loadb 0 {cwire}
Cfbs fbs 0 {cwire}
Cfbx fbx 0 {cwire}
Cfbu fbu 0 {cwire}
Cfbm1 fbm1 0 {cwire}
Cfbm2 fbm2 0 {cwire}
Cfbm3 fbm3 0 {cwire}
Cfby fby 0 {cwire}
Cfbm4 fbm4 0 {cwire}
Cfbb fbb 0 {cwire}
Cfbm5 fbm5 0 {cwire}
Creset reset 0 {cwire}
Chos hos 0 {cwire}
Chox hox 0 {cwire}
Choy hoy 0 {cwire}
Chom1 hom1 0 {cwire}
Chold hold 0 {cwire}
Chom2 hom2 0 {cwire}
Chom3 hom3 0 {cwire}
Crus rus 0 {cwire}
Crux rux 0 {cwire}
Cruy ruy 0 {cwire}
Crum1 rum1 0 {cwire}
Cruu ruu 0 {cwire}
Crun run 0 {cwire}
Crum2 rum2 0 {cwire}
.ends

* ripple bit that toggles on a rising clock and loads 0 (q high)
.subckt divn_bit k q load loadb vdd vss
Np1 x k s vdd pmos_lvt nfin=2 l=21n ; quarter rate or less, 2 fins
Np2 s q vdd vdd pmos_lvt nfin=2 l=21n ; quarter rate or less, 2 fins
Nn1 x q vss vss nmos_lvt nfin=2 l=21n ; 2 fins, FO4 13 ps at ss, delay table
Np3 t load vdd vdd pmos_lvt nfin=2 l=21n ; quarter rate or less, 2 fins
Np4 y k t vdd pmos_lvt nfin=2 l=21n ; quarter rate or less, 2 fins
Nn2 y x m1 vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins for the ripple within a ck cycle at ss with 0.3 fF wires
Nn3 m1 k vss vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins for the ripple within a ck cycle at ss with 0.3 fF wires
Nn4 y load vss vss nmos_lvt nfin=2 l=21n ; load only, 2 fins
Np5 q y vdd vdd pmos_lvt nfin=4 l=21n ; drives the next bit and the detector, 4 fins for the ripple within a ck cycle at ss with 0.3 fF wires
Nn5 q k m2 vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins for the ripple within a ck cycle at ss with 0.3 fF wires
Nn6 m2 y vss vss nmos_lvt nfin=3 l=21n ; two in series, 3 fins for the ripple within a ck cycle at ss with 0.3 fF wires
Np6 q loadb vdd vdd pmos_lvt nfin=2 l=21n ; load only, 2 fins
Ck k 0 {cwire}
Cq q 0 {cwire}
Cload load 0 {cwire}
Cloadb loadb 0 {cwire}
Cvdd vdd 0 {cwire}
Cvss vss 0 {cwire}
Cs s 0 {cwire}
Cx x 0 {cwire}
Ct t 0 {cwire}
Cy y 0 {cwire}
Cm1 m1 0 {cwire}
Cm2 m2 0 {cwire}
.ends
