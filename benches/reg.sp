Regulator bandwidth, supply rejection and load step

* Stand-in for the ring on vreg. An oscillating ring draws its average
* current from vreg with a conductance of about I/vreg below its own
* frequency, and the regulator's loop crosses over far below 4 GHz, so the
* ring is seen as that conductance in parallel with the capacitance of its
* supply rails. Rring is vreg/I at 3 mA, the ring's share of the power
* budget at 4 GHz. Cring is a first estimate of the capacitance of the
* ring's rails and must be replaced by the value measured on the ring cell,
* together with its measured average current. The load is not scaled by
* rscale or cscale because it stands for transistors.
.param rring=150 cring=0.2p istep=0.3m

* Supplies and bias
vsup vdd 0 {vdd}
vsupx vddx 0 {vdd} ac 1
vcm vcm 0 0.45
vcmx vcmx 0 0.45 ac 1
ibias1 vdd ibr1 20u
ibias2 vdd ibr2 20u
ibias3 vddx ibr3 20u
ibias4 vdd ibr4 20u
ven en 0 {vdd}

* Integral path driven
xreg1 vcm vcmx en ibr1 vreg1 vdd 0 reg
rring1 vreg1 0 {rring}
cring1 vreg1 0 {cring}

* Proportional path driven
xreg2 vcmx vcm en ibr2 vreg2 vdd 0 reg
rring2 vreg2 0 {rring}
cring2 vreg2 0 {cring}

* Supply driven
xreg3 vcm vcm en ibr3 vreg3 vddx 0 reg
rring3 vreg3 0 {rring}
cring3 vreg3 0 {cring}

* Load step of one band, about a tenth of the ring's current
xreg4 vcm vcm en ibr4 vreg4 vdd 0 reg
rring4 vreg4 0 {rring}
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
