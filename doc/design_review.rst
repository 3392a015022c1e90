Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
each working concrete cases through it to break it. A second review of the
plan and the specification added DR-11 to DR-15, and a review of the first
loop on transistors added DR-16 to DR-22, a review of the logic, the
loop model and the corners added DR-23 to DR-28, a review of their
repairs added DR-29 to DR-31, and a review of the built specification
(the flow, the wire-load report, the holdover run and the datasheet) added
DR-32 to DR-36. Every finding up to DR-22 has been folded into the design;
DR-23 to DR-36 are marked where they are not yet. A finding is closed only by the test or run named in
its last column. Where that part is not built yet, the finding is marked not
yet covered and the part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 36 30 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - fatal
     - A 6.5 MHz crossover with the zero at fc/5, the ripple pole at 5 fc, a
       100 MHz regulator pole and the half-period delay gives a closed-loop
       bandwidth of 11.3 to 11.8 MHz, over the 10.4 MHz limit, because those
       lags raise the bandwidth to about 1.7 times the crossover.
     - Crossover of 4.8 MHz taken from the whole L(s), bandwidth read from the
       closed loop, calibration holds the gain within +-20 %.
     - bandwidth_low, bandwidth_high and phase_margin from the model bench
       over every corner and N, and the model's test against a second-order
       loop with a closed form (``tests/test_loop.py``).
   * - DR-2
     - fatal
     - At N = 16 a one-sided band decision picks a band that cannot reach
       4.0 GHz, so ``vi`` rails and lock never comes. Bands of 8 % cannot
       hold a step plus two counts.
     - Bands of 14 % or more, nearest-band decision on ring-cycle counts, one
       band move during calibration, out-of-band codes only after the end
       bands are counted at their extreme presets.
     - The osc bench's ``span_min_pct`` and band_overlap at every corner and
       temperature, cold_start over every N in the model bench, and the
       logic bench's cold starts with targets across band boundaries.
   * - DR-3
     - serious
     - Binary-weighted loads give equal period steps, from 4.4 % at the
       bottom to 11.7 % at the top, leaving gaps in the top bands.
     - A decoder grades the ring's loads so each band step is about the same
       frequency ratio.
     - band_overlap (osc bench) at every corner and temperature.
   * - DR-4
     - serious
     - At N = 10 a 64-cycle ``ck8`` count resolves the gain to +32 % or
       -18 %, which fails bandwidth_high.
     - The prescaler's Johnson state is sampled with the ``ck8`` count, so
       counts resolve one ring cycle.
     - The bandwidth rows at every N from 10 to 18 (model bench), and the
       logic bench's count against known ring frequencies (``test_freqmon``,
       within 0.02 %).
   * - DR-5
     - serious
     - With ``rstb`` holding the divider, the first reference edge latches UP,
       both pumps load the presets and the loop starts a whole period off.
     - ``pfd`` has ``rst``, held by ``pfdrst`` and released with ``preset``
       and ``rstb`` at one reference edge; ``vp`` is not forced.
     - settle (starts from the presets through that release, lock_typical),
       the pfd bench's rows pfd_reset_up and pfd_reset_down, and the pfdcp
       bench's case with ``rst`` held (charge per cycle printed).
   * - DR-6
     - serious
     - A ring stuck 1.6 % low counts within one of 4N, so a count-only
       detector raises lock while the loop slips cycles.
     - ``inphase`` from the detector; lock needs 64 in-phase cycles and two
       counts within one ring cycle of 32 N.
     - false_lock in the logic bench (N = 10, band cut 1.6 % short either
       way).
   * - DR-7
     - serious
     - When the reference stops, DN sticks on and ``vreg`` collapses, and
       ``ref_dead`` could not be read.
     - Registers on ``pclk``, ``ref_dead`` holds the detector reset
       (holdover), the sequencer restarts when the reference returns, the
       model steps in time.
     - selftest_deadref in the logic bench, with the flag read over
       ``pclk``, and ``make holdover``, the loop on transistors at tt with
       the reference stopped and returned (Holdover).
   * - DR-8
     - serious
     - A microsecond of closed loop on transistors costs about 40 minutes of
       CPU, so the longest benches break CI's time.
     - A CPU budget per bench, agree started in lock, the cost per evaluation
       measured on the first ring run.
     - The measured record in Simulator speed, and CI's wall time. settle runs
       the ring and dividers behavioural, fitted at the corner, as that
       record requires.
   * - DR-9
     - minor
     - inlock started at zero phase error builds only a few ps of the static
       offset in 40 ns, so the spur misses its largest term.
     - inlock finds its own static offset first and starts there.
     - inlock (``static_offset_ps``, ref_spur).
   * - DR-10
     - minor
     - The power split left out the pass device's dropout.
     - Budget of 4.0 mW.
     - power (inlock).
   * - DR-11
     - serious
     - ``presc`` has no reset, and a plain Johnson counter that powers up in
       an invalid state (0100) cycles through the eight invalid states for
       ever with ``ck8`` at 3/8 of the input rate, so every count is wrong.
     - The first stage's input corrects every invalid state into the valid
       cycle within five input cycles.
     - prescaler_ratio and presc_recover: the presc bench starts from every
       invalid state at every corner.
   * - DR-12
     - serious
     - With weak coupling between the phases, the ring can power up with both
       phases of each stage equal, a stable latch, so there is no ``ck8``
       and calibration fails.
     - The cross-coupled inverters are as strong as the main ones, which
       makes the equal-phase state unstable.
     - ring_start and ring_latch: the osc bench starts the ring from that
       state with mismatch at every corner and temperature.
   * - DR-13
     - serious
     - The Gray count of ``ck8`` changes later than the Johnson state, so a
       reference edge in that gap reads 8 ring cycles low, about one
       calibration in ten, and the loop gain moves by 18 %.
     - Rule for ``freqmon``: keep a second coarse count on the falling edge
       of ``ck8`` and let the sampled Johnson state select the stable one.
     - The logic bench's counter test with ``ck8`` delayed by 0 to 3 ring
       cycles and the reference phase swept (every window within one ring
       cycle).
   * - DR-14
     - serious
     - An early feedback edge is reset by the reference edge before the
       sample 150 ps after it, so ``inphase`` is high at any early error and
       lock can be raised 1 ns off.
     - ``pfd`` also samples the pumps after each feedback edge, and
       ``inphase`` needs both samples to find them off.
     - pfd_inphase: the pfd bench at 0, +-30, +-300 and +-1000 ps, both
       signs, and false_lock in the logic bench with steady errors of 1 ns
       early and late.
   * - DR-15
     - serious
     - ``vp`` returns to ``vcm`` in lock, so ``vreg`` spans only 0.375 to
       0.50 V, while an oscillator bench that moves ``vp`` too flatters the
       range rows by 0.5 to 1 GHz.
     - The ``vreg`` target is 0.375 to 0.50 V, and the osc bench holds ``vp``
       at ``vcm`` and sweeps only ``vi`` over 0.3 to 0.55 V.
     - range_low, range_high and band_overlap as the osc bench measures them.
   * - DR-16
     - fatal
     - ``vcm`` was the supply divider copied by a small driver with no
       filtering. At ss 125 C it carried 137 to 49 nV/rtHz from 0.1 to
       31.6 MHz, which through R1 and the measured Kv gives 18 to 31 ps of
       jitter, and the reg bench fed ``vp`` and ``vi`` from an ideal source.
     - The core's output is filtered near 10 kHz (8 MOhm, 2 pF, pre-charged
       at start-up) before the ``vcm`` driver, whose pair is larger. The reg
       bench's supply case runs through the bias cell's own ``vcm``.
     - ``.noise`` of ``vcm`` at ss (35, 11, 6.3 and 3.7 nV/rtHz at 0.1, 1, 10
       and 31.6 MHz, schematic), the jitter by source in the model bench at
       ss, and psr_stretch from the reg bench through the bias cell.
   * - DR-17
     - serious
     - At 15 to 25 GHz/V every nanovolt on ``vreg`` counts. The regulator's
       own 15 nV/rtHz and R1's thermal noise alone used most of the 5 ps.
     - Jitter is accounted by source from the ISF and ``.noise``. The
       regulator's pairs and mirror run at four times the current and gm,
       which halves its output noise. The ring's gain is not lowered yet.
     - jitter (model bench at ss, by source) and ``doc/phase_noise.png``.
       The row stays open while the estimate exceeds 5 ps.
   * - DR-18
     - serious
     - The filter was still sized for 10 GHz/V, so the pump code landed at
       5 to 9 of 31 and rounding alone moved the loop gain by 6 to 10 %.
     - R1 = 1.5 kOhm, Cp = 4.4 pF, Ci = 3.4 pF with the 2 uA code unit, so
       calibration lands near code 16 at N = 16.
     - bandwidth_low, bandwidth_high and phase_margin from the model bench
       at every corner and N, with the code that calibration picks.
   * - DR-19
     - serious
     - The counts measured Kv times a preset span that came from mirror
       chains separate from Ip and R, and one-fin mirrors gave about 50 %
       sigma of loop gain after calibration.
     - The preset span is 20 code units of current through replicas of R1,
       from the same V/R core as Ip. Every mirror in the bias and
       proportional pump is a stack of four 42 nm devices, and no one-fin
       device carries a current.
     - bandwidth and phase-margin rows taken as the worst of 20 fixed
       mismatch seeds of the pumps and bias (model bench). A 20-seed run of
       bias and ``cp_prop`` at tt gave 5.3 % sigma of Ip*R over the span.
   * - DR-20
     - serious
     - ``rstb`` and ``pfdrst`` were released together, and a release just
       before a ``ck`` edge gave a runt on ``fb`` that the detector could
       take as a feedback edge.
     - The sequencer releases ``rstb`` at a reference rising edge and
       ``pfdrst`` with ``preset`` at the next falling edge. ``divn`` takes
       ``rstb`` through a two-flop synchroniser on ``ck``.
     - div_runts: the div bench's release sweep over one ``ck`` period at
       N = 10 and 18 at every corner (4, 8 and 2 runts at tt, ss and ff
       before the synchroniser, none after).
   * - DR-21
     - serious
     - In ``cp_int`` UP and DN differed by about 31 % sigma and were both on
       for the detector's 55 ps reset, which gave about 38 ps of static
       phase error at the worst of 20 seeds.
     - Each integral pump reaches ``vx`` only while it is on alone, so both
       currents go to the dummy during the reset. No one-fin device carries
       the pump current.
     - static_phase from the pfdcp bench over 20 fixed seeds at every
       corner.
   * - DR-22
     - serious
     - settle passed at tt because band 10 landed within 0.01 % of 4.0 GHz.
       A band half a step off leaves a standing phase error that decays with
       the integral zero.
     - The sequencer presets ``vi`` to the tap of the bias cell's sixteen-step
       preset string nearest the lock point that its gain counts give, so
       the loop starts within half a tap step by the counts. settle starts
       from the worst release that the tap leaves, on the side that adds to
       the divider's latency, and runs until its error has stayed within
       60 ps for 30 cycles (failure note "Slow settling from the worst band
       landing", second fix).
     - lock_typical, lock_corners and settle_start from that start, and
       cold_start over every N in the model bench.
   * - DR-23
     - fatal
     - A ``start`` write or a reference loss during ``S_DIVIDE`` left the
       division's step counting, so the next calibration ended with the old
       quotient (N 16 to 10 gave code 15, where a clean calibration gives 10)
       and no failure code.
     - ``seq`` clears all of its working state (the division among it) on
       ``start``, while ``ref_dead`` is high, in NO_REF and throughout
       PRESET, and sets the pump code back to 16 on a restart (failure note
       "A restart during the division kept the old pump code").
     - seq_restart: the logic bench restarts with N changed from 16 to 10,
       and stops and returns the reference, in each of the 14 states of
       ``seq`` on Icarus and Verilator (0 of 56 cases off a clean
       calibration; 4 with the division's step left uncleared, the two
       DIVIDE cases on each simulator).
   * - DR-24
     - serious
     - The cold start is judged with nominal parts only. At ff, N = 10, the
       seed of least alpha settles after the lock detector's window and ends
       in ``FAIL_NO_LOCK``; N = 11 takes longer than 3 us.
     - The cold start runs at the nominal parts and at the seeds of least
       and greatest alpha, Ip unit and preset span, with the code tables and
       the presets' settling in the z-domain model. ``vi`` is preset to the
       tap nearest the lock point (DR-22), and the failing case now locks.
       The taps continue one preset span below ``vpre_lo``, because at ff
       N = 10 to 12 lock below band 0 at ``vpre_lo`` (failure note "Cold
       start past its limit at ff with a weak integral pump", second fix).
     - cold_start, the worst over N, the corner and those seeds (whole run
       of e475275: 2.72 us at ff, N = 10, seed 4110; tt 2.46, ss 2.54; model
       with schematic parameters).
   * - DR-25
     - serious
     - The regulator's gains and pole, Kv and the pump currents are taken at
       ``vpre_mid`` and applied at every lock point, about 49 mV off
       balance at ff, N = 10.
     - The model bench measures the regulator's gains and pole (with that
       band's ring as the load at its ``vreg``) and both pumps (with the
       integral pump's output at the lock point's ``vi``) again at the points
       of least and greatest bandwidth and of least margin, and each row
       reads the worse of the two rounds. ``Kv`` there comes from a run of
       the ring alone in that band, ``vreg`` 5 mV either side of the lock
       point's, because each tuning run leaves the band's switched-off
       loads with another charge (failure note "Band frequency follows the
       charge of its switched-off loads").
     - bandwidth_low, bandwidth_high and phase_margin with ``*_mid_*``,
       ``*_lock_*`` and the operating point printed beside each (whole run
       of e475275, model: at ff the least margin reads 48.2 deg about
       ``vpre_mid`` and 51.5 deg at its lock point, N = 10, band 0, ``vi``
       0.372 V), with ``Kv`` from the ring alone beside the table's slope
       (``signoff sim`` of the model bench at tt after the change: 17.45
       against 17.25 GHz/V at the least bandwidth, model).
   * - DR-26
     - serious
     - The loop rows come from L(s), while the agree rows hold only the
       z-domain model against the transistor loop.
     - Each agree row reads the worse of the two models, and the bench
       prints both (``*_err_zdomain_pct``, ``*_err_laplace_pct``).
     - model_phase_step and model_freq_step at every corner.
   * - DR-27
     - serious
     - The jitter is taken with nominal parts, and the detector, divider,
       converter and buffer noise is an assumed floor.
     - The jitter at N = 16 is taken with nominal parts and at the seed of
       least closed-loop bandwidth, and the row reads the worse. The
       converter, output buffer, divider and detector are simulated (``.noise``
       of each cell held through each switching edge, the noise charge over
       the node's capacitance and slew giving the edge's timing error). Only
       the reference's own noise, a flat -140 dBc/Hz at 250 MHz, stays a
       stated input.
     - jitter at ss from the model bench, with ``jitter_nominal_rms_ps``,
       ``jitter_seed_rms_ps`` and the table by source.
   * - DR-28
     - minor
     - The reg bench loads the regulator with the tt band-8 ring's current,
       conductance and capacitance at every corner.
     - The reg bench measures the band-8 ring with r2c at its own corner (the
       mean current over ten whole cycles at vreg 0.45 and 0.46 V, and the
       capacitance on vreg from ``.ac``) and loads every regulator with it.
       The load step, which no row reads, moved to the block bench
       ``reg_step``.
     - regulator_bandwidth and psr_stretch at every corner (signoff sim of
       reg: 384, 187 and 715 MHz, 35.9, 31.7 and 38.9 dB at tt, ss and ff,
       on rings of 2.10, 1.78 and 2.68 mA).
   * - DR-29
     - serious
     - The sequencer held ``vi`` at ``vpre_hi`` while it computed the tap, so
       a low tap was a step of up to two spans, and at ss 125 C ``vi`` was
       still 13.7 mV above tap 0 at the release, against the half tap (about
       3.6 mV) that the design claims. The z-domain model settled every
       preset through one 9.3 kOhm taken at ss, and no loop run drove the
       tap tree.
     - The sequencer counts at ``vpre_hi`` first and holds ``vpre_lo`` while
       it computes the tap, so no step exceeds one span, and the preset
       string, tap tree, tap switch and preset switch are stiffer (tap 0
       through 7.6 kOhm at ss instead of 15.5; failure note "vi was released
       far from a low preset tap"). The model bench measures the step from
       ``vpre_lo`` to each tap that calibration picks on transistors at its
       own corner and the cold start follows it. settle runs the tap's
       settling on transistors before the release.
     - The block bench ``tap_step`` (``make blocks``): error at release at
       most 0.89 mV at ss (tap 0), 0.06 mV at tt and under 0.01 mV at ff,
       against half a tap of 3.49, 3.72 and 3.93 mV. cold_start with the
       measured settling at every corner, N and seed, and lock_typical,
       lock_corners and settle_start from a release through the tap tree
       (whole run of f1195e0: cold_start 2.75 us at ff, N = 10; settle had
       ``vi`` within 0.14 mV of the tap's node 1 ns before the release at
       every corner, and lock_corners read 28.2, 40.3 and 8.3 ps at tt, ss
       and ff; model and fitted loop on the schematic). The ends of the range, N = 10 at ff and
       N = 18 at ss, lock in the settle bench from the tap's settling (Lock
       at the ends of the range).
   * - DR-30
     - serious
     - A switched-off band load kept the charge of its last switching, so a
       band's frequency at one ``vreg`` moved with its history (3.73 % in
       band 7 at ss, 6.11 % at ff, ``ring_history`` on the old cell).
     - A resistor across each band load, from the plate to its own ring
       node, and one from each middle node of the series switch pairs to the
       same node, each 4 ns with its load (failure note "Band frequency
       follows the charge of its switched-off loads"). The osc bench and the
       model's tuning runs wait after each band step by the load that the
       step switches on.
     - band_history (``ring_history``, bands 0, 7 and 15 from every plate
       low and high, at most 0.1 % at ss and ff: 0.0028 and 0.0065 %), and
       every row measured again on the changed ring (whole run of f1195e0,
       schematic).
   * - DR-31
     - serious
     - The sign-off's work did not fit its budget: about 25,000 CPU seconds
       of ngspice and 67 to 97 minutes a whole run.
     - Every ngspice run's log ends with its CPU seconds and ``make cost``
       sums them by bench and corner. pfdcp, the agree bench's offset, align
       and step runs, inlock's offset runs, settle's tap lead-in and the
       noise model's detector runs take ``chgtol=1e-17`` with a larger
       maximum step; agree's step runs end once their figure can no longer
       grow; inlock counts only the sequencer's own bands; the pump-DAC fault
       is caught by pump_dac_carry at tt alone.
     - CI's time and the cost table (Simulator speed, Cost of a whole run):
       the whole run of f1195e0 took 33 minutes on 8 cores, with 13,148 CPU
       seconds of ngspice in the spec checks, still over their 12,000, and
       836 in the faults. Not yet closed for the spec checks' budget.

   * - DR-32
     - serious
     - ``seq`` changes ``n`` from 16 to ``n_cfg`` while the ring runs, and
       ``refwatch`` takes ``n`` into the ``ck8`` domain bit by bit. With bits
       arriving 40 ps apart, 14 of 2000 changes from 16 to 11 raised
       ``ref_dead`` with the reference running (Icarus), and the cold start
       then visits ``S_NO_REF``, about 3.4 us against 3 us.
     - None yet. A changing bus must cross through the register port's
       handshake or be acted on only when two successive samples agree.
     - Not yet covered: a logic bench case with per-bit delays on every
       multi-bit crossing, swept over the ``ck8`` phase (``signoff/pending``,
       ``bus_crossings``).
   * - DR-33
     - minor
     - The agreement runs ended once the last 20 cycles' difference, raised by
       its slope, stayed under the largest so far. A difference that crosses
       zero and grows again escapes that rule (with R 1.3 and alpha 0.6 times
       the model's, 12.6 % at cycle 19 and 18.8 % at cycle 59, the rule
       stopping at cycle 40).
     - The loop bench's step run ends a step only once no later cycle can
       raise its figure: over the last 10 cycles the loop and both models
       lie within 2 % of the step's scale, and each model's largest value
       over the cycles still to come, plus that 2 %, lies below the figure
       so far. Otherwise the step runs three integral time constants,
       R Ci gP / (gI alpha) at the corner's code (about 164 ns, 123 to 124
       cycles, at tt). The rule assumes that the settled loop stays within the 2 %.
     - model_phase_step and model_freq_step at every corner (loop bench,
       whole run of 3c4a538: 7.80 % and 6.97 % at worst, both at ff);
       the rule's own cases in ``tests/test_steps.py``, among them a model
       whose later value could still reach the figure.
   * - DR-34
     - serious
     - The SDC declares ``pclk``, ``ref_clk`` and ``ck8`` asynchronous and
       bounds none of the crossings that the monitor relies on (the Gray
       count may lag the Johnson state by three ring cycles, 347 ps), and the
       outputs carry no load although ``band3`` drives about 3,140 fins.
     - None yet. ``set_max_delay -datapath_only`` on every crossing,
       ``set_load`` on each output from the analog top.
     - Not yet covered: the flow rows with the crossings constrained and the
       outputs loaded (``signoff/pending``, ``flow_crossings``).
   * - DR-35
     - serious
     - The whole run of 8fb93ef took 166 minutes under ``taskset -c 0,1``
       (17,613 CPU seconds of ngspice in the spec checks), past CI's 120.
     - The loop's rows come from one bench, ``loop``, after one calibration a
       corner taken from its own block runs. Its phase and frequency steps
       share one fitted transient, its static, late and early in-lock cases
       one transistor transient; the lock from the tap runs on its own,
       because in one transient with the steps its tail moved the phase
       step's figure from 6.33 to 9.77 % at tt. The model's tuning runs step
       from their fastest band's period. ``scripts/slots.py`` counts the
       cores that the process may use, and the cost table states the host's
       speed in units of a reference deck.
     - Not yet met: ``.ci/run`` on a clean clone under ``taskset -c 0,1``
       within 100 minutes, and ``make cost`` on that run. The attempts and
       the cuts that remain are in Simulator speed, Cuts for a two-core
       host.
   * - DR-36
     - serious
     - ``clk_out`` is the ring through the buffer with no gate, so during
       calibration, at every restart and in holdover the system's clock tree
       receives clocks up to 8.65 GHz and runts at band changes.
     - None yet. A glitch-free gate and a switch to the reference in the
       ring's domain, and the detector held within two reference periods of
       a missing edge.
     - Not yet covered: an output-gate bench on transistors at every corner
       and the holdover run with its frequency step (``signoff/pending``,
       ``output_gate``).

Findings from the project's own runs
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 14 8 36 30 20

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - ``vcm`` source impedance
     - serious
     - The ``vcm`` driver's output impedance (418 Ohm at tt and 1.1 kOhm at
       ss, flat to 1 MHz) sits in series with R1. The loop gain is then 28 %
       above what calibration measures at tt, because the preset replicas
       push equal and opposite currents into ``vcm``.
     - A stiffer ``vcm`` driver (failure note "Loop faster than the model by
       the source impedance of vcm").
     - model_freq_step (agree bench) and the bandwidth rows.
   * - Holdover offset
     - minor
     - When the reference stops, DN stays on for about 36 ns before
       ``ref_dead`` holds the detector, so the ring holds about 2.7 % low
       (logic bench, z-domain model with the plan's numbers) and 2.8 % low
       on transistors at tt after falling 15 % (``make holdover``).
     - None yet.
     - selftest_deadref reads the flag; the offset is not a row.
   * - STATUS while the reference is stopped
     - minor
     - STATUS keeps LOCKED and bit 4, as its handshake runs on the stopped
       reference (read in the RTL).
     - Documents: Datasheet, section Registers.
     - None: the logic bench reads only the flag.
   * - Band 0 above 2.5 GHz at the presets at ff
     - serious
     - At ff and -40 C band 0 runs at 3.12 GHz at ``vpre_lo``, so
       calibration ended with BELOW at N = 10 and 11, although the loop
       could hold 2.5 GHz lower on ``vi`` (model bench at ff).
     - Band 0 and band 15 keep a target up to 1.5 preset spans beyond their
       counts (failure note "Calibration out of band at ff for N = 10 and
       11").
     - bandwidth_low, phase_margin and cold_start at ff (model bench), and
       cal_out_of_band (logic bench) for a target beyond the reach.
   * - Integral pump current mismatch
     - serious
     - The integral pump's share of the proportional current spreads from
       0.014 to 0.063 over 20 mismatch seeds at ff (0.031 nominal), and the
       seed at twice the share leaves 48.2 degrees of margin at N = 10
       (model bench at ff).
     - None yet (failure note "Integral pump current mismatch").
     - phase_margin (model bench, 20 seeds at every corner).
