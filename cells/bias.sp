* Bias reference
.subckt bias en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi vdd vss

* Supply divider, 9/14 of vdd
Rtop vdd vd {1meg*rscale}
Rbot vd vdiv {1.8meg*rscale}
Nen vdiv en vss vss nmos_lvt nfin=1 l=21n ; on resistance under 1 % of Rbot

* V/R core, 10 uA = vd over Rref
Np0 x g vdd vdd pmos_lvt nfin=5 l=42n ; 2 uA a fin, gm/ID 15, tt table
Rref x vss {45k*rscale}
Cc1 g vdd {0.5p*cscale}

* Core amplifier
Nip1 d1 x t1 vss nmos_lvt nfin=2 l=42n ; 0.5 uA a fin, gm/ID 29, gain 106
Nim1 g vd t1 vss nmos_lvt nfin=2 l=42n ; pair with Nip1
Nld1 d1 d1 vdd vdd pmos_lvt nfin=1 l=42n ; 1 uA, gm/ID 19
Nlo1 g d1 vdd vdd pmos_lvt nfin=1 l=42n ; mirror of Nld1
Nt1 t1 nb vss vss nmos_lvt nfin=1 l=42n ; 2 uA tail, copy of Nnd

* NMOS bias line
Npn nb g vdd vdd pmos_lvt nfin=1 l=42n ; 2 uA, same density as Np0
Nnd nb nb vss vss nmos_lvt nfin=1 l=42n ; 2 uA a fin, gm/ID 19

* Output currents
Npb ibp g vdd vdd pmos_lvt nfin=4 l=42n ; 8 uA at 2 uA a fin
Npi ibi g vdd vdd pmos_lvt nfin=1 l=42n ; 2 uA at 2 uA a fin
Npr ibr g vdd vdd pmos_lvt nfin=10 l=42n ; 20 uA at 2 uA a fin

* Common-mode driver
Nip2 d2 vcm t2 vss nmos_lvt nfin=2 l=21n ; short for low gain, keeps the vcm loop stable
Nim2 gv vd t2 vss nmos_lvt nfin=2 l=21n ; pair with Nip2
Nld2 d2 d2 vdd vdd pmos_lvt nfin=1 l=21n ; 1 uA, gm/ID 22, gain 34
Nlo2 gv d2 vdd vdd pmos_lvt nfin=1 l=21n ; mirror of Nld2
Nt2 t2 nb vss vss nmos_lvt nfin=1 l=42n ; 2 uA tail, copy of Nnd
Npv vcm gv vdd vdd pmos_lvt nfin=5 l=42n ; 10 uA standing, sources up to 40 uA
Nnv vcm nb vss vss nmos_lvt nfin=5 l=42n ; 10 uA sink, the most vcm can absorb
* Decouple vcm through a series resistor. Its zero near 50 MHz keeps the
* driver's loop stable with the decoupling as the dominant pole.
Cdec vcm esr {10p*cscale}
Resr esr vss {300*rscale}

* Calibration presets on replicas of R
Nph vpre_hi g vdd vdd pmos_lvt nfin=5 l=42n ; Iref, matches Np0
Rhi vpre_hi vcm {3k*rscale}
Rlo vcm vpre_lo {3k*rscale}
Nnl vpre_lo nb vss vss nmos_lvt nfin=5 l=42n ; Iref, same density as Nnd
Rmid vcm vpre_mid {1k*rscale}

* Start-up, pulled up from en so that it draws nothing in power-down
Rs en s {1meg*rscale}
Nsn s nb vss vss nmos_lvt nfin=1 l=42n ; holds s low once nb carries current
Nst g s vss vss nmos_lvt nfin=1 l=21n ; pulls g low from the zero-current state

* Power-down
Npg g en vdd vdd pmos_lvt nfin=1 l=21n ; turns every mirror off
Npgv gv en vdd vdd pmos_lvt nfin=1 l=21n ; turns the vcm driver off

* Wire load
C_en en 0 {cwire}
C_ibp ibp 0 {cwire}
C_ibi ibi 0 {cwire}
C_ibr ibr 0 {cwire}
C_vcm vcm 0 {cwire}
C_vpre_lo vpre_lo 0 {cwire}
C_vpre_mid vpre_mid 0 {cwire}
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
C_gv gv 0 {cwire}
C_esr esr 0 {cwire}
C_s s 0 {cwire}
.ends
