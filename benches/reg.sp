Regulator bandwidth, supply rejection and load step

* Stand-in for the ring on vreg
* An oscillating ring draws a mean current from vreg that rises with vreg,
* and the regulator's loop crosses over far below the ring's frequency, so
* the ring is seen as that current with its incremental conductance, in
* parallel with the capacitance of its rails. The regulator with the ring in
* band 8 at tt (schematic, 2 ps transient, r2c on ckp and ckn) gave a mean
* current of 2.10 mA at vreg 0.450 V and 20 mA/V around it. Cring is the
* ring's capacitance on vreg in band 8 from .ac at its balanced operating
* point at tt, which leaves out the switching of its stages. The load is not
* scaled by rscale or cscale because it stands for transistors, and the same
* load is used at every corner.
.param iring=2.10m gring=20m vring=0.45 cring=0.45p istep=0.3m

* Supplies and bias
vsup vdd 0 {vdd}
vsupx vddx 0 {vdd} ac 1
vcm vcm 0 0.45
vcmx vcmx 0 0.45 ac 1
ibias1 vdd ibr1 20u
ibias2 vdd ibr2 20u
ibias4 vdd ibr4 20u
ven en 0 {vdd}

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
xbias3 en3 ibp3 ibi3 ibr3 vcm3 vlo3 vmid3 vhi3 vddx 0 bias
xlpf3 vp3 vx3 vi3 vcm3 vddx zero zero zero vlo3 vmid3 vhi3 vddx 0 lpf
xreg3 vp3 vi3 en3 ibr3 vreg3 vddx 0 reg
ven3 en3 0 {vdd}
vzero zero 0 0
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

* Load step of one band, about a tenth of the ring's current
xreg4 vcm vcm en ibr4 vreg4 vdd 0 reg
rring4 vreg4 0 {1/gring}
iring4 vreg4 0 {iring - gring*vring}
cring4 vreg4 0 {cring}
istep vreg4 0 pwl(0 0 20n 0 20.05n {istep})

.control
set num_threads=1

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

* Load step
tran 2p 60n
meas tran v_before find v(vreg4) at=19.9n
meas tran v_after find v(vreg4) at=59.9n
meas tran v_min min v(vreg4) from=20n to=60n
meas tran v_max max v(vreg4) from=30n to=60n
let droop_mv = (v_before - v_min) * 1000
let overshoot_pct = 100 * (v_max - v_after) / (v_before - v_min)
let dev = abs(v(vreg4) - v_after) / (v_before - v_min)
meas tran t_settle when dev=0.1 cross=last
let settle_ns = (t_settle - 20n) * 1e9
print droop_mv overshoot_pct settle_ns
.endc
.end
