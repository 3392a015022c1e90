* Output buffer bench
* Going straight to gmin stepping avoids a singular matrix in the operating point at ss and ff
.options method=trap noopiter

* Supply
vsup vdd 0 {vdd}
vdut vdd_dut 0 {vdd}

* Clock at 4.5 GHz, 20 ps edges, through a kit inverter as r2c drives it
vck ck_src 0 pulse(0 {vdd} 100p 20p 20p 91.1p 222.2p)
Ndrv_n ck ck_src 0 0 nmos_lvt nfin=4 l=21n
Ndrv_p ck ck_src vdd vdd pmos_lvt nfin=4 l=21n

* Buffer into the pad load
xdut ck clk_out vdd_dut 0 obuf
cload clk_out 0 20f

* Wiring
Cw_ck_src ck_src 0 {cwire}

.control
tran 0.2p 1.5n 0 1p
let vd = v(vdd)[0]
let half = 0.5 * vd
let low = 0.1 * vd
let high = 0.9 * vd
let ps = 1e12
let mv = 1000

* Edges of the fourth cycle
meas tran t_rise_lo when v(clk_out)=$&low rise=4
meas tran t_rise_hi when v(clk_out)=$&high rise=4
meas tran t_fall_hi when v(clk_out)=$&high fall=4
meas tran t_fall_lo when v(clk_out)=$&low fall=4
meas tran t_ck_rise when v(ck)=$&half rise=4
meas tran t_out_rise when v(clk_out)=$&half rise=1 td=$&t_ck_rise
meas tran t_ck_fall when v(ck)=$&half fall=4
meas tran t_out_fall when v(clk_out)=$&half fall=1 td=$&t_ck_fall
meas tran out_max max v(clk_out) from=800p to=1200p
meas tran out_min min v(clk_out) from=800p to=1200p
meas tran dut_current avg i(vdut) from=544.4p to=1433.3p

* Figures
let rise_ps = (t_rise_hi - t_rise_lo) * ps
let fall_ps = (t_fall_lo - t_fall_hi) * ps
let delay_rise_ps = (t_out_rise - t_ck_rise) * ps
let delay_fall_ps = (t_out_fall - t_ck_fall) * ps
let swing_mv = (out_max - out_min) * mv
let swing_pct = 100 * (out_max - out_min) / vd
let power_uw = -dut_current * vd * 1e6
let edges_pass = (rise_ps lt 25) and (fall_ps lt 25) and (swing_pct gt 95)
print rise_ps fall_ps delay_rise_ps delay_fall_ps swing_mv swing_pct power_uw edges_pass
.endc
.end
