* Bias reference
.subckt bias en ibp ibi ibr vcm vpre_lo vpre_tap vpre_hi ptap0 ptap1 ptap2 ptap3 vdd vss

* Supply divider, 9/14 of vdd
Rtop vdd vd {1meg*rscale}
Rbot vd vdiv {1.8meg*rscale}
Nen vdiv en vss vss nmos_lvt nfin=1 l=21n ; on resistance under 1 % of Rbot

* V/R core, 10 uA = vd over Rref
* Every mirror from g or nb is a stack of four 42 nm devices at 1 uA a fin,
* so each behaves as one 168 nm device. The sigma beside each stack is
* gm/ID * 20 mV / sqrt(fins in the stack), gm/ID at tt.
Np0a p0a g vdd vdd pmos_lvt nfin=10 l=42n ; 10 uA, gm/ID 10.6, sigma 3.4 %
Np0b p0b g p0a vdd pmos_lvt nfin=10 l=42n
Np0c p0c g p0b vdd pmos_lvt nfin=10 l=42n
Np0d x g p0c vdd pmos_lvt nfin=10 l=42n
Rref x vss {45k*rscale}
Cc1 g vdd {0.5p*cscale}

* Core amplifier
Nip1 d1 x t1 vss nmos_lvt nfin=2 l=42n ; 0.5 uA a fin, gm/ID 29, gain 106
Nim1 g vd t1 vss nmos_lvt nfin=2 l=42n ; pair with Nip1
Nld1 d1 d1 vdd vdd pmos_lvt nfin=2 l=42n ; 1 uA, gm/ID 22
Nlo1 g d1 vdd vdd pmos_lvt nfin=2 l=42n ; mirror of Nld1
Nt1a t1a nb vss vss nmos_lvt nfin=2 l=42n ; 2 uA tail, copy of Nnd
Nt1b t1b nb t1a vss nmos_lvt nfin=2 l=42n
Nt1c t1c nb t1b vss nmos_lvt nfin=2 l=42n
Nt1d t1 nb t1c vss nmos_lvt nfin=2 l=42n

* NMOS bias line
Npna pna g vdd vdd pmos_lvt nfin=20 l=42n ; 20 uA, sigma 2.4 %
Npnb pnb g pna vdd pmos_lvt nfin=20 l=42n
Npnc pnc g pnb vdd pmos_lvt nfin=20 l=42n
Npnd nb g pnc vdd pmos_lvt nfin=20 l=42n
Nnda nda nb vss vss nmos_lvt nfin=20 l=42n ; 20 uA, gm/ID 14, sigma 3.1 %
Nndb ndb nb nda vss nmos_lvt nfin=20 l=42n
Nndc ndc nb ndb vss nmos_lvt nfin=20 l=42n
Nndd nb nb ndc vss nmos_lvt nfin=20 l=42n

* Proportional pump current, 16 code units
Npba pba g vdd vdd pmos_lvt nfin=32 l=42n ; 32 uA, sigma 1.9 %
Npbb pbb g pba vdd pmos_lvt nfin=32 l=42n
Npbc pbc g pbb vdd pmos_lvt nfin=32 l=42n
Npbd ibp g pbc vdd pmos_lvt nfin=32 l=42n

* Integral pump current
Npia pia g vdd vdd pmos_lvt nfin=2 l=42n ; 2 uA, sigma 7.5 %
Npib pib g pia vdd pmos_lvt nfin=2 l=42n
Npic pic g pib vdd pmos_lvt nfin=2 l=42n
Npid ibi g pic vdd pmos_lvt nfin=2 l=42n

* Regulator current
Npra pra g vdd vdd pmos_lvt nfin=20 l=42n ; 20 uA, sigma 2.4 %
Nprb prb g pra vdd pmos_lvt nfin=20 l=42n
Nprc prc g prb vdd pmos_lvt nfin=20 l=42n
Nprd ibr g prc vdd pmos_lvt nfin=20 l=42n

* Reference filter, pole near 10 kHz
Rf x vf {8meg*rscale}
Cf vf vss {2p*cscale}

