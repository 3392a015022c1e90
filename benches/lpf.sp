lpf isolation, switch charge and preset settling
* x1 runs behind a current-steering pump with ideal currents, x2 holds while
* its vx is moved, x3 walks the presets. One bias cell drives all three.

.subckt drive in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=1 l=21n
Np1 mid in vdd vdd pmos_lvt nfin=1 l=21n
Nn2 out mid vss vss nmos_lvt nfin=2 l=21n
Np2 out mid vdd vdd pmos_lvt nfin=2 l=21n
C1 mid 0 {cwire}
.ends

.options method=trap itl1=1000
.param period=4n
vcs cs 0 {cscale}

* Supply and bias
vsup vdd 0 {vdd}
ven en_s 0 {vdd}
xen en_s en vdd 0 drive
xbias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi 0 0 vdd vdd vdd 0 bias
Nlp ibp ibp 0 0 nmos_lvt nfin=4 l=42n
Nli ibi ibi 0 0 nmos_lvt nfin=1 l=42n
Nlr ibr ibr 0 0 nmos_lvt nfin=10 l=42n

* Select lines, through drivers for real edges
vpre12 pre12_s 0 pwl(0 {vdd} 300n {vdd} 300.02n 0)
xpre12 pre12_s pre12 vdd 0 drive
vone one_s 0 {vdd}
xone one_s one vdd 0 drive
vzero zero_s 0 0
xzero zero_s zero vdd 0 drive

* Pump-like path of x1, 1 uA steered by up and dn
vup up_s 0 pulse(0 {vdd} 360.05n 20p 20p 80p {period})
xup up_s up vdd 0 drive
xupb up upb vdd 0 drive_inv
Iup vdd su 1u
Nupa vxm upb su vdd pmos_lvt nfin=1 l=42n
Nupb vdum up su vdd pmos_lvt nfin=1 l=42n
Ndna vx1 zero sd 0 nmos_lvt nfin=1 l=42n
Ndnb vdum one sd 0 nmos_lvt nfin=1 l=42n
Idn sd 0 1u
vdum vdum 0 0.45
vmu vxm vx1 0
C_su su 0 {cwire}
C_sd sd 0 {cwire}
C_vxm vxm 0 {cwire}

.subckt drive_inv in out vdd vss
Nn1 out in vss vss nmos_lvt nfin=2 l=21n
Np1 out in vdd vdd pmos_lvt nfin=2 l=21n
.ends

* Hold, low for 250 ps each reference period from 320 ns
vhold hold_s 0 pulse({vdd} 0 320n 20p 20p 230p {period})
xhold hold_s hold1 vdd 0 drive

* x1 behind the pump
x1 vp1 vx1 vi1 vcm hold1 pre12 one zero vpre_lo vpre_mid vpre_hi vdd 0 lpf

* x2 held, vx moved up and down by 0.2 V through 10 kOhm
vmove move 0 pwl(0 0.45 400n 0.45 400.1n 0.65 700n 0.65 700.1n 0.25)
Rmove move vx2 10k
x2 vp2 vx2 vi2 vcm one pre12 one zero vpre_lo vpre_mid vpre_hi vdd 0 lpf

* x3 walks the presets: lo from 0 V at 50 ns, hi, mid, lo, and code 11
vsel0 sel0_s 0 pwl(0 0 500n 0 500.02n {vdd} 700n {vdd} 700.02n 0 900n 0 900.02n {vdd})
vsel1 sel1_s 0 pwl(0 0 300n 0 300.02n {vdd} 500n {vdd} 500.02n 0 900n 0 900.02n {vdd})
xsel0 sel0_s sel0 vdd 0 drive
xsel1 sel1_s sel1 vdd 0 drive
vpre3 pre3_s 0 pwl(0 0 50n 0 51n {vdd})
xpre3 pre3_s pre3 vdd 0 drive
Nclear vi3 pre3b 0 0 nmos_lvt nfin=2 l=21n
xpre3b pre3 pre3b vdd 0 drive_inv
x3 vp3 vcm vi3 vcm one pre3 sel0 sel1 vpre_lo vpre_mid vpre_hi vdd 0 lpf

.tran 10p 1100n
.control

