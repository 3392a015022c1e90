Charge pumps, charge per pulse
.param vout=0.45
.options method=trap

* Supply and bias
vsup vdd 0 {vdd}
ibp vdd bp 32u
ibi vdd bi 2u
ibpo vdd bpo 32u
ibio vdd bio 2u

* Pump commands, 15 ps edges
* UP and then DN for 1 ns, both for 30 ps, then UP, DN and both for 20, 40 and 80 ps,
* each event starting on a whole nanosecond from 2 ns on.
vu su 0 pwl(0 0 1992.5p 0 2007.5p {vdd} 2992.5p {vdd}
+ 3007.5p 0 5992.5p 0 6007.5p {vdd} 6022.5p {vdd}
+ 6037.5p 0 6992.5p 0 7007.5p {vdd} 7012.5p {vdd}
+ 7027.5p 0 7992.5p 0 8007.5p {vdd} 8032.5p {vdd}
+ 8047.5p 0 8992.5p 0 9007.5p {vdd} 9072.5p {vdd}
+ 9087.5p 0 12992.5p 0 13007.5p {vdd} 13012.5p {vdd}
+ 13027.5p 0 13992.5p 0 14007.5p {vdd} 14032.5p {vdd}
+ 14047.5p 0 14992.5p 0 15007.5p {vdd} 15072.5p {vdd}
+ 15087.5p 0)
vub sub 0 pwl(0 {vdd} 1992.5p {vdd} 2007.5p 0 2992.5p 0
+ 3007.5p {vdd} 5992.5p {vdd} 6007.5p 0 6022.5p 0
+ 6037.5p {vdd} 6992.5p {vdd} 7007.5p 0 7012.5p 0
+ 7027.5p {vdd} 7992.5p {vdd} 8007.5p 0 8032.5p 0
+ 8047.5p {vdd} 8992.5p {vdd} 9007.5p 0 9072.5p 0
+ 9087.5p {vdd} 12992.5p {vdd} 13007.5p 0 13012.5p 0
+ 13027.5p {vdd} 13992.5p {vdd} 14007.5p 0 14032.5p 0
+ 14047.5p {vdd} 14992.5p {vdd} 15007.5p 0 15072.5p 0
+ 15087.5p {vdd})
vd sd 0 pwl(0 0 3992.5p 0 4007.5p {vdd} 4992.5p {vdd}
+ 5007.5p 0 5992.5p 0 6007.5p {vdd} 6022.5p {vdd}
+ 6037.5p 0 9992.5p 0 10007.5p {vdd} 10012.5p {vdd}
+ 10027.5p 0 10992.5p 0 11007.5p {vdd} 11032.5p {vdd}
+ 11047.5p 0 11992.5p 0 12007.5p {vdd} 12072.5p {vdd}
+ 12087.5p 0 12992.5p 0 13007.5p {vdd} 13012.5p {vdd}
+ 13027.5p 0 13992.5p 0 14007.5p {vdd} 14032.5p {vdd}
+ 14047.5p 0 14992.5p 0 15007.5p {vdd} 15072.5p {vdd}
+ 15087.5p 0)
vdb sdb 0 pwl(0 {vdd} 3992.5p {vdd} 4007.5p 0 4992.5p 0
+ 5007.5p {vdd} 5992.5p {vdd} 6007.5p 0 6022.5p 0
+ 6037.5p {vdd} 9992.5p {vdd} 10007.5p 0 10012.5p 0
+ 10027.5p {vdd} 10992.5p {vdd} 11007.5p 0 11032.5p 0
+ 11047.5p {vdd} 11992.5p {vdd} 12007.5p 0 12072.5p 0
+ 12087.5p {vdd} 12992.5p {vdd} 13007.5p 0 13012.5p 0
+ 13027.5p {vdd} 13992.5p {vdd} 14007.5p 0 14032.5p 0
+ 14047.5p {vdd} 14992.5p {vdd} 15007.5p 0 15072.5p 0
+ 15087.5p {vdd})