* Common-mode driver
* The loop current through R1 returns through vcm, so the driver holds vcm
* within 75 Ohm of an ideal source up to 25 MHz. A second stage (Ng2 into
* the diode Ndh) drives the output device Npv as a 10:1 mirror.
Nip2a d2 vf p2 vss nmos_slvt nfin=64 l=42n ; 0.5 uA a fin, gm/ID 27, sets the noise of vcm above the filter pole
Nip2b p2 vf t2 vss nmos_slvt nfin=64 l=42n ; stacked for twice the length and gain
Nim2a a2 vcm m2 vss nmos_slvt nfin=64 l=42n ; pair with Nip2
Nim2b m2 vcm t2 vss nmos_slvt nfin=64 l=42n
Nld2a d2 d2 l2 vdd pmos_lvt nfin=32 l=42n ; 1 uA a fin, stacked for gain, less noise than the pair
Nld2b l2 d2 vdd vdd pmos_lvt nfin=32 l=42n
Nlo2a a2 d2 o2 vdd pmos_lvt nfin=32 l=42n ; mirror of Nld2
Nlo2b o2 d2 vdd vdd pmos_lvt nfin=32 l=42n
Nt2a t2a nb vss vss nmos_lvt nfin=64 l=42n ; 64 uA tail, copy of Nnd
Nt2b t2b nb t2a vss nmos_lvt nfin=64 l=42n
Nt2c t2c nb t2b vss nmos_lvt nfin=64 l=42n
Nt2d t2 nb t2c vss nmos_lvt nfin=64 l=42n
Ng2a h a2 g2 vss nmos_lvt nfin=8 l=42n ; 20 uA, sized so that a2 sits near d2 and vcm moves under 1 mV
Ng2b g2 a2 g3 vss nmos_lvt nfin=8 l=42n
* Open the second stage at its source in power-down. A pull-down on a2
* would draw the loads' current through the pair for microseconds, while
* Cdec and Cf still hold vcm and vf.
Nge g3 en vss vss nmos_lvt nfin=8 l=21n ; a few millivolts at 20 uA
Nh2a h2a g vdd vdd pmos_lvt nfin=16 l=42n ; 16 uA of the 20 uA, so the diode carries 4 uA
Nh2b h2b g h2a vdd pmos_lvt nfin=16 l=42n
Nh2c h2c g h2b vdd pmos_lvt nfin=16 l=42n
Nh2d h g h2c vdd pmos_lvt nfin=16 l=42n
Ndh h h vdd vdd pmos_lvt nfin=2 l=42n ; 4 uA, 2 uA a fin as in Npv
Npv vcm h vdd vdd pmos_lvt nfin=20 l=42n ; 40 uA standing, ten times Ndh
Nnva nva nb vss vss nmos_lvt nfin=40 l=42n ; 40 uA sink, the most vcm can absorb
Nnvb nvb nb nva vss nmos_lvt nfin=40 l=42n
Nnvc nvc nb nvb vss nmos_lvt nfin=40 l=42n
Nnvd vcm nb nvc vss nmos_lvt nfin=40 l=42n
* Decouple vcm as the loop's dominant pole. Cdec puts the crossover at 35
* MHz (ss) to 300 MHz (ff), under the poles at a2 and h. Resr must stay
* below the driver's 6.5 Ohm at ff, or the loop gain flattens at the
* decoupling's zero above one and reaches those poles.
Cdec vcm esr {100p*cscale}
Resr esr vss {3*rscale}

