* Phase detector bench
.options method=trap
.param first_edge=1.2n fb_delay=0 rst_level=0

* Supply and reset
vsup vdd 0 {vdd}
vrst rst 0 {rst_level*vdd}

* Reference and feedback at 250 MHz, 15 ps edges through 300 ohm
* The pulse width is 1.98 ns because 1.985 ns stops ngspice at a 2 ps step on falling edges.
vref ref_src 0 pulse(0 {vdd} {first_edge} 15p 15p 1.98n 4n)
rref ref_src ref 300
vfb fb_src 0 pulse(0 {vdd} {first_edge+fb_delay} 15p 15p 1.98n 4n)
rfb fb_src fb 300

* Detector
xdut ref fb rst up upb dn dnb hold inphase vdd 0 pfd

* Gates of both pumps on each output, 3.8 fF at 0.06 fF a fin
Nload_up1n load_up1 up 0 0 nmos_lvt nfin=16 l=21n
Nload_up1p load_up1 up vdd vdd pmos_lvt nfin=16 l=21n
Nload_up2n load_up2 up 0 0 nmos_lvt nfin=16 l=21n
Nload_up2p load_up2 up vdd vdd pmos_lvt nfin=16 l=21n
Nload_upb1n load_upb1 upb 0 0 nmos_lvt nfin=16 l=21n
Nload_upb1p load_upb1 upb vdd vdd pmos_lvt nfin=16 l=21n
Nload_upb2n load_upb2 upb 0 0 nmos_lvt nfin=16 l=21n
Nload_upb2p load_upb2 upb vdd vdd pmos_lvt nfin=16 l=21n
Nload_dn1n load_dn1 dn 0 0 nmos_lvt nfin=16 l=21n
Nload_dn1p load_dn1 dn vdd vdd pmos_lvt nfin=16 l=21n
Nload_dn2n load_dn2 dn 0 0 nmos_lvt nfin=16 l=21n
Nload_dn2p load_dn2 dn vdd vdd pmos_lvt nfin=16 l=21n
Nload_dnb1n load_dnb1 dnb 0 0 nmos_lvt nfin=16 l=21n
Nload_dnb1p load_dnb1 dnb vdd vdd pmos_lvt nfin=16 l=21n
Nload_dnb2n load_dnb2 dnb 0 0 nmos_lvt nfin=16 l=21n
Nload_dnb2p load_dnb2 dnb vdd vdd pmos_lvt nfin=16 l=21n

* Filter switches on hold, one logic input on inphase
Nload_holdn load_hold hold 0 0 nmos_lvt nfin=4 l=21n
Nload_holdp load_hold hold vdd vdd pmos_lvt nfin=4 l=21n
Nload_inphasen load_inphase inphase 0 0 nmos_lvt nfin=2 l=21n
Nload_inphasep load_inphase inphase vdd vdd pmos_lvt nfin=2 l=21n

* Wiring
Cw_load_up1 load_up1 0 {cwire}
Cw_load_up2 load_up2 0 {cwire}
Cw_load_upb1 load_upb1 0 {cwire}
Cw_load_upb2 load_upb2 0 {cwire}
Cw_load_dn1 load_dn1 0 {cwire}
Cw_load_dn2 load_dn2 0 {cwire}
Cw_load_dnb1 load_dnb1 0 {cwire}
Cw_load_dnb2 load_dnb2 0 {cwire}
Cw_load_hold load_hold 0 {cwire}
Cw_load_inphase load_inphase 0 {cwire}

.control
let ps = 1e12
let mv = 1000
let inphase_misses = 0

* Every case starts from 0 V (uic), because the operating point does not converge at ff.
* The first reference cycle clears the latches, and the figures come from the second.
* inphase_late is read 20 ps before the third reference edge, where the logic samples it,
* after its sampler output has floated for 2 ns.

