* Loop filter
.subckt lpf vp vx vi vcm hold preset psel0 psel1 vpre_lo vpre_tap vpre_hi vdd vss

* Filter elements for the measured Kv of 15 to 25 GHz/V and gP = 0.5
R1 vp vcm {1.5k*rscale} ; Ip*R = 48 mV at code 16 (32 uA) sets the 4.8 MHz crossover at Kv = 20 GHz/V
Cp vp vss {4.4p*cscale} ; ripple pole 1/(R*Cp) at 5 times the crossover, 24 MHz
Ci vi vss {3.4p*cscale} ; Ci/a = 109 pF puts the zero a*gI/(gP*R*Ci) at a fifth of the crossover

* Hold switch
Nhn holdb hold vss vss nmos_lvt nfin=1 l=21n ; drives two gates only
Nhp holdb hold vdd vdd pmos_lvt nfin=1 l=21n ; drives two gates only
Nsn vx holdb vi vss nmos_lvt nfin=1 l=21n ; carries vx below 0.4 V, 2 uA at most
Nsp vx hold vi vdd pmos_lvt nfin=1 l=21n ; carries vx above 0.4 V, 2 uA at most

* Select inverters
Npsn presetb preset vss vss nmos_lvt nfin=1 l=21n ; static, drives two gates
Npsp presetb preset vdd vdd pmos_lvt nfin=1 l=21n ; static, drives two gates
N0n psel0b psel0 vss vss nmos_lvt nfin=1 l=21n ; static, drives one gate
N0p psel0b psel0 vdd vdd pmos_lvt nfin=1 l=21n ; static, drives one gate
N1n psel1b psel1 vss vss nmos_lvt nfin=1 l=21n ; static, drives one gate
N1p psel1b psel1 vdd vdd pmos_lvt nfin=1 l=21n ; static, drives one gate

* Preset tree
Nlo sel psel1 vpre_lo vdd pmos_lvt nfin=8 l=21n ; 00, Vsg 0.4 V, near 1.5 kOhm on
Nhi sel psel1b vpre_hi vdd pmos_lvt nfin=8 l=21n ; 10, Vsg 0.4 V, near 1.5 kOhm on
Nside pre psel0 sel vdd pmos_lvt nfin=8 l=21n ; lo or hi when psel0 is low
Ntap pre psel0b vpre_tap vdd pmos_slvt nfin=16 l=21n ; 01 and 11, slvt for the taps down to 0.33 V at ss

* Preset switch
Nprn pre preset vi vss nmos_lvt nfin=4 l=21n ; pulls vi up from 0 V at power-on
Nprp pre presetb vi vdd pmos_lvt nfin=16 l=21n ; 1 kOhm at 0.34 V and ss, in series with every tap

* Wire load
C_vp vp 0 {cwire}
C_vx vx 0 {cwire}
C_vi vi 0 {cwire}
C_vcm vcm 0 {cwire}
C_hold hold 0 {cwire}
C_preset preset 0 {cwire}
C_psel0 psel0 0 {cwire}
C_psel1 psel1 0 {cwire}
C_vpre_lo vpre_lo 0 {cwire}
C_vpre_tap vpre_tap 0 {cwire}
C_vpre_hi vpre_hi 0 {cwire}
C_vdd vdd 0 {cwire}
C_vss vss 0 {cwire}
C_holdb holdb 0 {cwire}
C_presetb presetb 0 {cwire}
C_psel0b psel0b 0 {cwire}
C_psel1b psel1b 0 {cwire}
C_sel sel 0 {cwire}
C_pre pre 0 {cwire}
.ends