* Calibration presets
* Twenty code units of the proportional pump through half of R1 on each
* side of vcm, so vpre_hi - vpre_lo = 20 units times R1, in eight taps. The
* string runs at twice the current through half the resistance, so that Ci
* settles on tap 0 through 2.7 kOhm of string rather than 5.4 at ss. Eight
* more taps continue one span below vpre_lo, because at ff the lock point of
* band 0 for N = 10 to 12 lies that far below it.
Npha pha g vdd vdd pmos_lvt nfin=40 l=42n ; 40 uA, sigma 1.7 %
Nphb phb g pha vdd pmos_lvt nfin=40 l=42n
Nphc phc g phb vdd pmos_lvt nfin=40 l=42n
Nphd vpre_hi g phc vdd pmos_lvt nfin=40 l=42n
Rh4 vpre_hi sh3 {187.5*rscale} ; eight equal taps, 7 mV apart at ss, tap 0 2.7 kOhm from vcm
Rh3 sh3 sh2 {187.5*rscale}
Rh2 sh2 sh1 {187.5*rscale}
Rh1 sh1 vcm {187.5*rscale}
Rl1 vcm sl1 {187.5*rscale}
Rl2 sl1 sl2 {187.5*rscale}
Rl3 sl2 sl3 {187.5*rscale}
Rl4 sl3 vpre_lo {187.5*rscale}
Rb8 vpre_lo sb7 {187.5*rscale}
Rb7 sb7 sb6 {187.5*rscale}
Rb6 sb6 sb5 {187.5*rscale}
Rb5 sb5 sb4 {187.5*rscale}
Rb4 sb4 sb3 {187.5*rscale}
Rb3 sb3 sb2 {187.5*rscale}
Rb2 sb2 sb1 {187.5*rscale}
Rb1 sb1 sb0 {187.5*rscale}
Nnla nla nb vss vss nmos_lvt nfin=40 l=42n ; 40 uA, sigma 2.2 %
Nnlb nlb nb nla vss nmos_lvt nfin=40 l=42n
Nnlc nlc nb nlb vss nmos_lvt nfin=40 l=42n
Nnld sb0 nb nlc vss nmos_lvt nfin=40 l=42n ; drain 0.33 V at ss, still saturated

* Preset tap select, taps 0 (sb0) to 15; tap 8 is vpre_lo and tap 12 vcm
* Wide switches, so that the four in series add little to the filter's
* preset path. The low taps pass 0.33 to 0.38 V at ss, so their tree is slvt.
Nt0n ptap0b ptap0 vss vss nmos_lvt nfin=1 l=21n ; static, drives eight gates
Nt0p ptap0b ptap0 vdd vdd pmos_lvt nfin=1 l=21n ; static, drives eight gates
Nt1n ptap1b ptap1 vss vss nmos_lvt nfin=1 l=21n ; static, drives four gates
Nt1p ptap1b ptap1 vdd vdd pmos_lvt nfin=1 l=21n ; static, drives four gates
Nt2n ptap2b ptap2 vss vss nmos_lvt nfin=1 l=21n ; static, drives two gates
Nt2p ptap2b ptap2 vdd vdd pmos_lvt nfin=1 l=21n ; static, drives two gates
Nt3n ptap3b ptap3 vss vss nmos_lvt nfin=1 l=21n ; static, drives one gate
Nt3p ptap3b ptap3 vdd vdd pmos_lvt nfin=1 l=21n ; static, drives one gate

* Taps 0 to 7, below vpre_lo
Nla0 la0 ptap0 sb0 vdd pmos_slvt nfin=32 l=21n ; tap 0, Vsg 0.34 V and 0.65 kOhm at ss
Nla1 la0 ptap0b sb1 vdd pmos_slvt nfin=32 l=21n ; tap 1, as Nla0
Nla2 la1 ptap0 sb2 vdd pmos_slvt nfin=32 l=21n ; tap 2, as Nla0
Nla3 la1 ptap0b sb3 vdd pmos_slvt nfin=32 l=21n ; tap 3, as Nla0
Nla4 la2 ptap0 sb4 vdd pmos_slvt nfin=32 l=21n ; tap 4, as Nla0
Nla5 la2 ptap0b sb5 vdd pmos_slvt nfin=32 l=21n ; tap 5, as Nla0
Nla6 la3 ptap0 sb6 vdd pmos_slvt nfin=32 l=21n ; tap 6, as Nla0
Nla7 la3 ptap0b sb7 vdd pmos_slvt nfin=32 l=21n ; tap 7, as Nla0
Nlb0 lb0 ptap1 la0 vdd pmos_slvt nfin=32 l=21n ; as Nla0, a quarter of the path to tap 0
Nlb1 lb0 ptap1b la1 vdd pmos_slvt nfin=32 l=21n ; as Nla0, a quarter of the path to tap 0
Nlb2 lb1 ptap1 la2 vdd pmos_slvt nfin=32 l=21n ; as Nla0, a quarter of the path to tap 0
Nlb3 lb1 ptap1b la3 vdd pmos_slvt nfin=32 l=21n ; as Nla0, a quarter of the path to tap 0
Nlc0 lc ptap2 lb0 vdd pmos_slvt nfin=32 l=21n ; as Nla0, a quarter of the path to tap 0
Nlc1 lc ptap2b lb1 vdd pmos_slvt nfin=32 l=21n ; as Nla0, a quarter of the path to tap 0

