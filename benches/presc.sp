* Prescaler ratio and recovery at 5 GHz
.param fin=5g
.param tin={1/fin}
.param a0=0
.param a1=1
.param a2=0
.param a3=1

vsup vdd 0 {vdd}

* clock driver, two inverters after a 15 ps pulse
* The first edge is set off the step grid, and the step is kept below 3 ps, because a 4 ps step stopped
* at ff with a time step of 1e-24 s at the first inverter.
vsrc src 0 pulse(0 {vdd} {tin/4 + 1.3p} 15p 15p {tin/2-15p} {tin})
Ndp1 srcb src vdd vdd pmos_lvt nfin=4 l=21n
Ndn1 srcb src 0 0 nmos_lvt nfin=4 l=21n
Ndp2 ck srcb vdd vdd pmos_lvt nfin=8 l=21n
Ndn2 ck srcb 0 0 nmos_lvt nfin=8 l=21n

xpre ck ck8 q0 q1 q2 q3 vdd 0 presc

* sampling flops and the counter clock as loads
Nl0p q0l q0 vdd vdd pmos_lvt nfin=2 l=21n
Nl0n q0l q0 0 0 nmos_lvt nfin=2 l=21n
Nl1p q1l q1 vdd vdd pmos_lvt nfin=2 l=21n
Nl1n q1l q1 0 0 nmos_lvt nfin=2 l=21n
Nl2p q2l q2 vdd vdd pmos_lvt nfin=2 l=21n
Nl2n q2l q2 0 0 nmos_lvt nfin=2 l=21n
Nl3p q3l q3 vdd vdd pmos_lvt nfin=2 l=21n
Nl3n q3l q3 0 0 nmos_lvt nfin=2 l=21n
Nl8p ck8l ck8 vdd vdd pmos_lvt nfin=4 l=21n
Nl8n ck8l ck8 0 0 nmos_lvt nfin=4 l=21n

* wire loads on the nets between the driver, the prescaler and its loads
* (the prescaler's own ports carry the cell's)
Cw_srcb srcb 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_q0 q0 0 {cwire}
Cw_q1 q1 0 {cwire}
Cw_q2 q2 0 {cwire}
Cw_q3 q3 0 {cwire}
Cw_ck8 ck8 0 {cwire}
Cw_q0l q0l 0 {cwire}
Cw_q1l q1l 0 {cwire}
Cw_q2l q2l 0 {cwire}
Cw_q3l q3l 0 {cwire}
Cck8l ck8l 0 1f

* start state on the stages and their buffers, second stages precharged so they hold it
.ic v(xpre.s0)={a0*vdd} v(xpre.s1)={a1*vdd} v(xpre.s2)={a2*vdd} v(xpre.s3)={a3*vdd}
.ic v(xpre.s0y)={vdd} v(xpre.s1y)={vdd} v(xpre.s2y)={vdd} v(xpre.s3y)={vdd}
.ic v(q0)={(1-a0)*vdd} v(q1)={(1-a1)*vdd} v(q2)={(1-a2)*vdd} v(q3)={(1-a3)*vdd} v(ck8)={(1-a3)*vdd}
.ic v(xpre.s0x)={a3*vdd} v(xpre.s1x)={(1-a0*min(1, a2 + a3))*vdd} v(xpre.s2x)={(1-a1)*vdd} v(xpre.s3x)={(1-a2)*vdd}

* inner nodes of the stacks and the driver, so the operating point needs no gmin stepping
.ic v(xpre.s0s)={vdd} v(xpre.s1s)={vdd} v(xpre.s2s)={vdd} v(xpre.s3s)={vdd} v(xpre.s1u)={vdd}
.ic v(xpre.s0m1)=0 v(xpre.s1m1)=0 v(xpre.s1m2)=0 v(xpre.s2m1)=0 v(xpre.s3m1)=0
.ic v(xpre.s0m2)=0 v(xpre.s1m3)=0 v(xpre.s2m2)=0 v(xpre.s3m2)=0
.ic v(ck)=0 v(srcb)={vdd}