* Operating point from a power-on where the DC solution fails
* At ff and -40 C the DC solver finds no solution. ngspice then ramps every
* source from 0 over 100 ns and takes the state 400 ns later, when the bias
* cell has settled. vx1 floats behind off switches until the first hold
* window at 320 ns, so it starts where the power-on leaves it.
optran 1 1 1 10p 500n 100n
run
set wr_singlescale
set wr_vecnames
wrdata lpf_waves.dat v(vi1) v(vx1) v(hold1) i(vmu) v(vi2) v(vx2) v(vi3) v(vcm) v(vpre_lo) v(vpre_mid) v(vpre_hi)
let ci = 3.4p*v(cs)[0]

* Switch edges with no pump current, in the fifth hold period
meas tran base1 find v(vi1) at=323.9n
let e1 = (v(vi1) - base1)*1e6
meas tran vi_a find e1 at=335.9n
meas tran vi_b find e1 at=336.2n
meas tran vi_c find e1 at=337.2n
meas tran vi_end find e1 at=359.9n
let x1u = (v(vx1) - base1)*1e6
meas tran vx_c find x1u at=336.35n
meas tran vx_d find x1u at=339.95n
let inject_close_uv = vi_b - vi_a
let inject_open_uv = vi_c - vi_b
let inject_open_af = inject_open_uv*ci*1e12
let vx_drift_mv = (vx_d - vx_c)*1e-3
let drift_per_period_uv = vi_end/9

* Charge through the closed switch, 1 uA for 100 ps a period
meas tran q_pump integ i(vmu) from=371.9n to=375.9n
meas tran vi_p0 find e1 at=371.9n
meas tran vi_p1 find e1 at=375.9n
let pump_transfer = (vi_p1 - vi_p0)*1e-6*ci/q_pump

* Leakage into vi with hold high and vx moved by 0.2 V
meas tran base2 find v(vi2) at=450n
let e2 = (v(vi2) - base2)*1e9
meas tran vi_u1 find e2 at=690n
meas tran vi_d0 find e2 at=750n
meas tran vi_d1 find e2 at=990n
let leak_up_nv = vi_u1/240n*4n
let leak_dn_nv = (vi_d1 - vi_d0)/240n*4n
let leak_worst_uv = max(abs(leak_up_nv), abs(leak_dn_nv))*1e-3
let leak_worst_pa = leak_worst_uv*1e-6*ci/4n*1e12

* Preset settling to 1 mV
meas tran fin_lo0 find v(vi3) at=299n
meas tran fin_hi find v(vi3) at=499n
meas tran fin_mid find v(vi3) at=699n
meas tran fin_lo find v(vi3) at=899n
meas tran fin_11 find v(vi3) at=1099n
meas tran pre_lo find v(vpre_lo) at=899n
meas tran pre_mid find v(vpre_mid) at=699n
meas tran pre_hi find v(vpre_hi) at=499n
let lim = fin_lo0 - 1m
meas tran t_lo_cold when v(vi3)=$&lim rise=1 from=50n to=299n
let lim = fin_hi - 1m
meas tran t_hi when v(vi3)=$&lim rise=1 from=300n to=499n
let lim = fin_mid + 1m
meas tran t_mid when v(vi3)=$&lim fall=1 from=500n to=699n
let lim = fin_lo + 1m
meas tran t_lo when v(vi3)=$&lim fall=1 from=700n to=899n
let lim = fin_11 - 1m
meas tran t_11 when v(vi3)=$&lim rise=1 from=900n to=1099n
let settle_lo_cold_ns = (t_lo_cold - 50n)*1e9
let settle_hi_ns = (t_hi - 300n)*1e9
let settle_mid_ns = (t_mid - 500n)*1e9
let settle_lo_ns = (t_lo - 700n)*1e9
let settle_11_ns = (t_11 - 900n)*1e9
let settle_worst_ns = max(settle_lo_cold_ns, max(settle_hi_ns, max(settle_mid_ns, max(settle_lo_ns, settle_11_ns))))
let preset_error_uv = max(abs(fin_hi - pre_hi), max(abs(fin_mid - pre_mid), abs(fin_lo - pre_lo)))*1e6

print inject_close_uv inject_open_uv inject_open_af vx_drift_mv drift_per_period_uv pump_transfer
print leak_up_nv leak_dn_nv leak_worst_uv leak_worst_pa
print settle_lo_cold_ns settle_hi_ns settle_mid_ns settle_lo_ns settle_11_ns settle_worst_ns preset_error_uv
.endc
.end