* Taps 8 to 15, vpre_lo up to one step below vpre_hi
Nma0 ma0 ptap0 vpre_lo vdd pmos_lvt nfin=16 l=21n ; tap 8
Nma1 ma0 ptap0b sl3 vdd pmos_lvt nfin=16 l=21n ; tap 9
Nma2 ma1 ptap0 sl2 vdd pmos_lvt nfin=16 l=21n ; tap 10
Nma3 ma1 ptap0b sl1 vdd pmos_lvt nfin=16 l=21n ; tap 11
Nma4 ma2 ptap0 vcm vdd pmos_lvt nfin=16 l=21n ; tap 12
Nma5 ma2 ptap0b sh1 vdd pmos_lvt nfin=16 l=21n ; tap 13
Nma6 ma3 ptap0 sh2 vdd pmos_lvt nfin=16 l=21n ; tap 14
Nma7 ma3 ptap0b sh3 vdd pmos_lvt nfin=16 l=21n ; tap 15
Nmb0 mb0 ptap1 ma0 vdd pmos_lvt nfin=16 l=21n
Nmb1 mb0 ptap1b ma1 vdd pmos_lvt nfin=16 l=21n
Nmb2 mb1 ptap1 ma2 vdd pmos_lvt nfin=16 l=21n
Nmb3 mb1 ptap1b ma3 vdd pmos_lvt nfin=16 l=21n
Nmc0 mc ptap2 mb0 vdd pmos_lvt nfin=16 l=21n
Nmc1 mc ptap2b mb1 vdd pmos_lvt nfin=16 l=21n

* Upper or lower eight
Nmd0 vpre_tap ptap3 lc vdd pmos_slvt nfin=64 l=21n ; twice the fins of the tree above, 0.33 kOhm at ss
Nmd1 vpre_tap ptap3b mc vdd pmos_lvt nfin=32 l=21n ; twice the fins, the fourth switch in series

* Start-up, pulled up from en so that it draws nothing in power-down
Rs en s {1meg*rscale}
Nsn s nb vss vss nmos_lvt nfin=1 l=42n ; holds s low once nb carries current, weak so that the core is well on first
Nst g s vss vss nmos_lvt nfin=2 l=21n ; pulls g low from the zero-current state

* Filter pre-charge for about 0.6 us after en rises
* A pass gate bypasses Rf until the timer trips, because Rf and Cf alone
* take 16 us. Rb keeps Cf from ringing the core's loop while it starts, and
* once vf has settled the open gate sees no voltage and leaks nothing.
Rtm vdd tm {2meg*rscale}
Ctm tm vss {0.4p*cscale}
Ntmc tm enb vss vss nmos_lvt nfin=2 l=21n ; clears the timer while en is low
Nenbn enb en vss vss nmos_lvt nfin=1 l=21n ; local inverter
Nenbp enb en vdd vdd pmos_lvt nfin=1 l=21n ; local inverter
Npc1 pcm enb vdd vdd pmos_lvt nfin=2 l=21n ; NOR of enb and the timer
Npc2 pc tm pcm vdd pmos_lvt nfin=2 l=21n ; NOR of enb and the timer
Npc3 pc enb vss vss nmos_lvt nfin=1 l=21n ; NOR of enb and the timer
Npc4 pc tm vss vss nmos_lvt nfin=1 l=21n ; NOR of enb and the timer
Npcbn pcb pc vss vss nmos_lvt nfin=1 l=21n ; drives the pass gate
Npcbp pcb pc vdd vdd pmos_lvt nfin=1 l=21n ; drives the pass gate
Rb x xb {10k*rscale}
Ntgn xb pc vf vss nmos_lvt nfin=4 l=21n ; on resistance well below Rb
Ntgp xb pcb vf vdd pmos_lvt nfin=4 l=21n ; on resistance well below Rb

* Power-down
Npg g en vdd vdd pmos_lvt nfin=1 l=21n ; turns every mirror off
Npgv h en vdd vdd pmos_lvt nfin=1 l=21n ; turns the vcm driver off