* Kit inverter drivers
rsu su su1 100
rsub sub sub1 100
rsd sd sd1 100
rsdb sdb sdb1 100
xu1 0 vdd su1 nu INVx1_ASAP7_75t_L
xu2 0 vdd nu up INVx2_ASAP7_75t_L
xub1 0 vdd sub1 nub INVx1_ASAP7_75t_L
xub2 0 vdd nub upb INVx2_ASAP7_75t_L
xd1 0 vdd sd1 nd INVx1_ASAP7_75t_L
xd2 0 vdd nd dn INVx2_ASAP7_75t_L
xdb1 0 vdd sdb1 ndb INVx1_ASAP7_75t_L
xdb2 0 vdd ndb dnb INVx2_ASAP7_75t_L

* Pumps at code 16, and a pair held off
xp up upb dn dnb vdd 0 0 0 0 vdd bp op vdd 0 cp_prop
xi up upb dn dnb vdd 0 0 0 0 vdd bi oi vdd 0 cp_int
xpo up upb dn dnb 0 0 0 0 0 vdd bpo opo vdd 0 cp_prop
xio up upb dn dnb 0 0 0 0 0 vdd bio oio vdd 0 cp_int

* Outputs held at vout
vo vo 0 {vout}
vmp op vo 0
vmi oi vo 0
vmpo opo vo 0
vmio oio vo 0

.control

* Operating point from a transient where the DC solution fails
* With en low, the inner nodes of the held-off pair hang on off devices only,
* and at -40 C the DC solver ends in NaN. ngspice then runs 200 ns at a 10 ps
* step with every source at its value and takes the state it reaches. A ramp
* of the sources left bp at 0.19 V at ss -40 C, so the sources do not ramp.
optran 1 1 1 10p 200n 0

