Regulator load step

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
* load is used at every corner. No row reads this bench: its figures are the
* datasheet's, and the reg bench loads the regulator with the corner's own ring.
.param iring=2.10m gring=20m vring=0.45 cring=0.45p istep=0.3m

* Supplies and bias
vsup vdd 0 {vdd}
vcm vcm 0 0.45
ibias4 vdd ibr4 20u
ven en 0 {vdd}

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
let vreg_v = v(vreg4)
print vreg_v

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
