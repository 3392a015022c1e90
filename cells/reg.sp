* Summing supply regulator
.subckt reg vp vi en ibr vreg vdd vss

* Enable
Ninv_n enb en vss vss nmos_lvt nfin=1 l=21n ; logic only, minimum size
Ninv_p enb en vdd vdd pmos_lvt nfin=1 l=21n ; logic only, minimum size
Noff_bias ibr enb vss vss nmos_lvt nfin=2 l=21n ; sinks a live 20 uA bias so the tails carry nothing
Noff_out out en vdd vdd pmos_lvt nfin=1 l=21n ; holds the drive off, no current to carry
Noff_pass gate en vdd vdd pmos_lvt nfin=2 l=21n ; holds the pass device off

* Bias and tails
Nbias ibr ibr vss vss nmos_lvt nfin=8 l=42n ; 2.5 uA per fin, gm/ID 17, tt table
Ntail_p tail_p ibr vss vss nmos_lvt nfin=16 l=42n ; 40 uA, same density as Nbias
Ntail_i tail_i ibr vss vss nmos_lvt nfin=16 l=42n ; 40 uA, same density as Nbias

* Summing pairs, one per path
Nin_p out vp tail_p vss nmos_slvt nfin=32 l=42n ; 0.63 uA per fin, gm/ID 28, 20 uA a side sets the output noise near 7 nV/rtHz at ss
Nfb_p mirror vreg tail_p vss nmos_slvt nfin=32 l=42n ; matched to Nin_p
Nin_i out vi tail_i vss nmos_slvt nfin=32 l=42n ; matched to Nin_p, so gP = gI
Nfb_i mirror vreg tail_i vss nmos_slvt nfin=32 l=42n ; matched to Nin_p

* Mirror load
Nload_d mirror mirror vdd vdd pmos_slvt nfin=64 l=42n ; 0.63 uA per fin keeps the pairs out of triode with 0.55 V in, ss
Nload_o out mirror vdd vdd pmos_slvt nfin=64 l=42n ; matched to Nload_d

* Drive stage and mirrors to the pass device
Ndrive sink out vdd vdd pmos_slvt nfin=32 l=42n ; load density at 2.5 mA, so out sits at the mirror node
Nsink_d sink sink vss vss nmos_slvt nfin=4 l=42n ; 5 uA per fin at 2.5 mA, gm/ID 12, tt table
Nsink_o gate sink vss vss nmos_slvt nfin=16 l=42n ; 1:4 to Nsink_d
Nmirror gate gate vdd vdd pmos_slvt nfin=24 l=21n ; 1:32 to Npass
Npass vreg gate vdd vdd pmos_slvt nfin=768 l=21n ; 6 mA at vsg 0.35 V, tt table

* Compensation
Cc out vdd {1.2p*cscale} ; dominant pole, in step with the pairs' gm

* Wiring
Cw_vp vp 0 {cwire}
Cw_vi vi 0 {cwire}
Cw_en en 0 {cwire}
Cw_enb enb 0 {cwire}
Cw_ibr ibr 0 {cwire}
Cw_vreg vreg 0 {cwire}
Cw_vdd vdd 0 {cwire}
Cw_vss vss 0 {cwire}
Cw_tail_p tail_p 0 {cwire}
Cw_tail_i tail_i 0 {cwire}
Cw_mirror mirror 0 {cwire}
Cw_out out 0 {cwire}
Cw_sink sink 0 {cwire}
Cw_gate gate 0 {cwire}
.ends
