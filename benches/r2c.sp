* Ring to CMOS converter bench
.options method=trap

* Both self-biased inverters start near their trip point, to avoid a singular operating point
.nodeset v(xdut.gate_p)={vdd/2} v(xdut.gate_n)={vdd/2} v(xdut.out_p)={vdd/2} v(xdut.out_n)={vdd/2}
.param swing=0.35 period=400p rise=0.25

* Supply
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* Ring outputs, 0 to vreg, crossing at half period, through 1 kOhm
vckp ckp_src 0 pulse(0 {swing} {period} {rise*period} {(0.5-rise)*period} {period/4} {period})
vckn ckn_src 0 pulse({swing} 0 {period} {rise*period} {(0.5-rise)*period} {period/4} {period})
rckp ckp_src ckp 1k
rckn ckn_src ckn 1k

* Converter
xdut ckp ckn ck vdd_dut 0 r2c

* Inputs of divn, presc and obuf
Nload0n load0 ck 0 0 nmos_lvt nfin=2 l=21n
Nload0p load0 ck vdd vdd pmos_lvt nfin=2 l=21n
Nload1n load1 ck 0 0 nmos_lvt nfin=3 l=21n
Nload1p load1 ck vdd vdd pmos_lvt nfin=3 l=21n
Nload2n load2 ck 0 0 nmos_lvt nfin=4 l=21n
Nload2p load2 ck vdd vdd pmos_lvt nfin=4 l=21n

* Wiring
Cw_load0 load0 0 {cwire}
Cw_load1 load1 0 {cwire}
Cw_load2 load2 0 {cwire}

.control
let ps = 1e12
let ff = 1e15
let misses = 0

* 2.5 GHz, swing 0.35 V, rising edge 25% and falling edge 25% of the period
alterparam period=400.00p
alterparam swing=0.35
alterparam rise=0.25
reset
tran 2.000p 12.0000n 0 2.000p
let half = 0.5 * v(vdd)[0]
meas tran f25s35_r1 when v(ck)=$&half rise=1 td=8.0000n
meas tran f25s35_f1 when v(ck)=$&half fall=1 td=$&f25s35_r1
meas tran f25s35_r2 when v(ck)=$&half rise=1 td=$&f25s35_f1
let input_diff = v(ckp) - v(ckn)
meas tran f25s35_in when input_diff=0 rise=1 td=7.8000n
meas tran f25s35_min min v(ck) from=8.0000n to=9.6000n
meas tran f25s35_max max v(ck) from=8.0000n to=9.6000n
let f25s35_duty_pct = 100 * (f25s35_f1 - f25s35_r1) / (f25s35_r2 - f25s35_r1)
let f25s35_delay_ps = (f25s35_r1 - f25s35_in) * ps
let f25s35_swing_pct = 100 * (f25s35_max - f25s35_min) / v(vdd)[0]
let f25s35_pass = (f25s35_duty_pct ge 45) and (f25s35_duty_pct le 55) and (f25s35_swing_pct ge 95)
print f25s35_duty_pct f25s35_delay_ps f25s35_swing_pct f25s35_pass
let misses = misses + (f25s35_pass eq 0)
meas tran f25s35_current avg i(vdut) from=8.0000n to=11.2000n
let f25s35_power_uw = -f25s35_current * v(vdd)[0] * 1e6
print f25s35_power_uw

* 2.5 GHz, swing 0.5 V, rising edge 25% and falling edge 25% of the period
alterparam period=400.00p
alterparam swing=0.5
alterparam rise=0.25
reset
tran 2.000p 12.0000n 0 2.000p
let half = 0.5 * v(vdd)[0]
meas tran f25s50_r1 when v(ck)=$&half rise=1 td=8.0000n
meas tran f25s50_f1 when v(ck)=$&half fall=1 td=$&f25s50_r1
meas tran f25s50_r2 when v(ck)=$&half rise=1 td=$&f25s50_f1
let input_diff = v(ckp) - v(ckn)
meas tran f25s50_in when input_diff=0 rise=1 td=7.8000n
meas tran f25s50_min min v(ck) from=8.0000n to=9.6000n
meas tran f25s50_max max v(ck) from=8.0000n to=9.6000n
let f25s50_duty_pct = 100 * (f25s50_f1 - f25s50_r1) / (f25s50_r2 - f25s50_r1)
let f25s50_delay_ps = (f25s50_r1 - f25s50_in) * ps
let f25s50_swing_pct = 100 * (f25s50_max - f25s50_min) / v(vdd)[0]
let f25s50_pass = (f25s50_duty_pct ge 45) and (f25s50_duty_pct le 55) and (f25s50_swing_pct ge 95)
print f25s50_duty_pct f25s50_delay_ps f25s50_swing_pct f25s50_pass
let misses = misses + (f25s50_pass eq 0)
meas tran f25s50_current avg i(vdut) from=8.0000n to=11.2000n
let f25s50_power_uw = -f25s50_current * v(vdd)[0] * 1e6
print f25s50_power_uw

