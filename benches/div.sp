* Divider ratios, restart latency and release runts at 4.95 GHz
.param fin=4.95g
.param tin={1/fin}
.param nval=10
.param trel={3.75*tin}
.param after=32
.param tstop={trel + after*tin}

* supply ramp and divide ratio
vsup vdd 0 pwl(0 0 100p {vdd})
vn0 n0 0 {vdd*(floor(nval/1) - 2*floor(nval/2))}
vn1 n1 0 {vdd*(floor(nval/2) - 2*floor(nval/4))}
vn2 n2 0 {vdd*(floor(nval/4) - 2*floor(nval/8))}
vn3 n3 0 {vdd*(floor(nval/8) - 2*floor(nval/16))}
vn4 n4 0 {vdd*(floor(nval/16) - 2*floor(nval/32))}

* clock driver, two inverters after a 15 ps pulse
* The first edge is set off the step grid, and the step is kept below 3 ps, because a 4 ps step stopped
* at ff with a time step of 1e-24 s at the first inverter.
vsrc src 0 pulse(0 {vdd} {tin/4 + 1.3p} 15p 15p {tin/2-15p} {tin})
Ndp1 srcb src vdd vdd pmos_lvt nfin=4 l=21n
Ndn1 srcb src 0 0 nmos_lvt nfin=4 l=21n
Ndp2 ck srcb vdd vdd pmos_lvt nfin=8 l=21n
Ndn2 ck srcb 0 0 nmos_lvt nfin=8 l=21n

* restart through one inverter, released between clock edges or at a swept phase
vrel relb 0 pwl(0 {vdd} {trel} {vdd} {trel+15p} 0)
Nrp rstb relb vdd vdd pmos_lvt nfin=2 l=21n
Nrn rstb relb 0 0 nmos_lvt nfin=2 l=21n

xdiv ck n0 n1 n2 n3 n4 rstb fb vdd 0 divn

* detector input as the load
Nlp fbl fb vdd vdd pmos_lvt nfin=2 l=21n
Nln fbl fb 0 0 nmos_lvt nfin=2 l=21n

* wire loads on the nets between the driver, the restart inverter, the
* counter and its load (the counter's own ports carry the cell's)
Cw_srcb srcb 0 {cwire}
Cw_ck ck 0 {cwire}
Cw_rstb rstb 0 {cwire}
Cw_fb fb 0 {cwire}
Cw_fbl fbl 0 {cwire}

.options method=trap klu
.tran {tin/80} {tstop} uic

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let fin = 4.95e9
alterparam fin = $&fin
let half = 0
let ratio_errors = 0
let latency_errors = 0
let latency_offset_min = 99
let latency_offset_max = -99
let fb_high_min = 99
let fb_held_max = 0
let coarse = 12
let fine = 8
let first = vector(13)
let tcycle = 1/fin
let trel_sweep = 0
let jump = 0
let jump_ps = 0
let k = 0
let j = 0
let nn = 10
while nn le 18
  alterparam nval = $&nn
  let after = 3*nn + 2
  alterparam after = $&after
  reset
  run
  let half = vdd[length(vdd) - 1]/2
  let period = 1/fin
  let trel = 3.75*period
  let tstart = 2*period
  let miss = 0
  let p1 = -1
  let p2 = -1

  * first clock edge after the release, and the held level of fb
  let tck = -1
  meas tran tck when v(ck)=$&half rise=1 td=$&trel
  let held = -1
  meas tran held max v(fb) from=$&tstart to=$&trel

  * fb edges after the release
  let tr1 = -1
  let tr2 = -1
  let tr3 = -1
  let tf1 = -1
  meas tran tr1 when v(fb)=$&half rise=1 td=$&trel
  meas tran tr2 when v(fb)=$&half rise=2 td=$&trel
  meas tran tr3 when v(fb)=$&half rise=3 td=$&trel
  meas tran tf1 when v(fb)=$&half fall=1 td=$&tr1
  if tck lt 0 | held lt 0 | tr1 lt 0 | tr2 lt 0 | tr3 lt 0 | tf1 lt 0
    let miss = 1
    let latency = -1
    let high = 0
  else
    let latency = floor((tr1 - tck)/period) + 1
    let high = (tf1 - tr1)/period
    let p1 = floor((tr2 - tr1)/period + 0.5)
    let p2 = floor((tr3 - tr2)/period + 0.5)
    if p1 ne nn | p2 ne nn
      let miss = 1
    end
    if held gt half
      let miss = 1
    end
    if held gt fb_held_max
      let fb_held_max = held
    end
  end
  echo "N $&nn: periods $&p1 $&p2, latency $&latency, high $&high cycles"
  let ratio_errors = ratio_errors + miss
  if latency ne nn
    let latency_errors = latency_errors + 1
  end
  if latency - nn lt latency_offset_min
    let latency_offset_min = latency - nn
  end
  if latency - nn gt latency_offset_max
    let latency_offset_max = latency - nn
  end
  if high lt fb_high_min
    let fb_high_min = high
  end
  let nn = nn + 1
end
let fb_held_max_mv = 1000*fb_held_max
echo "ratio_errors = $&ratio_errors"
echo "latency_errors = $&latency_errors"
echo "latency_offset_min = $&latency_offset_min"
echo "latency_offset_max = $&latency_offset_max"
echo "fb_high_min_cycles = $&fb_high_min"
echo "fb_held_max_mv = $&fb_held_max_mv"

* Release rstb at every phase of one clock period, with a finer sweep across
* the phases where the clock edge that takes the release changes, because a
* runt can only arise there. Each run's waveforms go to a file that the
* runt count reads. Each run lasts N + 8 cycles after the release, which holds the
* first true fb pulse for a latency of up to N + 6.
foreach nsweep 10 18
  alterparam nval = $nsweep
  let after = $nsweep + 8
  alterparam after = $&after
  let k = 0
  while k le coarse
    let trel_sweep = 3.25*tcycle + k*tcycle/coarse
    alterparam trel = $&trel_sweep
    reset
    run
    let tr1 = -1
    meas tran tr1 when v(fb)=$&half rise=1 td=$&trel_sweep
    let first[k] = tr1
    if k lt coarse
      wrdata release_n{$nsweep}_p{$&k}.dat v(ck) v(fb) v(rstb)
    end
    let k = k + 1
  end

  * Find where the first fb edge moves by a whole clock cycle
  let jump = coarse
  let k = 1
  while k le coarse
    if first[k] - first[k - 1] gt tcycle/2
      let jump = k
    end
    let k = k + 1
  end
  let j = 1
  while j le fine
    let trel_sweep = 3.25*tcycle + (jump - 1 + j/(fine + 1))*tcycle/coarse
    alterparam trel = $&trel_sweep
    reset
    run
    let k = coarse + j - 1
    wrdata release_n{$nsweep}_p{$&k}.dat v(ck) v(fb) v(rstb)
    let j = j + 1
  end
  let jump_ps = 1e12*(jump - 0.5)*tcycle/coarse
  echo "N $nsweep: release swept over $&coarse phases and $&fine more about the take-over $&jump_ps ps into the sweep"
end

* Print the run's time for the cost table. ngspice 45 gives its elapsed (wall)
* time under this name, not its CPU time.
rusage totalcputime
.endc
.end