* Wire load
C_en en 0 {cwire}
C_ibp ibp 0 {cwire}
C_ibi ibi 0 {cwire}
C_ibr ibr 0 {cwire}
C_vcm vcm 0 {cwire}
C_vpre_lo vpre_lo 0 {cwire}
C_vpre_tap vpre_tap 0 {cwire}
C_ptap0 ptap0 0 {cwire}
C_ptap1 ptap1 0 {cwire}
C_ptap2 ptap2 0 {cwire}
C_ptap3 ptap3 0 {cwire}
C_vpre_hi vpre_hi 0 {cwire}
C_vdd vdd 0 {cwire}
C_vss vss 0 {cwire}
C_vd vd 0 {cwire}
C_vdiv vdiv 0 {cwire}
C_x x 0 {cwire}
C_g g 0 {cwire}
C_d1 d1 0 {cwire}
C_t1 t1 0 {cwire}
C_nb nb 0 {cwire}
C_d2 d2 0 {cwire}
C_t2 t2 0 {cwire}
C_a2 a2 0 {cwire}
C_h h 0 {cwire}
C_esr esr 0 {cwire}
C_s s 0 {cwire}
C_vf vf 0 {cwire}
C_xb xb 0 {cwire}
C_tm tm 0 {cwire}
C_enb enb 0 {cwire}
C_pcm pcm 0 {cwire}
C_pc pc 0 {cwire}
C_pcb pcb 0 {cwire}
C_p0a p0a 0 {cwire}
C_p0b p0b 0 {cwire}
C_p0c p0c 0 {cwire}
C_t1a t1a 0 {cwire}
C_t1b t1b 0 {cwire}
C_t1c t1c 0 {cwire}
C_pna pna 0 {cwire}
C_pnb pnb 0 {cwire}
C_pnc pnc 0 {cwire}
C_nda nda 0 {cwire}
C_ndb ndb 0 {cwire}
C_ndc ndc 0 {cwire}
C_pba pba 0 {cwire}
C_pbb pbb 0 {cwire}
C_pbc pbc 0 {cwire}
C_pia pia 0 {cwire}
C_pib pib 0 {cwire}
C_pic pic 0 {cwire}
C_pra pra 0 {cwire}
C_prb prb 0 {cwire}
C_prc prc 0 {cwire}
C_t2a t2a 0 {cwire}
C_t2b t2b 0 {cwire}
C_t2c t2c 0 {cwire}
C_nva nva 0 {cwire}
C_nvb nvb 0 {cwire}
C_nvc nvc 0 {cwire}
C_p2 p2 0 {cwire}
C_m2 m2 0 {cwire}
C_l2 l2 0 {cwire}
C_o2 o2 0 {cwire}
C_g2 g2 0 {cwire}
C_g3 g3 0 {cwire}
C_h2a h2a 0 {cwire}
C_h2b h2b 0 {cwire}
C_h2c h2c 0 {cwire}
C_pha pha 0 {cwire}
C_phb phb 0 {cwire}
C_phc phc 0 {cwire}
C_nla nla 0 {cwire}
C_nlb nlb 0 {cwire}
C_nlc nlc 0 {cwire}
C_sh1 sh1 0 {cwire}
C_sh2 sh2 0 {cwire}
C_sh3 sh3 0 {cwire}
C_sl1 sl1 0 {cwire}
C_sl2 sl2 0 {cwire}
C_sl3 sl3 0 {cwire}
C_sb0 sb0 0 {cwire}
C_sb1 sb1 0 {cwire}
C_sb2 sb2 0 {cwire}
C_sb3 sb3 0 {cwire}
C_sb4 sb4 0 {cwire}
C_sb5 sb5 0 {cwire}
C_sb6 sb6 0 {cwire}
C_sb7 sb7 0 {cwire}
C_ptap0b ptap0b 0 {cwire}
C_ptap1b ptap1b 0 {cwire}
C_ptap2b ptap2b 0 {cwire}
C_ptap3b ptap3b 0 {cwire}
C_la0 la0 0 {cwire}
C_la1 la1 0 {cwire}
C_la2 la2 0 {cwire}
C_la3 la3 0 {cwire}
C_lb0 lb0 0 {cwire}
C_lb1 lb1 0 {cwire}
C_lc lc 0 {cwire}
C_mc mc 0 {cwire}
C_ma0 ma0 0 {cwire}
C_ma1 ma1 0 {cwire}
C_ma2 ma2 0 {cwire}
C_ma3 ma3 0 {cwire}
C_mb0 mb0 0 {cwire}
C_mb1 mb1 0 {cwire}
.ends
