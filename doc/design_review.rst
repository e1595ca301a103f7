.. ------------------------------------------------------------------
.. design_review.rst: review findings of the gomlock plan
.. ------------------------------------------------------------------

=========================
gomlock design review
=========================

1 Findings
==========

The plan was reviewed against the specification before design work, by reading and calculation.
Each finding below has its failing case, its severity, the fix taken into the design and the run
that covers it. "Exists" says whether that run is built in this repository today.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 18 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R1
     - The first filter left out C3 beside C2 and the varactor's load on vctrl, and came out at
       1.74 MHz and 48.8 degrees at 150 MHz/V. Bandwidth had no definition.
     - high
     - Icp 440 uA, R1 5 kohm, C1 70 pF, C2 3.5 pF, R3 2 kohm, C3 the VCO's load plus at most
       0.5 pF. Bandwidth is the open-loop unity-gain frequency.
     - rows bandwidth and phase_margin (model bench); vco bench prints vctrl_load_pf;
       benches/loop_behavioural.sp gives 2.0 MHz and 58.8 degrees without the sampling delay
     - yes
   * - R2
     - A sign-only band search can end a whole band from 2.4 GHz, and with 0.35 V of drift the
       ramp then leaves the tuning window at 1.71 V.
     - high
     - The search counts the neighbour band and keeps the nearer; bands overlap by 75 % or more
       at 1.71 V.
     - row temperature_ramp; logic bench case of a search one step off
     - yes
   * - R3
     - The trim search never counted its final code or code 000, and flagged trim_error with no
       margin.
     - high
     - Count the chosen code and its neighbour, keep the nearer, flag beyond 0.65 of a step.
     - logic bench cases (row logic_trim_error)
     - yes
   * - R4
     - A trim made at -40 C and ramped to 125 C needed more lock range than the prescaler row
       gave. One manual bit tied trim and band overrides together.
     - high
     - Trim step 3 %, range +-10.5 %, lock range designed for 2.15 to 2.65 GHz after a 27 C
       trim. Separate manual_trim and manual_band.
     - rows prescaler_lock_low and prescaler_lock_high (prescaler bench); temperature_ramp
     - yes: the stored-trim case locks with the prescaler's measured lock edges in the model
   * - R5
     - With the injection gates on the tank, the injection devices are off in TRIM and on in
       lock, so the trimmed ring is not the injected ring.
     - high
     - AC-coupled injection with gates biased from the bias block in every state, and no DC
       path into the ring's tails.
     - prescaler bench prints center_offset_pct
     - yes
   * - R6
     - The prescaler bench injected at VDD/2, about twice the real overdrive at 1.89 V and
       -40 C.
     - medium
     - Injection through the coupling capacitors from 200 ohm per side; the VCO bench prints
       tank_cm_v.
     - prescaler and vco benches
     - yes
   * - R7
     - Loss of lock could go unseen, and a stopped fb_clk left TRIM waiting for ever.
     - medium
     - Phase check on up and dn, a count timeout of two windows, ramp losses taken from the
       model's own state.
     - logic bench cases
     - yes
   * - R8
     - TRIM forced divide-by-6, so a second reference rate would exhaust the trim.
     - medium
     - TRIM counts through the DIV ratio; the icp code scales the loop gain.
     - logic bench case at DIV 5
     - yes
   * - R9
     - The jitter allocation summed to 1.1 ps while the in-band floor alone integrated to about
       1.09 ps.
     - medium
     - In-band floor budgeted as a whole at -108 dBc/Hz, flicker corner of the pump below
       100 kHz, total 0.9 ps.
     - row jitter and its noise budget by source (model bench)
     - yes
   * - R10
     - One converter and an inverter per phase pair let a duty error move IB's edge by d times
       360 degrees.
     - medium
     - Four identical converters, each fed by its own CML polarity.
     - rows quadrature_spacing and quadrature_duty; top level has four out_buf instances
     - partly

2 Second review
===============

