Sign-off run over CI's time
===========================

What failed
-----------
The whole sign-off (``signoff run signoff/puttick.toml``) did not end within
CI's 120 minutes on 8 cores. The run before it had taken 75 minutes, and the
model bench then failed early at ss and ff. Once the model bench ran to its end
at every corner, it ran six times a run (three corners, and again for the pump
DAC fault), and the sum of the benches' work no longer fitted.

A CI run of the same commit on a host shared with other work showed where
the time went (elapsed seconds of every ngspice run, by bench, summed): osc
34,000, agree 19,700 before its step runs had ended, model 18,400, inlock
18,200, settle 11,400 before its loop had ended, pfdcp 10,700, div 3,900, and
the other benches 2,100. One run of that host's loop decks took 4.1 times its
CPU time.

Cause
-----
Three things. The settle bench's closed loop cost 4.4 CPU seconds per
simulated ns, because the fitted ring drove the transistor converter at 4 GHz
and the divider counted its edges as digital events, so ngspice stepped at
every ring edge. It runs 360 to 720 ns after release, it starts only after
about 20 other bench runs have ended, and the faults start only after it, so
it set the run's length. The agree bench measured every band at all five
tuning points although it locks at N = 16 alone. The osc bench measured every
band at ``vi`` = ``vcm`` too, which no row reads.

Fix
---
The ring, converter and divider of the fitted loop decks work in the phase
domain (Simulator speed, Fitted models in the phase domain), which halves the
cost of a settle or agree run at the same 5 ps step. agree measures the presets
only in the bands that calibration counts at N = 16, and their neighbours.
osc measures ``vi`` = ``vcm`` only in ``make osc-plot``. inlock runs its three
cases side by side, because they end its longest chain.

A whole run after these changes (commit e94a485, on 8 cores) took 111
minutes, 91 for the spec checks and 20 for the faults. It still put settle's
loop at 3.6 to 4.6 CPU seconds a ns, because it shared the cores
with agree, inlock, pfdcp and the logic bench, and settle at ss runs 720 ns.
The same run showed pfdcp stopped by its 30-minute time-out at every corner
(20 seeds and two more cases, two at a time, beside the osc, model and
inlock runs), as agree had been by its 45 minutes in the run before. Each
command bench therefore sets its own scheduling priority
(``spice.lower_priority``): settle and pfdcp keep the default, agree runs 3
below it and every other command bench 8 below it, so that settle's loop
keeps a core and pfdcp ends in time. The deck benches that signoff runs
itself keep the default too. pfdcp's time-out is 45 minutes and agree's 60.
