bias currents, vcm, presets and start-up
* vdd ramps from 0 in 100 ns with en high. The loop filter loads vcm and an
* ideal current stands in for the proportional pump. en falls at 2000 ns and
* rises again at 2200 ns. x2 holds its outputs 0.35 V below vdd.

.options method=trap

* Supply ramp, and en through 1 kOhm as the loop decks drive it
vsup vdd 0 pwl(0 0 100n {vdd})
vmdd vdd vddb 0
ven en_s 0 pwl(0 0 100n {vdd} 2000n {vdd} 2000.02n 0 2200n 0 2200.02n {vdd})
Ren en_s en 1k
vzero zero 0 0

* Time points every 0.5 ps for the first 200 ps of the restart
* At -40 C the step that ngspice chose across the rising edge of en left
* Newton's iteration with no convergent step, and the run stopped there. The
* source carries no signal and only places these time points.
vgrid grid 0 pulse(0 0 2200n 0.5p 0.5p 0.5p 2p 100)

* Bias with its consumers' diodes
x1 en ibp ibi ibr vcm vpre_lo vpre_mid vpre_hi 0 0 vddb vddb vddb 0 bias
vmp ibp ibpl 0
vmi ibi ibil 0
vmr ibr ibrl 0
Nlpa lpa ibpl 0 0 nmos_lvt nfin=32 l=42n
Nlpb lpb ibpl lpa 0 nmos_lvt nfin=32 l=42n
Nlpc lpc ibpl lpb 0 nmos_lvt nfin=32 l=42n
Nlpd ibpl ibpl lpc 0 nmos_lvt nfin=32 l=42n
Nli ibil ibil 0 0 nmos_lvt nfin=32 l=42n
Nlr ibrl ibrl 0 0 nmos_lvt nfin=8 l=42n
C_lpa lpa 0 {cwire}
C_lpb lpb 0 {cwire}
C_lpc lpc 0 {cwire}

* Output headroom, 0.35 V below vdd
x2 en ibp2 ibi2 ibr2 vcm2 vlo2 vmid2 vhi2 0 0 vdd vdd vdd 0 bias
vcp ibp2 0 pwl(0 0 100n {vdd-0.35})
vci ibi2 0 pwl(0 0 100n {vdd-0.35})
vcr ibr2 0 pwl(0 0 100n {vdd-0.35})

* Loop filter on vcm, pump current into vp: 2 uA from 1500 ns, then 32 uA for 100 ps every 4 ns
x3 vp vcm vi vcm vdd zero zero zero vpre_lo vpre_mid vpre_hi vdd 0 lpf
ipdc 0 vp pwl(0 0 1500n 0 1501n 2u 1700n 2u 1701n 0)
ippulse 0 vp pulse(0 32u 1700n 20p 20p 80p 4n 50)

.tran 20p 2500n
.control
run
set wr_singlescale
set wr_vecnames
wrdata bias_waves.dat v(vcm) v(vpre_lo) v(vpre_mid) v(vpre_hi) i(vmp) i(vmi) i(vmr) i(vmdd) v(en) v(x1.vf) v(x1.x)

* Settled values
meas tran ibp_a find i(vmp) at=1450n
meas tran ibi_a find i(vmi) at=1450n
meas tran ibr_a find i(vmr) at=1450n
meas tran ibp_h find i(vcp) at=1450n
meas tran ibi_h find i(vci) at=1450n
meas tran ibr_h find i(vcr) at=1450n
meas tran vcm_v find v(vcm) at=1450n
meas tran lo_v find v(vpre_lo) at=1450n
meas tran mid_v find v(vpre_mid) at=1450n
meas tran hi_v find v(vpre_hi) at=1450n
meas tran gate_v find v(x1.s) at=1450n
meas tran idd find i(vmdd) at=1450n
meas tran vdd_v find v(vdd) at=1450n
let ibp_ua = ibp_a*1e6
let ibi_ua = ibi_a*1e6
let ibr_ua = ibr_a*1e6
let ibp_headroom_pct = (ibp_h/ibp_a - 1)*100
let ibi_headroom_pct = (ibi_h/ibi_a - 1)*100
let ibr_headroom_pct = (ibr_h/ibr_a - 1)*100
let vcm_mv = vcm_v*1e3
let vpre_lo_mv = lo_v*1e3
let vpre_mid_mv = mid_v*1e3
let vpre_hi_mv = hi_v*1e3
let preset_step_mv = (hi_v - lo_v)/2*1e3
let preset_span_mv = (hi_v - lo_v)*1e3
meas tran vf_v find v(x1.vf) at=1450n
meas tran x_v find v(x1.x) at=1450n
let filter_offset_mv = (vf_v - x_v)*1e3
let startup_gate_mv = gate_v*1e3
let power_uw = idd*vdd_v*1e6

* Start-up and restart, outputs within 1 % and vcm within 1 mV
let ep = abs(i(vmp)/ibp_a - 1)
let ev = abs(v(vcm) - vcm_v)
meas tran tp when ep=0.01 cross=last from=1n to=1450n
meas tran tv when ev=1m cross=last from=1n to=1450n
meas tran rp when ep=0.01 cross=last from=2201n to=2500n
meas tran rv when ev=1m cross=last from=2201n to=2500n
let startup_ns = max(tp, tv)*1e9
let restart_ns = (max(rp, rv) - 2200n)*1e9

* vcm under the pump current
meas tran vcm_dc find v(vcm) at=1690n
meas tran vcm_hi max v(vcm) from=1700n to=1900n
meas tran vcm_lo min v(vcm) from=1700n to=1900n
let vcm_load_mv = (vcm_dc - vcm_v)*1e3
let vcm_pulse_mv = max(abs(vcm_hi - vcm_v), abs(vcm_lo - vcm_v))*1e3

* Power-down
meas tran off_p find i(vmp) at=2150n
meas tran off_r find i(vmr) at=2150n
meas tran off_dd find i(vmdd) at=2150n
let off_na = off_dd*1e9
let off_ibp_na = off_p*1e9
let off_ibr_na = off_r*1e9

print ibp_ua ibi_ua ibr_ua ibp_headroom_pct ibi_headroom_pct ibr_headroom_pct
print vcm_mv vpre_lo_mv vpre_mid_mv vpre_hi_mv preset_step_mv preset_span_mv filter_offset_mv
print startup_ns restart_ns startup_gate_mv power_uw
print vcm_load_mv vcm_pulse_mv off_na off_ibp_na off_ibr_na
.endc
.end