Two further cases were found by reading the plan. Each was checked by the shortest run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 7 30 19

   * - #
     - Failing case
     - Severity
     - Fix
     - State
   * - S1
     - The model's agreement figure, an RMS over the whole 1.5 us run, passes a model with half
       the loop gain. benches/loop_behavioural.sp run at 440 uA and at 220 uA gives 21 % and 54 %
       of the step at 100 ns, an RMS difference of 13 % over 1.5 us (passes the 20 % row) and of
       24 % over the first 300 ns (fails, as it should).
     - high
     - model_error_pct is the RMS difference over the first 300 ns after the step, taken
       relative to the RMS of the transistor run's response over the same window (R16).
     - built: the loop bench prints model_error_pct over the first 300 ns relative to the
       transistor response; tests with doubled and halved gain fail as they must
   * - S2
     - Bandwidth is judged near mid-rail, but with the band frozen over a temperature ramp vctrl
       may end 0.49 V from mid-rail, where the VCO gain can be 90 MHz/V and the bandwidth about
       1.2 MHz. No row would show it.
     - medium
     - The model bench evaluates bandwidth and phase margin also at both vctrl extremes that a
       frozen band reaches over temperature, with the gain measured there, and reports the worst
       in the existing rows.
     - built: the model bench takes bandwidth and phase margin as the worst of the lock
       point and both ends of both temperature ramps with the codes frozen

3 Review of the first loop
==========================