* Feedback edge +0 ps from the reference
alterparam fb_delay=0p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran t_ref when v(ref)=$&half rise=1 td=4.7n
meas tran t_ref_clk when v(xdut.sample_ref_clock)=$&half rise=1 td=4.7n
meas tran t_fb when v(fb)=$&half rise=1 td=4.7n
meas tran t_fb_clk when v(xdut.sample_fb_clock)=$&half rise=1 td=4.7n
meas tran t_set_end when v(xdut.up_late)=$&half fall=1 td=4.7n
let sample_delay_ref_ps = (t_ref_clk - t_ref) * ps
let sample_delay_fb_ps = (t_fb_clk - t_fb) * ps
let set_pulse_ps = (t_set_end - t_ref) * ps
print sample_delay_ref_ps sample_delay_fb_ps set_pulse_ps
meas tran z0_up_on when v(up)=$&half rise=1 td=4.10n
meas tran z0_up_off when v(up)=$&half fall=1 td=4.10n
meas tran z0_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran z0_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran z0_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran z0_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran z0_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran z0_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran z0_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran z0_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran z0_inphase_v find v(inphase) at=7.20n
meas tran z0_inphase_late_v find v(inphase) at=9.18n
let z0_up_width_ps = (z0_up_off - z0_up_on) * ps
let z0_dn_width_ps = (z0_dn_off - z0_dn_on) * ps
let z0_first_on = min(min(z0_up_on, z0_upb_on), min(z0_dn_on, z0_dnb_on))
let z0_last_off = max(max(z0_up_off, z0_upb_off), max(z0_dn_off, z0_dnb_off))
let z0_hold_lead_ps = (z0_first_on - z0_hold_fall) * ps
let z0_hold_lag_ps = (z0_hold_rise - z0_last_off) * ps
let z0_skew_on_ps = max(abs(z0_up_on - z0_upb_on), abs(z0_dn_on - z0_dnb_on)) * ps
let z0_skew_off_ps = max(abs(z0_up_off - z0_upb_off), abs(z0_dn_off - z0_dnb_off)) * ps
let z0_inphase = z0_inphase_v gt half
let z0_inphase_late = z0_inphase_late_v gt half
print z0_up_width_ps z0_dn_width_ps z0_hold_lead_ps z0_hold_lag_ps z0_skew_on_ps z0_skew_off_ps z0_inphase z0_inphase_late
let inphase_misses = inphase_misses + (z0_inphase ne 1) + (z0_inphase_late ne 1)

* Feedback edge +30 ps from the reference
alterparam fb_delay=30p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran p30_up_on when v(up)=$&half rise=1 td=4.10n
meas tran p30_up_off when v(up)=$&half fall=1 td=4.10n
meas tran p30_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran p30_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran p30_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran p30_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran p30_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran p30_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran p30_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran p30_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran p30_inphase_v find v(inphase) at=7.20n
meas tran p30_inphase_late_v find v(inphase) at=9.18n
let p30_up_width_ps = (p30_up_off - p30_up_on) * ps
let p30_dn_width_ps = (p30_dn_off - p30_dn_on) * ps
let p30_first_on = min(min(p30_up_on, p30_upb_on), min(p30_dn_on, p30_dnb_on))
let p30_last_off = max(max(p30_up_off, p30_upb_off), max(p30_dn_off, p30_dnb_off))
let p30_hold_lead_ps = (p30_first_on - p30_hold_fall) * ps
let p30_hold_lag_ps = (p30_hold_rise - p30_last_off) * ps
let p30_skew_on_ps = max(abs(p30_up_on - p30_upb_on), abs(p30_dn_on - p30_dnb_on)) * ps
let p30_skew_off_ps = max(abs(p30_up_off - p30_upb_off), abs(p30_dn_off - p30_dnb_off)) * ps
let p30_inphase = p30_inphase_v gt half
let p30_inphase_late = p30_inphase_late_v gt half
print p30_up_width_ps p30_dn_width_ps p30_hold_lead_ps p30_hold_lag_ps p30_skew_on_ps p30_skew_off_ps p30_inphase p30_inphase_late
let inphase_misses = inphase_misses + (p30_inphase ne 1) + (p30_inphase_late ne 1)

* Feedback edge -30 ps from the reference
alterparam fb_delay=-30p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran m30_up_on when v(up)=$&half rise=1 td=4.10n
meas tran m30_up_off when v(up)=$&half fall=1 td=4.10n
meas tran m30_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran m30_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran m30_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran m30_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran m30_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran m30_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran m30_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran m30_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran m30_inphase_v find v(inphase) at=7.20n
meas tran m30_inphase_late_v find v(inphase) at=9.18n
let m30_up_width_ps = (m30_up_off - m30_up_on) * ps
let m30_dn_width_ps = (m30_dn_off - m30_dn_on) * ps
let m30_first_on = min(min(m30_up_on, m30_upb_on), min(m30_dn_on, m30_dnb_on))
let m30_last_off = max(max(m30_up_off, m30_upb_off), max(m30_dn_off, m30_dnb_off))
let m30_hold_lead_ps = (m30_first_on - m30_hold_fall) * ps
let m30_hold_lag_ps = (m30_hold_rise - m30_last_off) * ps
let m30_skew_on_ps = max(abs(m30_up_on - m30_upb_on), abs(m30_dn_on - m30_dnb_on)) * ps
let m30_skew_off_ps = max(abs(m30_up_off - m30_upb_off), abs(m30_dn_off - m30_dnb_off)) * ps
let m30_inphase = m30_inphase_v gt half
let m30_inphase_late = m30_inphase_late_v gt half
print m30_up_width_ps m30_dn_width_ps m30_hold_lead_ps m30_hold_lag_ps m30_skew_on_ps m30_skew_off_ps m30_inphase m30_inphase_late
let inphase_misses = inphase_misses + (m30_inphase ne 1) + (m30_inphase_late ne 1)