* 4.5 GHz, swing 0.35 V, rising edge 25% and falling edge 25% of the period
alterparam period=222.22p
alterparam swing=0.35
alterparam rise=0.25
reset
tran 1.111p 6.6667n 0 1.111p
let half = 0.5 * v(vdd)[0]
meas tran f45s35_r1 when v(ck)=$&half rise=1 td=4.4444n
meas tran f45s35_f1 when v(ck)=$&half fall=1 td=$&f45s35_r1
meas tran f45s35_r2 when v(ck)=$&half rise=1 td=$&f45s35_f1
let input_diff = v(ckp) - v(ckn)
meas tran f45s35_in when input_diff=0 rise=1 td=4.3333n
meas tran f45s35_min min v(ck) from=4.4444n to=5.3333n
meas tran f45s35_max max v(ck) from=4.4444n to=5.3333n
let f45s35_duty_pct = 100 * (f45s35_f1 - f45s35_r1) / (f45s35_r2 - f45s35_r1)
let f45s35_delay_ps = (f45s35_r1 - f45s35_in) * ps
let f45s35_swing_pct = 100 * (f45s35_max - f45s35_min) / v(vdd)[0]
let f45s35_pass = (f45s35_duty_pct ge 45) and (f45s35_duty_pct le 55) and (f45s35_swing_pct ge 95)
print f45s35_duty_pct f45s35_delay_ps f45s35_swing_pct f45s35_pass
let misses = misses + (f45s35_pass eq 0)
meas tran f45s35_current avg i(vdut) from=4.4444n to=6.2222n
let f45s35_power_uw = -f45s35_current * v(vdd)[0] * 1e6
print f45s35_power_uw
meas tran q_ckp integ i(vckp) from=4.4333n to=4.5444n
meas tran q_ckn integ i(vckn) from=4.4333n to=4.5444n
let cin_ckp_ff = abs(q_ckp) / 0.35 * ff
let cin_ckn_ff = abs(q_ckn) / 0.35 * ff
print cin_ckp_ff cin_ckn_ff

* 4.5 GHz, swing 0.5 V, rising edge 25% and falling edge 25% of the period
alterparam period=222.22p
alterparam swing=0.5
alterparam rise=0.25
reset
tran 1.111p 6.6667n 0 1.111p
let half = 0.5 * v(vdd)[0]
meas tran f45s50_r1 when v(ck)=$&half rise=1 td=4.4444n
meas tran f45s50_f1 when v(ck)=$&half fall=1 td=$&f45s50_r1
meas tran f45s50_r2 when v(ck)=$&half rise=1 td=$&f45s50_f1
let input_diff = v(ckp) - v(ckn)
meas tran f45s50_in when input_diff=0 rise=1 td=4.3333n
meas tran f45s50_min min v(ck) from=4.4444n to=5.3333n
meas tran f45s50_max max v(ck) from=4.4444n to=5.3333n
let f45s50_duty_pct = 100 * (f45s50_f1 - f45s50_r1) / (f45s50_r2 - f45s50_r1)
let f45s50_delay_ps = (f45s50_r1 - f45s50_in) * ps
let f45s50_swing_pct = 100 * (f45s50_max - f45s50_min) / v(vdd)[0]
let f45s50_pass = (f45s50_duty_pct ge 45) and (f45s50_duty_pct le 55) and (f45s50_swing_pct ge 95)
print f45s50_duty_pct f45s50_delay_ps f45s50_swing_pct f45s50_pass
let misses = misses + (f45s50_pass eq 0)
meas tran f45s50_current avg i(vdut) from=4.4444n to=6.2222n
let f45s50_power_uw = -f45s50_current * v(vdd)[0] * 1e6
print f45s50_power_uw

* 4.5 GHz, swing 0.35 V, rising edge 30% and falling edge 20% of the period
alterparam period=222.22p
alterparam swing=0.35
alterparam rise=0.3
reset
tran 1.111p 6.6667n 0 1.111p
let half = 0.5 * v(vdd)[0]
meas tran f45s35slow_r1 when v(ck)=$&half rise=1 td=4.4444n
meas tran f45s35slow_f1 when v(ck)=$&half fall=1 td=$&f45s35slow_r1
meas tran f45s35slow_r2 when v(ck)=$&half rise=1 td=$&f45s35slow_f1
let input_diff = v(ckp) - v(ckn)
meas tran f45s35slow_in when input_diff=0 rise=1 td=4.3333n
meas tran f45s35slow_min min v(ck) from=4.4444n to=5.3333n
meas tran f45s35slow_max max v(ck) from=4.4444n to=5.3333n
let f45s35slow_duty_pct = 100 * (f45s35slow_f1 - f45s35slow_r1) / (f45s35slow_r2 - f45s35slow_r1)
let f45s35slow_delay_ps = (f45s35slow_r1 - f45s35slow_in) * ps
let f45s35slow_swing_pct = 100 * (f45s35slow_max - f45s35slow_min) / v(vdd)[0]
let f45s35slow_pass = (f45s35slow_duty_pct ge 45) and (f45s35slow_duty_pct le 55) and (f45s35slow_swing_pct ge 95)
print f45s35slow_duty_pct f45s35slow_delay_ps f45s35slow_swing_pct f45s35slow_pass
let misses = misses + (f45s35slow_pass eq 0)
meas tran f45s35slow_current avg i(vdut) from=4.4444n to=6.2222n
let f45s35slow_power_uw = -f45s35slow_current * v(vdd)[0] * 1e6
print f45s35slow_power_uw

* Summary
print misses
.endc
.end