* Output at 0.3 V
alterparam vout=0.3
reset
tran 0.5p 17n 0 1p
meas tran iu_p avg i(vmp) from=2.3n to=2.9n
meas tran id_p avg i(vmp) from=4.3n to=4.9n
meas tran iu_i avg i(vmi) from=2.3n to=2.9n
meas tran id_i avg i(vmi) from=4.3n to=4.9n
meas tran qb30_p integ i(vmp) from=5.9n to=6.5n
meas tran qb30_i integ i(vmi) from=5.9n to=6.5n
meas tran qu20_p integ i(vmp) from=6.9n to=7.5n
meas tran qu40_p integ i(vmp) from=7.9n to=8.5n
meas tran qu80_p integ i(vmp) from=8.9n to=9.5n
meas tran qd20_p integ i(vmp) from=9.9n to=10.5n
meas tran qd40_p integ i(vmp) from=10.9n to=11.5n
meas tran qd80_p integ i(vmp) from=11.9n to=12.5n
meas tran qu20_i integ i(vmi) from=6.9n to=7.5n
meas tran qu40_i integ i(vmi) from=7.9n to=8.5n
meas tran qu80_i integ i(vmi) from=8.9n to=9.5n
meas tran qd20_i integ i(vmi) from=9.9n to=10.5n
meas tran qd40_i integ i(vmi) from=10.9n to=11.5n
meas tran qd80_i integ i(vmi) from=11.9n to=12.5n
meas tran qb20_i integ i(vmi) from=12.9n to=13.5n
meas tran qb40_i integ i(vmi) from=13.9n to=14.5n
meas tran qb80_i integ i(vmi) from=14.9n to=15.5n
meas tran leak_i avg i(vmi) from=16n to=17n
meas tran offu_p avg i(vmpo) from=2.3n to=2.9n
meas tran offd_p avg i(vmpo) from=4.3n to=4.9n
meas tran offu_i avg i(vmio) from=2.3n to=2.9n
meas tran offd_i avg i(vmio) from=4.3n to=4.9n
let ip = (iu_p - id_p) / 2
let aip = (iu_i - id_i) / 2
let ip_ua = ip * 1e6
let mismatch_pct = 100 * (iu_p + id_p) / ip
let aip_na = aip * 1e9
let int_mismatch_pct = 100 * (iu_i + id_i) / aip
let qnet30_fc = qb30_p * 1e15
let int_qnet30_ac = qb30_i * 1e18
let int_spe30_ps = qb30_i / aip * 1e12
let int_spe20_ps = qb20_i / aip * 1e12
let int_spe40_ps = qb40_i / aip * 1e12
let int_spe80_ps = qb80_i / aip * 1e12
let wu_p = 20 - qu20_p / ip * 1e12
let wd_p = 20 + qd20_p / ip * 1e12
let wu_i = 20 - qu20_i / aip * 1e12
let wd_i = 20 + qd20_i / aip * 1e12
let slope_up_p = (qu80_p - qu40_p) / 40p / ip
let slope_dn_p = -(qd80_p - qd40_p) / 40p / ip
let slope_up_i = (qu80_i - qu40_i) / 40p / aip
let slope_dn_i = -(qd80_i - qd40_i) / 40p / aip
let int_leak_pa = leak_i * 1e12
let int_leak_spe_ps = abs(leak_i) * 4n / aip * 1e12
let off_na = 1e9 * max(abs(offu_p), abs(offd_p))
let int_off_na = 1e9 * max(abs(offu_i), abs(offd_i))
echo "ip_ua_030 = $&ip_ua"
echo "mismatch_pct_030 = $&mismatch_pct"
echo "aip_na_030 = $&aip_na"
echo "int_mismatch_pct_030 = $&int_mismatch_pct"
echo "qnet30_fc_030 = $&qnet30_fc"
echo "int_qnet30_ac_030 = $&int_qnet30_ac"
echo "int_spe20_ps_030 = $&int_spe20_ps"
echo "int_spe30_ps_030 = $&int_spe30_ps"
echo "int_spe40_ps_030 = $&int_spe40_ps"
echo "int_spe80_ps_030 = $&int_spe80_ps"
echo "lost_up_ps_030 = $&wu_p"
echo "lost_dn_ps_030 = $&wd_p"
echo "int_lost_up_ps_030 = $&wu_i"
echo "int_lost_dn_ps_030 = $&wd_i"
echo "slope_up_030 = $&slope_up_p"
echo "slope_dn_030 = $&slope_dn_p"
echo "int_slope_up_030 = $&slope_up_i"
echo "int_slope_dn_030 = $&slope_dn_i"
echo "int_leak_pa_030 = $&int_leak_pa"
echo "int_leak_spe_ps_030 = $&int_leak_spe_ps"
echo "off_na_030 = $&off_na"
echo "int_off_na_030 = $&int_off_na"

