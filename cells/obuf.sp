* Clock output buffer
.subckt obuf ck clk_out vdd vss

* Input stage
Nstage1_n stage1 ck vss vss nmos_lvt nfin=2 l=21n ; 0.25 fF on ck at 0.06 fF a fin
Nstage1_p stage1 ck vdd vdd pmos_lvt nfin=2 l=21n ; 0.25 fF on ck at 0.06 fF a fin

* Taper
Nstage2_n stage2 stage1 vss vss nmos_lvt nfin=5 l=21n ; taper of 2.5
Nstage2_p stage2 stage1 vdd vdd pmos_lvt nfin=5 l=21n ; taper of 2.5
Nstage3_n stage3 stage2 vss vss nmos_slvt nfin=12 l=21n ; taper of 2.4, drives 56 fins
Nstage3_p stage3 stage2 vdd vdd pmos_slvt nfin=12 l=21n ; taper of 2.4, drives 56 fins

* Output stage
Nout_n clk_out stage3 vss vss nmos_slvt nfin=24 l=21n ; 33.8 uA a fin at ss, 20 fF falls in 21 ps
Nout_p clk_out stage3 vdd vdd pmos_slvt nfin=32 l=21n ; 28.1 uA a fin at ss, 20 fF rises in 21 ps

* Wiring
Cw_ck ck 0 {cwire}
Cw_clk_out clk_out 0 {cwire}
Cw_vdd vdd 0 {cwire}
Cw_vss vss 0 {cwire}
Cw_stage1 stage1 0 {cwire}
Cw_stage2 stage2 0 {cwire}
Cw_stage3 stage3 0 {cwire}
.ends