.options method=trap klu itl1=1000 reltol=1e-4
.tran {tin/80} {48.5*tin}

.control
set num_threads=1
let fin = 5e9
let period = 1/fin
let half = 0
let p1 = 0
let p2 = 0
let p3 = 0
let tend = 48*period
let last_invalid = 0
alterparam fin = $&fin
let ratio = 8
let worst = 0
let recover_cycles = 0
let valid_start_misses = 0

* Johnson states Q0..Q3 as 8*Q0 + 4*Q1 + 2*Q2 + Q3, the eight invalid ones, then a valid one
foreach state 4 2 5 6 9 10 11 13 0
  let j0 = floor($state/8)
  let j1 = floor($state/4) - 2*floor($state/8)
  let j2 = floor($state/2) - 2*floor($state/4)
  let j3 = $state - 2*floor($state/2)
  * the stages invert in turn, so s1 and s3 hold Q1 and Q3 inverted
  let s0 = j0
  let s1 = 1 - j1
  let s2 = j2
  let s3 = 1 - j3
  alterparam a0 = $&s0
  alterparam a1 = $&s1
  alterparam a2 = $&s2
  alterparam a3 = $&s3
  reset
  run
  let half = v(vdd)[0]/2

  * last three ck8 periods in input cycles
  let r3 = -1
  let r4 = -1
  let r5 = -1
  let r6 = -1
  meas tran r3 when v(ck8)=$&half rise=3
  meas tran r4 when v(ck8)=$&half rise=4
  meas tran r5 when v(ck8)=$&half rise=5
  meas tran r6 when v(ck8)=$&half rise=6
  if r3 lt 0 | r4 lt 0 | r5 lt 0 | r6 lt 0
    let p1 = 0
    let p2 = 0
    let p3 = 0
  else
    let p1 = floor((r4 - r3)/period + 0.5)
    let p2 = floor((r5 - r4)/period + 0.5)
    let p3 = floor((r6 - r5)/period + 0.5)
  end
  if abs(p1 - 8) gt worst
    let worst = abs(p1 - 8)
    let ratio = p1
  end
  if abs(p2 - 8) gt worst
    let worst = abs(p2 - 8)
    let ratio = p2
  end
  if abs(p3 - 8) gt worst
    let worst = abs(p3 - 8)
    let ratio = p3
  end

  * last time the state was invalid, with fewer than two neighbours differing
  * The first two points are marked invalid so that a valid start still gives a falling edge.
  let qb0 = v(q0) gt half
  let qb1 = v(q1) gt half
  let qb2 = v(q2) gt half
  let qb3 = v(q3) gt half
  let invalid = (abs(qb0 - qb1) + abs(qb1 - qb2) + abs(qb2 - qb3)) lt 2
  let invalid[0] = 1
  let invalid[1] = 1
  let tlast = -1
  let invalid_end = 1
  meas tran invalid_end find invalid at=$&tend
  meas tran tlast when invalid=0.5 fall=last
  if invalid_end gt 0.5
    let last_invalid = 99
  else
    if tlast lt 0
      let last_invalid = 0
    else
      let last_invalid = floor((tlast - period/4)/period) + 1
    end
  end
  echo "state $state: ck8 periods $&p1 $&p2 $&p3, valid after $&last_invalid input edges"
  if $state = 0
    let valid_start_misses = last_invalid
  else
    if last_invalid gt recover_cycles
      let recover_cycles = last_invalid
    end
  end
end
echo "ratio = $&ratio"
echo "recover_cycles = $&recover_cycles"
echo "valid_start_misses = $&valid_start_misses"

* Print the run's time for the cost table. ngspice 45 gives its elapsed (wall)
* time under this name, not its CPU time.
rusage totalcputime
.endc
.end
