* Summing supply regulator
.subckt reg vp vi en ibr vreg vdd vss

* Enable
Ninv_n enb en vss vss nmos_lvt nfin=1 l=21n ; logic only, minimum size
Ninv_p enb en vdd vdd pmos_lvt nfin=1 l=21n ; logic only, minimum size
Noff_bias ibr enb vss vss nmos_lvt nfin=2 l=21n ; sinks a live 20 uA bias so the tails carry nothing
Noff_drive out enb vss vss nmos_lvt nfin=1 l=21n ; only discharges out and Cx
Noff_pass gate en vdd vdd pmos_lvt nfin=2 l=21n ; lifts gate to vdd against a leaking Ndrive

* Bias and tails
Nbias ibr ibr vss vss nmos_lvt nfin=8 l=42n ; 2.5 uA per fin, gm/ID 17, tt table
Ntail_p tail_p ibr vss vss nmos_lvt nfin=4 l=42n ; 10 uA, same density as Nbias
Ntail_i tail_i ibr vss vss nmos_lvt nfin=4 l=42n ; 10 uA, same density as Nbias

* Summing pairs, one per path
Nin_p mirror vp tail_p vss nmos_slvt nfin=8 l=42n ; 0.63 uA per fin, gm/ID 28, tt table, tail 0.12 V at 0.3 V in, ss
Nfb_p out vreg tail_p vss nmos_slvt nfin=8 l=42n ; matched to Nin_p
Nin_i mirror vi tail_i vss nmos_slvt nfin=8 l=42n ; matched to Nin_p, so gP = gI
Nfb_i out vreg tail_i vss nmos_slvt nfin=8 l=42n ; matched to Nin_p

* Mirror load
Nload_d mirror mirror vdd vdd pmos_slvt nfin=4 l=42n ; 2.5 uA per fin at vsg 0.29 V, gm/ID 13.5, tt table
Nload_o out mirror vdd vdd pmos_slvt nfin=4 l=42n ; matched to Nload_d

* Pass device, driven as a current mirror
Ndrive gate out vss vss nmos_rvt nfin=24 l=42n ; 7.2 uA per fin at out 0.47 V, gm/ID 10, tt table
Nmirror gate gate vdd vdd pmos_slvt nfin=24 l=21n ; 4.2 uA per fin at vsg 0.29 V, gm/ID 13, tt table, 1:32 to Npass
Npass vreg gate vdd vdd pmos_slvt nfin=768 l=21n ; 3.9 uA per fin at 3 mA, 6.7 mA at ss with 0.165 V dropout and gate at 0.2 V

* Gate bleed
* Rsrc takes 50 to 75 uA of the drive current. out cannot fall below the
* tails, so at light load and 125 C Ndrive alone would hold the pass on.
Rsrc vdd gate {4k*rscale}

* Compensation and decoupling
Rx out zero {400*rscale}
Cx zero 0 {0.5p*cscale}
Creg vreg 0 {0.1p*cscale}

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
Cw_gate gate 0 {cwire}
Cw_zero zero 0 {cwire}
.ends