* Feedback edge +100 ps from the reference
alterparam fb_delay=100p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran p100_up_on when v(up)=$&half rise=1 td=4.10n
meas tran p100_up_off when v(up)=$&half fall=1 td=4.10n
meas tran p100_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran p100_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran p100_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran p100_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran p100_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran p100_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran p100_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran p100_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran p100_inphase_v find v(inphase) at=7.20n
meas tran p100_inphase_late_v find v(inphase) at=9.18n
let p100_up_width_ps = (p100_up_off - p100_up_on) * ps
let p100_dn_width_ps = (p100_dn_off - p100_dn_on) * ps
let p100_first_on = min(min(p100_up_on, p100_upb_on), min(p100_dn_on, p100_dnb_on))
let p100_last_off = max(max(p100_up_off, p100_upb_off), max(p100_dn_off, p100_dnb_off))
let p100_hold_lead_ps = (p100_first_on - p100_hold_fall) * ps
let p100_hold_lag_ps = (p100_hold_rise - p100_last_off) * ps
let p100_skew_on_ps = max(abs(p100_up_on - p100_upb_on), abs(p100_dn_on - p100_dnb_on)) * ps
let p100_skew_off_ps = max(abs(p100_up_off - p100_upb_off), abs(p100_dn_off - p100_dnb_off)) * ps
let p100_inphase = p100_inphase_v gt half
let p100_inphase_late = p100_inphase_late_v gt half
print p100_up_width_ps p100_dn_width_ps p100_hold_lead_ps p100_hold_lag_ps p100_skew_on_ps p100_skew_off_ps p100_inphase p100_inphase_late

* Feedback edge -100 ps from the reference
alterparam fb_delay=-100p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran m100_up_on when v(up)=$&half rise=1 td=4.10n
meas tran m100_up_off when v(up)=$&half fall=1 td=4.10n
meas tran m100_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran m100_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran m100_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran m100_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran m100_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran m100_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran m100_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran m100_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran m100_inphase_v find v(inphase) at=7.20n
meas tran m100_inphase_late_v find v(inphase) at=9.18n
let m100_up_width_ps = (m100_up_off - m100_up_on) * ps
let m100_dn_width_ps = (m100_dn_off - m100_dn_on) * ps
let m100_first_on = min(min(m100_up_on, m100_upb_on), min(m100_dn_on, m100_dnb_on))
let m100_last_off = max(max(m100_up_off, m100_upb_off), max(m100_dn_off, m100_dnb_off))
let m100_hold_lead_ps = (m100_first_on - m100_hold_fall) * ps
let m100_hold_lag_ps = (m100_hold_rise - m100_last_off) * ps
let m100_skew_on_ps = max(abs(m100_up_on - m100_upb_on), abs(m100_dn_on - m100_dnb_on)) * ps
let m100_skew_off_ps = max(abs(m100_up_off - m100_upb_off), abs(m100_dn_off - m100_dnb_off)) * ps
let m100_inphase = m100_inphase_v gt half
let m100_inphase_late = m100_inphase_late_v gt half
print m100_up_width_ps m100_dn_width_ps m100_hold_lead_ps m100_hold_lag_ps m100_skew_on_ps m100_skew_off_ps m100_inphase m100_inphase_late

