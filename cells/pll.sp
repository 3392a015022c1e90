* puttick clock generator
.subckt pll ref clk_out ck8 q0 q1 q2 q3 fb en n0 n1 n2 n3 n4 band0 band1 band2 band3
+ icp0 icp1 icp2 icp3 icp4 preset psel0 psel1 ptap0 ptap1 ptap2 ptap3 rstb pfdrst inphase vdd vss

* Reference and calibration
xbias en ibp ibi ibr vcm vpre_lo vpre_tap vpre_hi ptap0 ptap1 ptap2 ptap3 vdd vss bias

* Detector and pumps
xpfd ref fb pfdrst up upb dn dnb hold inphase vdd vss pfd
xcpp up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibp vp vdd vss cp_prop
xcpi up upb dn dnb en icp0 icp1 icp2 icp3 icp4 ibi vx vdd vss cp_int

* Filter and regulator
xlpf vp vx vi vcm hold preset psel0 psel1 vpre_lo vpre_tap vpre_hi vdd vss lpf
xreg vp vi en ibr vreg vdd vss reg

* Oscillator and clock path
xring vreg band0 band1 band2 band3 ckp ckn vss ring
xr2c ckp ckn ck vdd vss r2c
xobuf ck clk_out vdd vss obuf
xdiv ck n0 n1 n2 n3 n4 rstb fb vdd vss divn
xpresc ck ck8 q0 q1 q2 q3 vdd vss presc

* Wiring between blocks
Cw_up up 0 {cwire}
Cw_upb upb 0 {cwire}
Cw_dn dn 0 {cwire}
Cw_dnb dnb 0 {cwire}
Cw_hold hold 0 {cwire}
Cw_ibp ibp 0 {cwire}
Cw_ibi ibi 0 {cwire}
Cw_ibr ibr 0 {cwire}
Cw_vcm vcm 0 {cwire}
Cw_vpre_lo vpre_lo 0 {cwire}
Cw_vpre_tap vpre_tap 0 {cwire}
Cw_vpre_hi vpre_hi 0 {cwire}
Cw_vp vp 0 {cwire}
Cw_vx vx 0 {cwire}
Cw_vi vi 0 {cwire}
Cw_vreg vreg 0 {cwire}
Cw_ckp ckp 0 {cwire}
Cw_ckn ckn 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_fb fb 0 {cwire}
.ends
