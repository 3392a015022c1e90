preset tap step from vpre_lo, bias and lpf on transistors
* Each stage has its own bias cell, because Ci's charge kicks the string that
* the tap hangs from. The stages hold vi at vpre_lo and then select their tap
* with psel 01 (tap 16 with psel 10, vpre_hi), as the sequencer does once it
* knows the tap. The last stage repeats the old order's worst step, vpre_hi to
* tap 0.

.subckt drive in out vdd vss
Nn1 mid in vss vss nmos_lvt nfin=1 l=21n
Np1 mid in vdd vdd pmos_lvt nfin=1 l=21n
Nn2 out mid vss vss nmos_lvt nfin=2 l=21n
Np2 out mid vdd vdd pmos_lvt nfin=2 l=21n
C1 mid 0 {cwire}
.ends

.subckt stage psel0 psel1 ptap0 ptap1 ptap2 ptap3 vi vtap en vdd
xbias en ibp ibi ibr vcm vpre_lo vtap vpre_hi ptap0 ptap1 ptap2 ptap3 vdd 0 bias
Nlp ibp ibp 0 0 nmos_lvt nfin=4 l=42n
Nli ibi ibi 0 0 nmos_lvt nfin=1 l=42n
Nlr ibr ibr 0 0 nmos_lvt nfin=10 l=42n
xlpf vp vcm vi vcm vdd vdd psel0 psel1 vpre_lo vtap vpre_hi vdd 0 lpf
C_ibp ibp 0 {cwire}
C_ibi ibi 0 {cwire}
C_ibr ibr 0 {cwire}
C_vcm vcm 0 {cwire}
C_vp vp 0 {cwire}
C_vpre_lo vpre_lo 0 {cwire}
C_vpre_hi vpre_hi 0 {cwire}
.ends

* The kit's charges pass the truncation test only with a small chgtol. With
* the default, the first select edge stops the run on a step too small.
.options method=trap itl1=1000 chgtol=1e-17 trtol=2
.param t_select=300n

* Supply, enable and static select levels
vsup vdd 0 {vdd}
ven en_s 0 {vdd}
xen en_s en vdd 0 drive
vzero zero_s 0 0
xzero zero_s zero vdd 0 drive
vone one_s 0 {vdd}
xone one_s one vdd 0 drive

* Select edges: psel0 rises, and ptap moves from tap 12 to the stage's tap
vrise rise_s 0 pwl(0 0 {t_select} 0 {t_select+20p} {vdd})
xrise rise_s rise vdd 0 drive
vfall fall_s 0 pwl(0 {vdd} {t_select} {vdd} {t_select+20p} 0)
xfall fall_s fall vdd 0 drive

* Taps 0 (0000), 8 (1000 in ptap3..0), 12 (1100) and 15 (1111) at psel 01
x0 rise zero zero zero fall fall vi0 vt0 en vdd stage
x8 rise zero zero zero fall one vi8 vt8 en vdd stage
x12 rise zero zero zero one one vi12 vt12 en vdd stage
x15 rise zero rise rise one one vi15 vt15 en vdd stage
* Tap 16, vpre_hi through psel 10
x16 zero rise zero zero one one vi16 vt16 en vdd stage
* Old order: vpre_hi (psel 10) to tap 0
xold rise fall zero zero fall fall viold vtold en vdd stage

* A 200 ps maximum step, because vi settles with tens of nanoseconds and
* only the select edges switch
.tran 100p 1000n 0 200p
.control

* Operating point from a power-on, as the lpf bench takes it
optran 1 1 1 100p 500n 100n
run
set wr_singlescale
set wr_vecnames
wrdata tap_step_waves.dat v(vi0) v(vi8) v(vi12) v(vi15) v(vi16) v(viold) v(vt0) v(vt8) v(vt12) v(vt15)

* Error at release, the tap's settled voltage less vi. The preset switch opens
* 32.5 reference cycles after the select, at the falling edge after rstb.
let t_rel = 300n + 130n
let t_end = 999n
foreach tap 0 8 12 15 16 old
  meas tran start_$tap find v(vi$tap) at=299n
  meas tran final_$tap find v(vi$tap) at=$&t_end
  meas tran at_$tap find v(vi$tap) at=$&t_rel
  let error_$tap = (final_$tap - at_$tap)*1e3
  let step_$tap = (final_$tap - start_$tap)*1e3
end
meas tran lo_v find v(vi8) at=299n
meas tran hi_v find v(vi16) at=999n
let half_tap_mv = (hi_v - lo_v)/16*1e3
print step_0 step_8 step_12 step_15 step_16 step_old
print error_0 error_8 error_12 error_15 error_16 error_old half_tap_mv
.endc
.end