* Feedback edge +300 ps from the reference
alterparam fb_delay=300p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran p300_up_on when v(up)=$&half rise=1 td=4.10n
meas tran p300_up_off when v(up)=$&half fall=1 td=4.10n
meas tran p300_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran p300_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran p300_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran p300_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran p300_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran p300_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran p300_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran p300_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran p300_inphase_v find v(inphase) at=7.20n
meas tran p300_inphase_late_v find v(inphase) at=9.18n
let p300_up_width_ps = (p300_up_off - p300_up_on) * ps
let p300_dn_width_ps = (p300_dn_off - p300_dn_on) * ps
let p300_first_on = min(min(p300_up_on, p300_upb_on), min(p300_dn_on, p300_dnb_on))
let p300_last_off = max(max(p300_up_off, p300_upb_off), max(p300_dn_off, p300_dnb_off))
let p300_hold_lead_ps = (p300_first_on - p300_hold_fall) * ps
let p300_hold_lag_ps = (p300_hold_rise - p300_last_off) * ps
let p300_skew_on_ps = max(abs(p300_up_on - p300_upb_on), abs(p300_dn_on - p300_dnb_on)) * ps
let p300_skew_off_ps = max(abs(p300_up_off - p300_upb_off), abs(p300_dn_off - p300_dnb_off)) * ps
let p300_inphase = p300_inphase_v gt half
let p300_inphase_late = p300_inphase_late_v gt half
print p300_up_width_ps p300_dn_width_ps p300_hold_lead_ps p300_hold_lag_ps p300_skew_on_ps p300_skew_off_ps p300_inphase p300_inphase_late
let inphase_misses = inphase_misses + (p300_inphase ne 0) + (p300_inphase_late ne 0)

* Feedback edge -300 ps from the reference
alterparam fb_delay=-300p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran m300_up_on when v(up)=$&half rise=1 td=4.10n
meas tran m300_up_off when v(up)=$&half fall=1 td=4.10n
meas tran m300_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran m300_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran m300_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran m300_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran m300_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran m300_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran m300_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran m300_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran m300_inphase_v find v(inphase) at=7.20n
meas tran m300_inphase_late_v find v(inphase) at=9.18n
let m300_up_width_ps = (m300_up_off - m300_up_on) * ps
let m300_dn_width_ps = (m300_dn_off - m300_dn_on) * ps
let m300_first_on = min(min(m300_up_on, m300_upb_on), min(m300_dn_on, m300_dnb_on))
let m300_last_off = max(max(m300_up_off, m300_upb_off), max(m300_dn_off, m300_dnb_off))
let m300_hold_lead_ps = (m300_first_on - m300_hold_fall) * ps
let m300_hold_lag_ps = (m300_hold_rise - m300_last_off) * ps
let m300_skew_on_ps = max(abs(m300_up_on - m300_upb_on), abs(m300_dn_on - m300_dnb_on)) * ps
let m300_skew_off_ps = max(abs(m300_up_off - m300_upb_off), abs(m300_dn_off - m300_dnb_off)) * ps
let m300_inphase = m300_inphase_v gt half
let m300_inphase_late = m300_inphase_late_v gt half
print m300_up_width_ps m300_dn_width_ps m300_hold_lead_ps m300_hold_lag_ps m300_skew_on_ps m300_skew_off_ps m300_inphase m300_inphase_late
let inphase_misses = inphase_misses + (m300_inphase ne 0) + (m300_inphase_late ne 0)

* Feedback edge +1000 ps from the reference
alterparam fb_delay=1000p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran p1000_up_on when v(up)=$&half rise=1 td=4.10n
meas tran p1000_up_off when v(up)=$&half fall=1 td=4.10n
meas tran p1000_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran p1000_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran p1000_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran p1000_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran p1000_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran p1000_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran p1000_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran p1000_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran p1000_inphase_v find v(inphase) at=7.20n
meas tran p1000_inphase_late_v find v(inphase) at=9.18n
let p1000_up_width_ps = (p1000_up_off - p1000_up_on) * ps
let p1000_dn_width_ps = (p1000_dn_off - p1000_dn_on) * ps
let p1000_first_on = min(min(p1000_up_on, p1000_upb_on), min(p1000_dn_on, p1000_dnb_on))
let p1000_last_off = max(max(p1000_up_off, p1000_upb_off), max(p1000_dn_off, p1000_dnb_off))
let p1000_hold_lead_ps = (p1000_first_on - p1000_hold_fall) * ps
let p1000_hold_lag_ps = (p1000_hold_rise - p1000_last_off) * ps
let p1000_skew_on_ps = max(abs(p1000_up_on - p1000_upb_on), abs(p1000_dn_on - p1000_dnb_on)) * ps
let p1000_skew_off_ps = max(abs(p1000_up_off - p1000_upb_off), abs(p1000_dn_off - p1000_dnb_off)) * ps
let p1000_inphase = p1000_inphase_v gt half
let p1000_inphase_late = p1000_inphase_late_v gt half
print p1000_up_width_ps p1000_dn_width_ps p1000_hold_lead_ps p1000_hold_lag_ps p1000_skew_on_ps p1000_skew_off_ps p1000_inphase p1000_inphase_late
let inphase_misses = inphase_misses + (p1000_inphase ne 0) + (p1000_inphase_late ne 0)