The first transistor loop was read again with its netlists, the vco and prescaler figures, the
loop bench's waveforms and the failure notes, and the loop was recomputed with the measured VCO
gain and vctrl load. Each finding below was checked by recomputing its case or by reading the
runs' waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 18 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R11
     - The VCO gain at the lock point spans 80 to 207 MHz/V over the nine corner and temperature
       points and flattens above 1.1 V, so the plan's filter gives 1.15 to 2.64 MHz, below
       1.5 MHz at fast 125 C and slow 125 C.
     - high
     - A gain budget by term (window +-15 %, temperature +-10 %, VDD +-5 %, icp step and count
       +-8 %), a varactor centred on the window, a filter with margin at the top.
     - rows bandwidth and phase_margin at every corner, worst of the lock point and both ramp
       ends; vco bench prints the gain across the window
     - yes: a VCO whose varactor gates are biased from a level string that tracks
       temperature, with the filter sized for the pump's measured current (failure note 4.10),
       meets phase_margin and the bandwidth at every corner on the drawn prescaler, at least
       1.586 MHz at fast (failure note 4.11, README); the margin at fast rests on the band that
       start-up picks at 125 C, and the icp calibration is not built; two earlier attempts were
       not taken (failure notes 4.8, 4.9)
   * - R12
     - Most of the spread is temperature at a fixed band (207 MHz/V at -40 C and 85 MHz/V at
       125 C, slow corner, band 4), so no frozen icp code holds the ramp.
     - high
     - A varactor bias that tracks temperature, for a temperature term of +-10 % at a fixed
       band.
     - rows bandwidth and phase_margin at both ramp ends; vco bench prints the gain at a fixed
       band at -40 and 125 C
     - partly: with the band frozen from 27 C the gain at the lock point moves from 124.9 to
       173 MHz/V between -40 and 125 C at slow (vco bench); icp calibration in BAND not built
   * - R13
     - The 1.5 us whole-transistor loop run costs 54 minutes of one core at typical, 74 with its
       characterisation, over the 30 minutes a corner allowed.
     - high
     - The loop bench uses a settling run with a behavioural VCO and dividers fitted at the
       corner and a transistor run started in lock. The whole-transistor run is the make target
       loop-full, outside CI.
     - rows lock_typical, lock_corners, lock_count_*, lock_correction_*; CPU time a corner in
       the README
     - partly: loop bench in two runs, loop-full outside CI; 9.1 to 11.3 minutes of CPU a
       corner alone on the machine, but 42 to 54 in the clean-clone CI run of commit 692b96a
       with every processor busy (README), so still over 30 there
   * - R14
     - The whole top's operating point fails gmin stepping and leaves the VCO's enable inverter
       half on. From a 5 ns supply ramp at fast the bias took over 100 ns and the tank had not
       started 150 ns after the ramp.
     - high
     - Bias and VCO shown to start from a supply ramp at every corner, with their start-up
       times. Transistor runs start from a supply ramp or from an operating point shown correct
       at every corner.
     - rows lock_count_corners and lock_correction_corners; start-up deck of bias and VCO
     - yes: benches/startup.sp and benches/top_op.sp at three corners; the transistor
       run starts from the operating point and checks the tank and the count first; with the
       drawn prescaler every deck carries a 1e15 ohm shunt on each node so that the operating
       point converges at fast (failure note 6.12)
   * - R15
     - VCO cycles per reference cycle cannot show that the dividers count 24. A free-running
       prescaler 0.25 % fast shows the same excess per cycle as a correct loop removing a step.
     - high
     - count_error_cycles counts tank cycles between consecutive fb_clk edges, exactly 24 while
       the prescaler is injection-locked.
     - rows lock_count_typical and lock_count_corners; test of the counter on an unlocked chain
     - yes; the counter reads whole cycles from half a cycle off the first fb_clk edge, so a
       locked chain whose delay drifts across a tank edge is not read as a slip (failure note
       6.13)
   * - R16
     - model_error_pct taken relative to the step passes a model with twice the loop gain (about
       20 %).
     - high
     - The RMS difference is taken relative to the RMS of the transistor response over the same
       300 ns. Twice or half the gain then scores about 55 %.
     - row model_agreement; tests with the model's gain doubled and halved
     - yes: 4.48 % at typical in a session run, with the model started from the transistor
       run's own filter state
   * - R17
     - The loop bench drove ref_in from an ideal pulse source.
     - low
     - 50 ohm and real edges on every clock a bench feeds.
     - loop and spur benches
     - yes: loop bench; spur bench not built
   * - R18
     - The CI loop run at typical ended frequency-locked with a static phase error of +921 ps.
       Device bypass in ngspice broke charge conservation in the varactor and made the VCO draw
       13 to 33 uA from vctrl. The same runs put the pump's effective current at 275 to 300 uA.
     - high
     - No device bypass in any deck. The loop is sized from the pump's effective current in the
       loop's own conditions, and the pump's bench has a case there.
     - rows lock_typical and lock_corners; pump bench case at vctrl 0.78 V
     - yes: no bypass; benches/cp_loop.sp; the pump's loss is not mended (failure note
       5.10)
   * - R19
     - vctrl carries 41 mV at 4.8 GHz from the tank's common mode through the varactor wells,
       which the forced-vctrl reads never see, and the typical loop settled 20 mV from the
       forced read.
     - medium
     - RF-ground the varactor wells inside the VCO, or read the tuning curve through the
       filter's impedance. The vco bench prints the ripple.
     - vco bench; model_agreement
     - partly: the loop bench reads the tuning curve through the filter and prints the
       ripple; the vco bench still forces vctrl

4 Review of the logic, the model and the drawn prescaler
========================================================