* Output at 0.45 V
alterparam vout=0.45
reset
tran 0.5p 17n 0 1p
meas tran iu_p avg i(vmp) from=2.3n to=2.9n
meas tran id_p avg i(vmp) from=4.3n to=4.9n
meas tran iu_i avg i(vmi) from=2.3n to=2.9n
meas tran id_i avg i(vmi) from=4.3n to=4.9n
meas tran qb30_p integ i(vmp) from=5.9n to=6.5n
meas tran qb30_i integ i(vmi) from=5.9n to=6.5n
meas tran qu20_p integ i(vmp) from=6.9n to=7.5n
meas tran qu40_p integ i(vmp) from=7.9n to=8.5n
meas tran qu80_p integ i(vmp) from=8.9n to=9.5n
meas tran qd20_p integ i(vmp) from=9.9n to=10.5n
meas tran qd40_p integ i(vmp) from=10.9n to=11.5n
meas tran qd80_p integ i(vmp) from=11.9n to=12.5n
meas tran qu20_i integ i(vmi) from=6.9n to=7.5n
meas tran qu40_i integ i(vmi) from=7.9n to=8.5n
meas tran qu80_i integ i(vmi) from=8.9n to=9.5n
meas tran qd20_i integ i(vmi) from=9.9n to=10.5n
meas tran qd40_i integ i(vmi) from=10.9n to=11.5n
meas tran qd80_i integ i(vmi) from=11.9n to=12.5n
meas tran qb20_i integ i(vmi) from=12.9n to=13.5n
meas tran qb40_i integ i(vmi) from=13.9n to=14.5n
meas tran qb80_i integ i(vmi) from=14.9n to=15.5n
meas tran leak_i avg i(vmi) from=16n to=17n
meas tran offu_p avg i(vmpo) from=2.3n to=2.9n
meas tran offd_p avg i(vmpo) from=4.3n to=4.9n
meas tran offu_i avg i(vmio) from=2.3n to=2.9n
meas tran offd_i avg i(vmio) from=4.3n to=4.9n
let ip = (iu_p - id_p) / 2
let aip = (iu_i - id_i) / 2
let ip_ua = ip * 1e6
let mismatch_pct = 100 * (iu_p + id_p) / ip
let aip_na = aip * 1e9
let int_mismatch_pct = 100 * (iu_i + id_i) / aip
let qnet30_fc = qb30_p * 1e15
let int_qnet30_ac = qb30_i * 1e18
let int_spe30_ps = qb30_i / aip * 1e12
let int_spe20_ps = qb20_i / aip * 1e12
let int_spe40_ps = qb40_i / aip * 1e12
let int_spe80_ps = qb80_i / aip * 1e12
let wu_p = 20 - qu20_p / ip * 1e12
let wd_p = 20 + qd20_p / ip * 1e12
let wu_i = 20 - qu20_i / aip * 1e12
let wd_i = 20 + qd20_i / aip * 1e12
let slope_up_p = (qu80_p - qu40_p) / 40p / ip
let slope_dn_p = -(qd80_p - qd40_p) / 40p / ip
let slope_up_i = (qu80_i - qu40_i) / 40p / aip
let slope_dn_i = -(qd80_i - qd40_i) / 40p / aip
let int_leak_pa = leak_i * 1e12
let int_leak_spe_ps = abs(leak_i) * 4n / aip * 1e12
let off_na = 1e9 * max(abs(offu_p), abs(offd_p))
let int_off_na = 1e9 * max(abs(offu_i), abs(offd_i))
echo "ip_ua_045 = $&ip_ua"
echo "mismatch_pct_045 = $&mismatch_pct"
echo "aip_na_045 = $&aip_na"
echo "int_mismatch_pct_045 = $&int_mismatch_pct"
echo "qnet30_fc_045 = $&qnet30_fc"
echo "int_qnet30_ac_045 = $&int_qnet30_ac"
echo "int_spe20_ps_045 = $&int_spe20_ps"
echo "int_spe30_ps_045 = $&int_spe30_ps"
echo "int_spe40_ps_045 = $&int_spe40_ps"
echo "int_spe80_ps_045 = $&int_spe80_ps"
echo "lost_up_ps_045 = $&wu_p"
echo "lost_dn_ps_045 = $&wd_p"
echo "int_lost_up_ps_045 = $&wu_i"
echo "int_lost_dn_ps_045 = $&wd_i"
echo "slope_up_045 = $&slope_up_p"
echo "slope_dn_045 = $&slope_dn_p"
echo "int_slope_up_045 = $&slope_up_i"
echo "int_slope_dn_045 = $&slope_dn_i"
echo "int_leak_pa_045 = $&int_leak_pa"
echo "int_leak_spe_ps_045 = $&int_leak_spe_ps"
echo "off_na_045 = $&off_na"
echo "int_off_na_045 = $&int_off_na"

