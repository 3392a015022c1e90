Regulator bandwidth and supply rejection, loaded by the corner's own ring

* Load on vreg
* An oscillating ring draws a mean current from vreg that rises with vreg,
* and the regulator's loop crosses over far below the ring's frequency, so
* the regulator sees the ring as that current with its incremental
* conductance, in parallel with its capacitance on vreg. The control section
* measures them at this corner on the ring of band 8 with r2c on its outputs,
* then gives every stand-in below those values. The stand-ins start from the
* typical corner's values.
.param iring=2.10m gring=20m vring=0.45 cring=0.45p

* Supplies and bias
vsup vdd 0 {vdd}
vsupx vddx 0 {vdd} ac 1
vcm vcm 0 0.45
vcmx vcmx 0 0.45 ac 1
ibias1 vdd ibr1 20u
ibias2 vdd ibr2 20u
ven en 0 {vdd}
vzero zero 0 0

* Ring of band 8 on a stepped vreg, for its load
* vreg steps by 10 mV at 9 ns, between the two windows that the mean current
* is taken over. The ring starts from a travelling edge.
vring vrm 0 dc 0.45 ac 1 pwl(0 0.45 9n 0.45 9.05n 0.46)
xringm vrm zero zero zero vdd ckpm cknm 0 ring
xr2cm ckpm cknm ckm vdd 0 r2c
Cw_vrm vrm 0 {cwire}
Cw_ckpm ckpm 0 {cwire}
Cw_cknm cknm 0 {cwire}
Cw_ckm ckm 0 {cwire}
.ic v(xringm.p1)=0 v(xringm.n1)=0.45 v(xringm.p2)=0.45 v(xringm.n2)=0
+ v(xringm.p3)=0 v(xringm.n3)=0.45 v(ckpm)=0.225 v(cknm)=0.225

* Integral path driven
xreg1 vcm vcmx en ibr1 vreg1 vdd 0 reg
rring1 vreg1 0 {1/gring}
iring1 vreg1 0 {iring - gring*vring}
cring1 vreg1 0 {cring}

* Proportional path driven
xreg2 vcmx vcm en ibr2 vreg2 vdd 0 reg
rring2 vreg2 0 {1/gring}
iring2 vreg2 0 {iring - gring*vring}
cring2 vreg2 0 {cring}

* Supply driven, with the bias cell and the filter on the same supply
* The filter holds vi on Ci (hold high), and R1 returns vp to the bias
* cell's own vcm, as in lock. Rvi only sets vi's DC level.
xbias3 en3 ibp3 ibi3 ibr3 vcm3 vlo3 vmid3 vhi3 0 0 vddx vddx vddx 0 bias
xlpf3 vp3 vx3 vi3 vcm3 vddx zero zero zero vlo3 vmid3 vhi3 vddx 0 lpf
xreg3 vp3 vi3 en3 ibr3 vreg3 vddx 0 reg
ven3 en3 0 {vdd}
Rvi vi3 vcm 1meg
Rvx vx3 vcm 1meg
Nlp3 ibp3 ibp3 0 0 nmos_lvt nfin=16 l=42n
Nli3 ibi3 ibi3 0 0 nmos_lvt nfin=32 l=42n
Cw_en3 en3 0 {cwire}
Cw_ibr3 ibr3 0 {cwire}
Cw_ibp3 ibp3 0 {cwire}
Cw_ibi3 ibi3 0 {cwire}
Cw_vcm3 vcm3 0 {cwire}
Cw_vp3 vp3 0 {cwire}
Cw_vi3 vi3 0 {cwire}
Cw_vx3 vx3 0 {cwire}
Cw_vlo3 vlo3 0 {cwire}
Cw_vmid3 vmid3 0 {cwire}
Cw_vhi3 vhi3 0 {cwire}
Cw_vreg3 vreg3 0 {cwire}
rring3 vreg3 0 {1/gring}
iring3 vreg3 0 {iring - gring*vring}
cring3 vreg3 0 {cring}

.control
set num_threads=1

* Measure the ring's mean current over ten whole cycles at each vreg
* A 3 ps maximum is 70 points a cycle of band 8 at ff (4.7 GHz). There it
* read the ring's current and frequency within 0.1 % and the loaded bandwidth
* within 0.3 % of a 2 ps maximum. A 4 ps maximum stopped without a message on
* the ff models at 0.7 V, so a run that ends early stops the bench before a
* figure is printed. chgtol=1e-17 doubled the time points of this ring.
tran 3p 15n
let tran_end = time[length(time) - 1]
if tran_end lt 14.99e-9
  echo "the ring's transient ended at $&tran_end s, not at 15 ns"
  quit
end
meas tran lo_start when v(ckpm)=0.2 rise=1 td=3n
meas tran lo_stop when v(ckpm)=0.2 rise=11 td=3n
meas tran hi_start when v(ckpm)=0.2 rise=1 td=10.5n
meas tran hi_stop when v(ckpm)=0.2 rise=11 td=10.5n
meas tran i_lo avg i(vring) from=$&lo_start to=$&lo_stop
meas tran i_hi avg i(vring) from=$&hi_start to=$&hi_stop
let ring_ma = -i_lo * 1000
let ring_ms = (i_lo - i_hi) / 0.01 * 1000
let ring_ghz = 10 / (lo_stop - lo_start) / 1e9
print ring_ma ring_ms ring_ghz

* Measure the ring's capacitance on vreg at its balanced operating point
ac lin 1 100meg 100meg
let ring_pf = abs(imag(i(vring))) / (2 * pi * 100meg) * 1e12
print ring_pf

* Load every regulator with that ring
setplot tran1
let c_load = ac1.ring_pf * 1e-12
let g_load = ring_ms / 1000
let r_load = 1 / g_load
let i_load = ring_ma / 1000 - g_load * 0.45
alter rring1 = $&r_load
alter rring2 = $&r_load
alter rring3 = $&r_load
alter iring1 dc = $&i_load
alter iring2 dc = $&i_load
alter iring3 dc = $&i_load
alter cring1 = $&c_load
alter cring2 = $&c_load
alter cring3 = $&c_load

* Operating point
op
let vreg_v = v(vreg1)
print vreg_v

* Small-signal responses
ac dec 50 10k 10g
meas ac gain_i find vr(vreg1) at=100k
meas ac gain_p find vr(vreg2) at=100k
let norm = vm(vreg1) / vm(vreg1)[0]
meas ac bw when norm=0.7071 fall=1
let bw_mhz = bw / 1e6
let rej = -db(vreg3)
meas ac psr_db find rej at=10meg
print gain_i gain_p bw_mhz psr_db

* Print the run's time for the cost table. ngspice 45 gives its elapsed (wall)
* time under this name, not its CPU time.
rusage totalcputime
.endc
.end