The design at the landing of the drawn prescaler was read again with every netlist, bench, test,
model and note, and a few short runs of the logic bench were made on a copy. Each finding was
checked against the code before it was recorded.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 18 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R20
     - The pump's dummy node follows vctrl only at DC, so its charge is shared with the idle
       source's node and the loop sees 225, 184 and 271 uA of the 442, 360 and 554 uA at DC
       (typical, slow, fast), with up and down unequal.
     - high
     - Dummy node held at vctrl on the time scale of a pulse, effective current within 10 % of
       DC at every corner, filter sized from it.
     - the pump's bench in the loop's conditions at every corner; rows bandwidth and
       phase_margin
     - no: next work, signoff/pending pump-effective-current
   * - R21
     - Nothing matches the up and down currents at the operating point. At fast 45 ps of the
       49.48 ps lock error is static offset from 1.21 uA of net pump current.
     - high
     - Current matching by a replica and amplifier, larger dummy-buffer input pairs, a shorter
       reset overlap.
     - rows lock_typical and lock_corners; spur bench mismatch samples
     - no: next work
   * - R22
     - No low-pass on the mirror gates of the VCO's tail and the pump, so the bias cell's noise
       reaches the tank (-97 dBc/Hz at 1 MHz free-running against the plan's -112).
     - medium
     - An RC low-pass on each mirror gate, bypassed during BIAS.
     - jitter row
     - no: next work, signoff/pending vco-common-mode-noise
   * - R23
     - The varactor gate levels hang from VDD, so supply moves the tuning by -200 MHz/V, and
       the 1.8 kohm gate resistors load the tank.
     - medium
     - Supply-independent filtered levels, lighter gate resistors, a pushing figure in the vco
       bench.
     - vco bench; jitter row
     - no: next work
   * - R24
     - C2 is 1 pF against 3.4 pF of varactor load on vctrl, so the varactors set the third
       pole, and the slow margin has 1.3 degrees in hand.
     - medium
     - A designed capacitance that dominates the third pole, the n-well junction in the vctrl
       load, at least 55 degrees everywhere.
     - row phase_margin
     - no: next work
   * - R25
     - No wire load on the bias lines or on upb and dnb, and one ideal supply for every block.
     - low
     - Wire loads on every net between blocks, one bench with the supply's resistance and
       decoupling.
     - loop bench
     - no: next work
   * - R26
     - The model bench's ramp-end loop figures take only the VCO gain from the end
       temperature, a band or trim that the model's start-up picks differently is only a
       warning, and the settling run loads iref_vco with an NMOS diode.
     - high
     - Pump, vctrl load and divider delay characterised at each ramp-end temperature, a code
       mismatch fails the bench, a PMOS diode to VDD on iref_vco.
     - rows bandwidth and phase_margin (model bench)
     - yes: the model bench characterises the pump, filter, vctrl load and delays at each ramp
       end and fails on a start-up in other codes (failure notes 7.13 to 7.17); every
       characterisation deck and the settling run load iref_vco with a pfet diode (6.21). The
       bandwidth row then misses at -40 C (signoff/pending)
   * - R27
     - CI took 108 of its 120 minutes, and a clean-clone run of 71f915d over 140: simulators
       side by side in the model and loop benches, the C1 fault on the model bench, the lock-range
       search in the loop bench, the longest benches started last.
     - high
     - One simulator at a time in every bench, faults on short benches, characterisation on the
       smallest decks, CI within 45 minutes.
     - the clean-clone CI's wall time in the README
     - yes: the clean-clone CI run of commit 70debed took 29.1 minutes of wall time; every
       bench runs its simulations one after the other (README)
   * - R28
     - The Icarus runs of the model and logic benches had wall-clock time-outs.
     - medium
     - Runs bounded by simulated time or a count of events.
     - model and logic benches
     - yes: every Icarus run is bounded by simulated time (the logic cases at 1500 us); no run
       has a wall-clock time-out
   * - R29
     - The noise budget shaped each source through an open loop without the sampling delay, a
       missing budget only printed a note, and the jitter stood on an unprinted VCO spectrum.
     - medium
     - Shaping through the model's own loop gain, a missing budget fails the bench, the
       free-running VCO noise printed at 100 kHz, 1 MHz and 10 MHz.
     - jitter row
     - yes: the budget shapes through the model's open loop with its half-period delay, a
       missing budget fails the bench, and it prints vco_free_100khz_dbc, vco_free_1mhz_dbc and
       vco_free_10mhz_dbc (failure note 9.4)
   * - R30
     - correction_sign read only the sign, so a dead pump with vctrl drifting down read +1;
       power_mw had no test; the model's start state was read inside the compared window.
     - medium
     - A size check against the effective pump charge, tests of a dead pump and of power on a
       synthetic supply current, the start state from before the step.
     - rows lock_correction_typical, lock_correction_corners, power_typical, model_agreement
     - yes: correction_sign needs the correction within 0.5 to 2 times the effective pump's
       charge (correction_ratio), with tests of a dead pump with drift, a pump at 0.49 of DC and
       power on a synthetic supply current; the model starts from the filter state half a period
       before the stepped edge (failure note 6.18)
   * - R31
     - No model assertion could fail a bench.
     - high
     - The step, ramp and logic benches read the models' fault counters and fail on a fault
       while a case expects lock (the step bench on any), with the parser's fixtures from real
       runs.
     - logic_bench; loop and model benches
     - yes: tests/test_model_faults.py plants a vctrl window, prescaler unlock, ratio and pump
       compliance fault and sees each bench fail; the fixtures are written from Icarus runs by
       tests/cases/write_logic_logs.py
   * - R32
     - CLOSE never reported a failed acquisition: fb_clk stopped on reaching CLOSE, or a band
       above the prescaler's lock range, left the sequencer in CLOSE with no flag.
     - high
     - lol on any window time-out in CLOSE, and after three retries from the hold a halt with
       lol and acquire_error (STATUS bit 7).
     - logic_bench cases fb_stop_close and band_above_lock
     - yes: both cases end with lol and acquire_error (session run of make logic)
   * - R33
     - Smaller logic faults: a manual trim skipped BAND, COUNT could tear, the stored-trim case
       waited on a stale lock, the logic bench trimmed at an interpolated 27 C point, the late
       sample's reset came from another clock.
     - medium
     - BAND after a manual trim, COUNT1 captured on the COUNT0 read, the case waits for the
       restart, the corner's own 27 C point, the late sample's reset synchronised to its clock;
       for the flow, dont_touch on the delay cells and a constraint on the crossing.
     - logic_bench; flow rows
     - partly: logic cases manual_trim_late, count_read and stored_trim (session run of make logic); the flow's
       part waits for the flow (signoff/pending flow)
   * - R34
     - The settling run stops at 2 us while its error still moves; at fast it settles near -51
       ps, which the bench reports as 49.48 ps.
     - high
     - Run until settled, bounded by a count of cycles, and judge the settled error.
     - rows lock_typical and lock_corners
     - no: built with the pump's repair (signoff/pending settling-until-settled)

5 Review of the revised plan
============================

The revised plan was read once more by hand calculation. Each finding was answered in the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 18 7

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Exists
   * - R35
     - A loop budget of 20 CPU-minutes cannot hold with a settling VCO that draws 2.4 GHz
       waveforms and a transistor run started a cycle late, and a C1 fault judged at the ramp
       ends would pay their characterisation again.
     - high
     - Loop 25 CPU-minutes a corner with a phase-domain settling VCO and a transistor run from
       a DC operating point, both configurations started together, the C1 fault on the gain
       bench's lock_point_margin row.
     - the README's CI time
     - yes: in the clean-clone CI run of commit 70debed the loop bench took 13.75, 12.85 and
       17.79 CPU-minutes (typical, slow, fast) with every processor busy, the gain bench 3.1 to
       4.1; the model bench took 16.52 at typical
       there and 11.61 in one run alone, within its 15
   * - R36
     - A settling rule on the last change alone passes a creeping loop.
     - high
     - Stop on the change plus its geometric remainder from three 20-cycle windows, with tests
       on synthetic traces.
     - rows lock_typical and lock_corners
     - no: next work (signoff/pending settling-until-settled)
   * - R37
     - The bias filters are bypassed only during BIAS, so an enable edge later can starve the
       tank for microseconds before the first band count.
     - high
     - Filtered gates biased in every state, or the bypass closed again after every enable edge,
       with a start-up case of BAND after TRIM.
     - start-up deck; logic_bench
     - no: next work, with the filters of R22
   * - R38
     - The settled rule with the present pump fails lock_corners at fast, and R30's size check
       from the DC current would fail a correct loop at fast.
     - high
     - R34 built with the pump's repair; R30's prediction from the effective current that the
       loop bench characterises.
     - lock and lock_correction rows
     - partly: R30's prediction uses the effective current that the loop bench characterises at
       its own corner; the settled rule waits for the pump's repair
   * - R39
     - The gain budget's terms did not fit their own window, and the pump's effective current
       was missing from it.
     - medium
     - Terms of 8, 8, 5 and 5 % (1.68:1), the process spread left to an icp calibration.
     - rows bandwidth and phase_margin
     - no: next work (signoff/pending icp-calibration, vco-gain-budget)