* Output at 0.55 V
alterparam vout=0.55
reset
tran 0.5p 17n 0 1p
meas tran iu_p avg i(vmp) from=2.3n to=2.9n
meas tran id_p avg i(vmp) from=4.3n to=4.9n
meas tran iu_i avg i(vmi) from=2.3n to=2.9n
meas tran id_i avg i(vmi) from=4.3n to=4.9n
meas tran qb30_p integ i(vmp) from=5.9n to=6.5n
meas tran qb30_i integ i(vmi) from=5.9n to=6.5n
meas tran qu20_p integ i(vmp) from=6.9n to=7.5n
meas tran qu40_p integ i(vmp) from=7.9n to=8.5n
meas tran qu80_p integ i(vmp) from=8.9n to=9.5n
meas tran qd20_p integ i(vmp) from=9.9n to=10.5n
meas tran qd40_p integ i(vmp) from=10.9n to=11.5n
meas tran qd80_p integ i(vmp) from=11.9n to=12.5n
meas tran qu20_i integ i(vmi) from=6.9n to=7.5n
meas tran qu40_i integ i(vmi) from=7.9n to=8.5n
meas tran qu80_i integ i(vmi) from=8.9n to=9.5n
meas tran qd20_i integ i(vmi) from=9.9n to=10.5n
meas tran qd40_i integ i(vmi) from=10.9n to=11.5n
meas tran qd80_i integ i(vmi) from=11.9n to=12.5n
meas tran qb20_i integ i(vmi) from=12.9n to=13.5n
meas tran qb40_i integ i(vmi) from=13.9n to=14.5n
meas tran qb80_i integ i(vmi) from=14.9n to=15.5n
meas tran leak_i avg i(vmi) from=16n to=17n
meas tran offu_p avg i(vmpo) from=2.3n to=2.9n
meas tran offd_p avg i(vmpo) from=4.3n to=4.9n
meas tran offu_i avg i(vmio) from=2.3n to=2.9n
meas tran offd_i avg i(vmio) from=4.3n to=4.9n
let ip = (iu_p - id_p) / 2
let aip = (iu_i - id_i) / 2
let ip_ua = ip * 1e6
let mismatch_pct = 100 * (iu_p + id_p) / ip
let aip_na = aip * 1e9
let int_mismatch_pct = 100 * (iu_i + id_i) / aip
let qnet30_fc = qb30_p * 1e15
let int_qnet30_ac = qb30_i * 1e18
let int_spe30_ps = qb30_i / aip * 1e12
let int_spe20_ps = qb20_i / aip * 1e12
let int_spe40_ps = qb40_i / aip * 1e12
let int_spe80_ps = qb80_i / aip * 1e12
let wu_p = 20 - qu20_p / ip * 1e12
let wd_p = 20 + qd20_p / ip * 1e12
let wu_i = 20 - qu20_i / aip * 1e12
let wd_i = 20 + qd20_i / aip * 1e12
let slope_up_p = (qu80_p - qu40_p) / 40p / ip
let slope_dn_p = -(qd80_p - qd40_p) / 40p / ip
let slope_up_i = (qu80_i - qu40_i) / 40p / aip
let slope_dn_i = -(qd80_i - qd40_i) / 40p / aip
let int_leak_pa = leak_i * 1e12
let int_leak_spe_ps = abs(leak_i) * 4n / aip * 1e12
let off_na = 1e9 * max(abs(offu_p), abs(offd_p))
let int_off_na = 1e9 * max(abs(offu_i), abs(offd_i))
echo "ip_ua_055 = $&ip_ua"
echo "mismatch_pct_055 = $&mismatch_pct"
echo "aip_na_055 = $&aip_na"
echo "int_mismatch_pct_055 = $&int_mismatch_pct"
echo "qnet30_fc_055 = $&qnet30_fc"
echo "int_qnet30_ac_055 = $&int_qnet30_ac"
echo "int_spe20_ps_055 = $&int_spe20_ps"
echo "int_spe30_ps_055 = $&int_spe30_ps"
echo "int_spe40_ps_055 = $&int_spe40_ps"
echo "int_spe80_ps_055 = $&int_spe80_ps"
echo "lost_up_ps_055 = $&wu_p"
echo "lost_dn_ps_055 = $&wd_p"
echo "int_lost_up_ps_055 = $&wu_i"
echo "int_lost_dn_ps_055 = $&wd_i"
echo "slope_up_055 = $&slope_up_p"
echo "slope_dn_055 = $&slope_dn_p"
echo "int_slope_up_055 = $&slope_up_i"
echo "int_slope_dn_055 = $&slope_dn_i"
echo "int_leak_pa_055 = $&int_leak_pa"
echo "int_leak_spe_ps_055 = $&int_leak_spe_ps"
echo "off_na_055 = $&off_na"
echo "int_off_na_055 = $&int_off_na"
.endc
.end