* Feedback edge -1000 ps from the reference
alterparam fb_delay=-1000p
alterparam rst_level=0
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran m1000_up_on when v(up)=$&half rise=1 td=4.10n
meas tran m1000_up_off when v(up)=$&half fall=1 td=4.10n
meas tran m1000_upb_on when v(upb)=$&half fall=1 td=4.10n
meas tran m1000_upb_off when v(upb)=$&half rise=1 td=4.10n
meas tran m1000_dn_on when v(dn)=$&half rise=1 td=4.10n
meas tran m1000_dn_off when v(dn)=$&half fall=1 td=4.10n
meas tran m1000_dnb_on when v(dnb)=$&half fall=1 td=4.10n
meas tran m1000_dnb_off when v(dnb)=$&half rise=1 td=4.10n
meas tran m1000_hold_fall when v(hold)=$&half fall=1 td=4.10n
meas tran m1000_hold_rise when v(hold)=$&half rise=1 td=4.10n
meas tran m1000_inphase_v find v(inphase) at=7.20n
meas tran m1000_inphase_late_v find v(inphase) at=9.18n
let m1000_up_width_ps = (m1000_up_off - m1000_up_on) * ps
let m1000_dn_width_ps = (m1000_dn_off - m1000_dn_on) * ps
let m1000_first_on = min(min(m1000_up_on, m1000_upb_on), min(m1000_dn_on, m1000_dnb_on))
let m1000_last_off = max(max(m1000_up_off, m1000_upb_off), max(m1000_dn_off, m1000_dnb_off))
let m1000_hold_lead_ps = (m1000_first_on - m1000_hold_fall) * ps
let m1000_hold_lag_ps = (m1000_hold_rise - m1000_last_off) * ps
let m1000_skew_on_ps = max(abs(m1000_up_on - m1000_upb_on), abs(m1000_dn_on - m1000_dnb_on)) * ps
let m1000_skew_off_ps = max(abs(m1000_up_off - m1000_upb_off), abs(m1000_dn_off - m1000_dnb_off)) * ps
let m1000_inphase = m1000_inphase_v gt half
let m1000_inphase_late = m1000_inphase_late_v gt half
print m1000_up_width_ps m1000_dn_width_ps m1000_hold_lead_ps m1000_hold_lag_ps m1000_skew_on_ps m1000_skew_off_ps m1000_inphase m1000_inphase_late
let inphase_misses = inphase_misses + (m1000_inphase ne 0) + (m1000_inphase_late ne 0)

* Feedback edge +300 ps from the reference, rst held
alterparam fb_delay=300p
alterparam rst_level=1
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran rp300_up_max max v(up) from=4.10n to=7.20n
meas tran rp300_dn_max max v(dn) from=4.10n to=7.20n
meas tran rp300_hold_min min v(hold) from=4.10n to=7.20n
let rp300_up_max_mv = rp300_up_max * mv
let rp300_dn_max_mv = rp300_dn_max * mv
let rp300_hold_min_mv = rp300_hold_min * mv
print rp300_up_max_mv rp300_dn_max_mv rp300_hold_min_mv

* Feedback edge -300 ps from the reference, rst held
alterparam fb_delay=-300p
alterparam rst_level=1
reset
tran 2p 9.3n 0 2p uic
let half = 0.5 * v(vdd)[0]
meas tran rm300_up_max max v(up) from=4.10n to=7.20n
meas tran rm300_dn_max max v(dn) from=4.10n to=7.20n
meas tran rm300_hold_min min v(hold) from=4.10n to=7.20n
let rm300_up_max_mv = rm300_up_max * mv
let rm300_dn_max_mv = rm300_dn_max * mv
let rm300_hold_min_mv = rm300_hold_min * mv
print rm300_up_max_mv rm300_dn_max_mv rm300_hold_min_mv

* Summary
print inphase_misses

* Print the run's time for the cost table. ngspice 45 gives its elapsed (wall)
* time under this name, not its CPU time.
rusage totalcputime
.endc
.end
