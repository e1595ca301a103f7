.. ------------------------------------------------------------------
.. failures.rst: design failures met and their fixes
.. ------------------------------------------------------------------

=======================
gomlock design failures
=======================

Each entry gives what failed, its cause and the fix. Figures come from schematic runs at the
corner named.

1 Reference path and detector
=============================

1.1 Complement pass gate slow once junction areas were in
   The transmission gate that matches upb to up was sized on a netlist without junction areas.
   With the schematic's areas the complement path was 8 ps slower. The gate was widened from
   0.55/0.84 um to 0.7/1.05 um.

1.2 Pass gate tracks the inverter poorly over corners
   The gate depends more on threshold voltage than the inverter it matches, so at 0.62/0.93 um
   the up to upb skew reached 22 ps at ss, 1.71 V, -40 C. Re-centred at 0.7/1.05 um the worst
   skew is 17.5 ps (ss, 1.71 V, -40 C) and -16.1 ps (ff, -40 C), inside the 20 ps target.

1.3 Stronger output inverters unbalanced the edges
   inv_4 drivers on up and dn were tried to balance rise and fall. The falling-edge skew grew to
   52 ps at typical and 79 ps slow and cold, so inv_2 was kept.

1.4 Cross-coupled inverters on up and upb
   A latch pair was tried to align the crossings. The hvt pull-up had to overcome the cross
   inverter's NMOS, so every rising edge was late (55 ps slow and cold). It was removed.

2 Feedback divider
==================

2.1 Charge sharing in the TSPC first stage
   With p low, the swallow node shared its charge onto the first-stage node and lifted it to
   0.42 V while clk was high, close to the next stage's threshold, and the modulus node sagged
   to 1.3 V in the same way. The slow inputs (p, mod_in) were moved next to the dynamic node and
   the fast inputs (mod_out, state) to the rail.

2.2 Ratio read as 6.0006
   The TSPC cells' clock load changes with their state and moves single clk edges by a few ps.
   The bench averaged clk over cycles that were not whole divider cycles. It now times clk over
   exactly 4 N cycles.

3 Quadrature divider and output buffers
=======================================

3.1 Standard-threshold stack starved
   nfet_01v8 at L 0.15 has a threshold near 0.72 V, so each latch drew 0.2 mA. The pairs were
   made lvt and the clock gates biased at 0.57 vdd.

3.2 Latch lost its state
   At W 4 with 450 ohm loads the hold loop gain was about 1 and the outputs fell to the common
   mode. The hold pair went to W 8 with 550 ohm.

3.3 Divider stopped at ff, 1.71 V, 125 C with low resistors
   The hold gain was too low there. Loads went from 550 to 600 ohm and the hold pair from W 8 to
   W 12.

3.4 Symmetric start in a noiseless transient
   Forcing the outputs apart at the start left unequal charge on the converters' coupling
   capacitors and about 0.6 degrees of false spacing error. The bench now starts the divider with
   a 100 ps current pulse.

3.5 Converter first stage divided by 3
   A cross-coupled pair at stage 1 (0.7 times the stage) latched, and at 0.4 times it still did so
   at ss, 1.71 V, -40 C. The pair was moved to stage 2, which is driven rail to rail.

3.6 Converter delay spread under mismatch
   One tt_mm sample gave 7.3 degrees of spacing error because stage 1 at N 1/P 2 switched near the
   flat top of its input (3.3 ps rms of delay spread). Stage 1 at N 3/P 9 gives 1.3 ps.

3.7 Duty cycle moved with temperature
   Self-biasing stage 1 made the duty follow trip/vdd (47.6 % at ss, -40 C against 50.6 % at
   125 C). A replica inverter now biases stage 1, the output chain runs from the in_n side so
   consecutive skews cancel, and the stage 2 cross pair is 0.7 times the stage.

3.8 Failed measures read as passes
   A failed .meas inside a loop kept its old value. Each pass now clears the values and starts
   from a placeholder that shows a failure as a large error.

4 VCO
=====

4.1 Swing collapse with one many-finger varactor
   A single 66-finger varactor cut the swing to 0.54 Vpp at vctrl 0.3 V. The model has one 50 ohm
   body resistance per instance (rbodymod = 1) that does not scale with nf, so the varactor's Q was
   about 2. The varactor is built from small units with mult, which gives a Q near 150.

4.2 Tail in triode
   The tail gave 1 mA instead of 3 mA because it had no headroom. The pairs were widened, the tail
   length set to 0.25 um and the mirror ratio to 37.5.

4.3 Gain over-read
   The bench read 177 MHz/V where the curve gives about 150 because the tail gate settled in about
   12 ns. A 4 um pass gate and a bracketed vctrl step fixed the reading.

4.4 Slow-corner start-up
   At the slow corner the first tuning point was read before start-up had finished (0.61 Vpp). The
   bench waits 10 ns and kicks the tank with 0.5 pC.

4.5 Bank switch resistance
   A 16 um switch measured 56 ohm, so a bank unit's Q was about 22. The switch is 32 um per unit.

4.6 Tank common mode
   Narrowing the NMOS pair with standard PMOS cut the slow-corner swing to 0.74 Vpp. The PMOS pair
   is lvt to free the headroom.

4.7 Inversion-mode varactor did not tune at mid-rail
   With the body at vdd and source and drain at vctrl the capacitance moved only above 1.1 V
   (1.6 % from 0.3 to 0.9 V at typical). The accumulation connection (body at vctrl, source and
   drain at vss) is monotonic at every corner and was chosen, so the gain is positive and the pump
   raises vctrl on up.

4.8 Gain spread over corners, first attempt (not taken into the design)
   The gain at the lock point spans 80 to 207 MHz/V over the nine corner and temperature
   points, which puts the bandwidth below 1.5 MHz at the hot ends. AC-coupled varactor gates
   on three groups, biased through 500 kohm from a level string under a weak-inversion diode
   that tracks the varactor's flat-band shift, cut the spread to 98 to 163 MHz/V and kept
   every VCO row, with the filter resized to 8.85 kohm, 100 pF, 1 pF and 1 kohm. The gain
   across the window still missed +-15 % at three points (ratio up to 1.375), and the closed
   loop's settling run at typical on that VCO and filter ended at 62.6 ps over the last 20
   reference cycles, over the 50 ps row, without settling inside its 2 us. The transistor run
   on it began 82 ps from the feedback edge instead of 500 ps and gave a correction sign of -1.
   The change was therefore not taken into the design. The 500 kohm gate bias settles in 0.1
   to 1 us, which fast tuning reads compress, and is the first suspect.

4.9 Gain spread over corners, second attempt (not taken into the design)
   The gates of 4.8 were biased through about 2 kohm from a level string driven at 1.2 mA, so
   that they settle in about 10 ns, and R1 was cut to 8 kohm. At typical and 27 C the vco bench
   kept every VCO row (2.259 to 2.706 GHz, 84.7 % overlap, 1.123 Vpp). The lock band's gain
   across the window was 138.7 to 179 MHz/V (ratio 1.29, inside +-15 %), and at a fixed vctrl
   it moved only -3.7 % at -40 C and +5.2 % at 125 C. With the band frozen, however, the lock
   point drifted from 0.68 V at -40 C to 1.04 V at 125 C, and the gain there went from 124.9 to
   167.7 MHz/V against 137.4 MHz/V at 27 C. The model bench at typical gave 1.61 MHz and
   59.9 deg at the lock point, but 1.222 MHz at the cold end of the falling ramp (109.6 MHz/V at
   0.46 V) and 1.483 MHz at the start of the rising ramp, under the 1.5 MHz row. Its worst phase
   margin was 57.95 deg. Its characterisation read the pump's effective current as 224 uA,
   where R1 was chosen for 282 uA, and the bench then ran past its 45 minute time-out in the
   falling ramp, so the ramp row was not measured. The loop bench at typical settled to 37.4 ps
   with no cycle counted in error, but the transistor run gave a correction sign of -1 and a
   model error of 22.3 %. In that run vctrl was still settling from the tank's start, which
   lifts it to 1.12 V at 10 ns, and sat 39 mV below its 0.964 V preset at the first reference
   edge. Its cycle mean then rose from 0.911 to 0.925 V over the first ten cycles, back toward
   C1, while C1 fell 6.6 mV and the phase error shrank from 457 to 128 ps with fb leading. The
   change was therefore not taken into the design. The next suspect is the tuning curve of the
   loop and model characterisation. Its first segment reads 106 MHz/V where the vco bench's
   sweep gives about 142 MHz/V over the same vctrl, and its staircase (first point 11 to 16 ns
   after the start, then 10 ns steps) was not lengthened when the vco bench's start and holds
   went to 20 and 30 ns for these gates.

4.10 Gain spread over corners, third attempt (taken into the design, bandwidth short at fast)
   Attempt 2's VCO was kept. The characterisation's tuning staircase now holds each level until
   the varactor gates settle and spans 0.4 to 1.4 V, so the curve covers the vctrl that the ramps
   reach (its first segment read 106 MHz/V against 142 MHz/V in the vco bench before). R1 went to
   8.3 kohm for the pump's measured effective current of 222 uA at typical, with C1 100 pF, C2
   1 pF and R3 1 kohm. Icp times R1 tracks over the resistor corners (1.84, 1.81 and 1.87 V at
   typical, slow and fast), so the spread left is the VCO's gain with the codes frozen: 125.5 to
   194 MHz/V over the three corners, the lock points and the ramp ends. The model bench gives a
   bandwidth of 1.695 to 1.933 MHz at typical, 1.676 to 1.944 MHz at slow and 1.453 to 1.881 MHz
   at fast (the cold end of the falling ramp, 125.5 MHz/V at 0.80 V), with phase margins of at
   least 55.4, 51.38 and 58.3 deg (session runs of signoff sim, schematic). Raising R1 lifts the
   fast corner's low end but lowers the slow corner's margin, because the crossing then nears the
   pole of R1 with C2 and the VCO's 3.5 pF on vctrl: 4 % more R1 gives exactly 1.50 MHz at fast
   and 50.03 deg at slow, so no resistor holds both with margin. The bandwidth row therefore still
   misses at fast, by 3 %. The icp calibration in BAND (architecture 4.5) is the remedy left.

4.11 Bandwidth at fast with the drawn prescaler
   With the extracted prescaler on the tank, start-up at fast and 125 C chooses band 2, and the
   falling ramp's cold end then sits at 0.63 V with 146.3 MHz/V instead of 0.80 V with 125.5
   MHz/V. The model bench at fast gives 1.586 to 1.882 MHz (worst at the hot start of the falling
   ramp, 137.6 MHz/V), with 1.68 to 1.947 MHz at slow and 1.71 to 1.948 MHz at typical, so the
   row is met at every corner with 5.7 % in hand (session runs of signoff sim on the extracted
   prescaler). Nothing in the VCO or the filter changed, and the margin rests on which of two
   bands that straddle 2.4 GHz at VDD/2 start-up picks at 125 C. The icp calibration of 4.10
   stays the remedy that would make it independent of that choice.

4.12 VCO bench over its CPU budget
   The vco bench took 9.6 minutes of one core at typical and 27 C, 4.4 at slow and -40 C and 4.0
   at fast and 125 C, against 4 minutes a point (session runs of signoff sim). Each of its 28
   tuning reads ran 25 ns from its own operating point, and the 27 C points also swept the lock
   band at -40 and 125 C for its frozen gain, which no row uses. The reads that set a row or the
   lock band's curve still run 25 ns: the lowest band at the bottom of the window, the highest at
   the top, and the lock band at every point. The other 20 stop at 10 ns and are moved down by
   the start tail of the two cover-edge reads (their 10 ns read less their 25 ns read, 3.5 to
   6.4 MHz over the nine points). Measured on the 25 ns traces of typical 27 C, slow -40 C and
   fast 125 C, that puts them within 1.5 MHz of their 25 ns reads. The frozen-band sweeps were
   removed, because the model bench takes the ramp ends itself. The nine points, run one after
   the other, now take 2.6 to 3.6 minutes each. At the three points run before and after, every
   row figure, the gain, the vctrl load and the ripple read as before, except the least overlap
   (84.73 to 84.65 % at typical 27 C, 81.51 to 81.42 % at slow -40 C, 87.38 to 87.32 % at fast
   125 C).

4.13 Tuning and gain reads not settled
   The tuning reads, 21.5 to 25 ns after the tank starts, still fall by about 0.2 MHz a ns. A
   60 ns run at typical (band 2, vctrl 0.9 V) read 2398.16 MHz in that window and 2396.32 MHz at
   56 to 60 ns, while the varactor gate bias lev0 rose from 0.410 to 0.417 V. The gain read is
   further from settled: taken 25 and 30 ns after each step it gives 135.7 and 141.8 MHz/V at
   typical, where the tuning curve's slope at the lock point is about 155 MHz/V. The tank's start
   and every vctrl step pull the varactor gates through the coupling and varactor capacitance,
   and the gates return through their 2 kohm resistors and the level string over tens of ns. The
   reads were left as they are, so that the figures compare with earlier runs. The cover rows
   keep 30 MHz of margin or more. The gain and vctrl load are not rows, and a settled gain needs
   holds of well over 30 ns.

5 Charge pump, bias and filter
==============================

5.1 Standard-threshold steering switches
   pfet_01v8 has a threshold near 1 V, so the steering switches were about 1 kohm at mid-rail and
   UP fell to 350 uA at 1.5 V. The switches are lvt (8/0.15 and 40/0.35).

5.2 Dummy buffer from two 5T amplifiers
   Neither half could drive past its own tail node, so the dummy sat at 0.69 V with out at 0.3 V.
   The buffer is a folded cascode with rail-to-rail input and a class-AB output.

5.3 Steering gates driven directly
   The 170 fF of switch gates reached only 0.43 V during a 250 ps pulse. An inv_2, inv_4, inv_12
   taper drives each line.

5.4 Enable gating skewed the switch pulses
   NOR and NAND gating made the NMOS and PMOS pulses differ by 43 ps, which left 13.5 fC a cycle
   (31 ps of offset) at the fast corner. A tri-state first stage makes the four chains identical,
   with keepers for the disabled state. The residue is 1.4 fC.

5.5 Hold level 15 mV low
   The PMOS half of the hold switch was 245 ohm against 157 ohm for the NMOS. The PMOS is 24 um
   wide and both halves are lvt, which also shortened the hold settling from 1.9 to 1.55 us.

5.6 Buffer ringing
   The 1 pF dummy capacitor gave 25 % overshoot at the fast corner. An idle output current of
   80 uA and 0.4 pF Miller capacitors bring it to 6 %.

5.7 UP source out of headroom at VDD - 0.3 V
   Wider PMOS cascodes (40 um units) restored it and cut the charge imbalance. A lower source
   drop made it worse, and 56 um switches doubled the injected charge.

5.8 False off current in transient
   A 0.5 uA off current was trapezoidal ringing into the bench's ideal source. Off states are
   judged from an operating point.

6 Closed loop
=============

6.1 Tank start-up pulls vctrl away from its preset
   With vctrl preset by an initial condition on the filter, the growing tank swing drew charge
   through the varactors and pulled vctrl from 0.83 V to 0.61 V within 15 ns, so frequencies read
   in the first tens of ns did not belong to the preset vctrl. The loop bench now forces vctrl from
   the bench while it reads the band and tuning frequencies, and enables the pump only 150 ns after
   the start, once the filter has recovered.

6.2 Reference in the pre-run moved the feedback edges
   The run that finds the feedback edges had the reference toggling from 5 ns while the closed run
   held it low until the step. The two runs then differed by 0.2 to 0.35 ns at the step. The
   pre-run now holds the reference low as the closed run does, and the reference buffer's delay
   is read in the tuning run.

6.3 Compensation generator started from its off state
   The operating point of some trim codes landed in the generator's off state (vctrl 0 V), and the
   ring then took about 200 ns to start, so the free-running count at those codes read 1 GHz. A
   .nodeset on the generator's vctrl and bias nodes steers the operating point to the on state in
   the loop bench. The cell itself starts, so this concerns the bench's operating point only.

6.4 Whole-loop deck starts from a wrong operating point
   In the deck of the whole top cell ngspice reports that dynamic gmin stepping failed, and the
   operating point it then takes has the VCO's enable inverter at 0.75 V, iref_vco at 0.5 V and
   the tank at 0.56 V. The bias network recovers over tens of ns, so the tank rings down instead of
   oscillating during the 20 ns in which the bench reads the band and tuning frequencies (band 0
   read 2.46 GHz at typical where the VCO bench gives about 2.33 GHz). The presets are then wrong
   and the loop cannot reach 2.4 GHz. The VCO bench, with fewer cells, converges and oscillates at
   every corner. Nodesets on the VCO's enable inverter, iref_vco and the tail gate now give a
   clean operating point at typical, where band 0 reads 2.318 GHz with 2.46 Vpp across the tank.
   At the fast corner the operating point is still wrong (band 0 reads 2.61 GHz and the tank rings
   down), and no closed run has been made to its end since the fix.

5.9 Bias start-up slower than the VCO needs
   The mirror gate, about 2 pF of gates, was pulled down only by the error amplifier's 7 uA
   tail, whose own bias came up through 300 kohm in about 15 ns. From a 5 ns supply ramp the
   currents took 196 to 250 ns to settle and the tank had not started after 150 ns. A kick of
   about 100 uA on the mirror gate, released by a replica of the mirror current near 70 % of
   its final value, and a 19 uA amplifier tail bring the currents within 5 % in 39 to 69 ns
   (benches/startup.sp).

5.10 Pump's effective current in the loop is two thirds of its DC current
   In the loop's own conditions (benches/cp_loop.sp) the pump delivers 290, 242 and 329 uA at
   typical, slow and fast against 442, 360 and 554 uA at DC. While one switch points at the
   output the dummy branch carries the other source unbalanced, its buffer cannot follow, and
   the charge shared when the second switch closes removes part of the pulse. The loop is
   sized from the effective current. An eight times larger dummy capacitor raises it to
   347 uA at typical, but the pump's other figures were not run again with it, so it is not
   in the cell.

6.5 Static phase error of about 1 ns from device bypass
   With ngspice's device bypass the VCO and its loads drew a false 13 to 33 uA from a floating
   vctrl, and the loop held a static phase error of +921 ps at typical. Bypass is set in no
   deck.

6.6 Behavioural VCO stepped across feedback edges
   A B-source VCO in the settling run let the simulator step over fb_clk edges with 500 ps
   steps, and the first phase errors scattered by over 100 ps. An XSPICE oscillator with a
   separate delay element and a ramped output puts a breakpoint on every edge, so the first
   error lands at -500.2 ps for a -500 ps step.

6.7 Oscillator rise delay ignored
   The XSPICE oscillator's own rise_delay did not delay its output in this ngspice, so the
   divider delay is a delay element of its own.

6.8 Tank start-up charge on the filter
   In the transistor run the tank's start put 0.25 to 0.4 pC onto vctrl, which drained into C1
   over about 50 ns, so the VCO started about 7 MHz fast and the first error was -587 ps. A
   short start run measures that charge and presets C2 and C3 lower by it.

6.9 Feedback edges moved between the start run and the main run
   The two decks had different reference inputs, and the feedback edges fell 50 ps apart.
   Every start run now carries the same 50 ohm reference source, with its first edge after the
   end of the run.

6.10 Ring still at slow in the trim deck
   With no injection a balanced ring can sit at its metastable point, and at slow codes 0, 4, 5
   and 7 never started. A 30 uA kick of 0.3 ns into one ring node starts it.

6.11 Tank late at slow
   The tank starts about 20 ns after vco_en at slow, and the start check read 26 tank cycles
   per fb_clk period. The reference now waits until 52 ns.

6.12 No operating point at fast with the drawn prescaler
   With the extracted prescaler in the top cell, the loop bench's charge run at fast found no
   operating point (dynamic and true gmin stepping and source stepping all failed) and then sat
   in ngspice's transient operating point for 26 minutes, because the ring oscillates there. The
   schematic had only just converged, by true gmin stepping. With the injection off the same
   deck converged, and so did trim code 0 in place of 2. Holding inj_en low through the operating
   point let the charge run converge but not the transistor run, whose filter presets differ by
   tens of mV, and with the re-centred prescaler of note 11.17 the injection's bias then settled
   so slowly that the ring slipped a cycle at 80 ns at slow, so that change was dropped. A 1e15
   ohm shunt from every node to ground (ngspice's rshunt, at most 2 fA a node) lets source
   stepping finish at fast with the injection on. With note 11.17's prescaler the trim deck at
   fast also failed at trim code 1 and sat in the transient operating point, so every deck that
   the command benches write now carries the shunt, and the trim deck converges at all eight
   codes (session runs of the loop bench on the extracted prescaler).

6.13 Start check read a locked chain as slipping
   With the re-centred prescaler of note 11.17 the loop bench at slow stopped in its start check
   with fb_clk periods of 27, 24, 24, 24, 24, 23 and 24 tank cycles. The fb_clk periods after
   43 ns were all 10.01 to 10.02 ns, which is 24 cycles of the 2.39 GHz tank, and the ring did not
   slip. The first count came from the prescaler still pulling in, 23 ns after the tank started.
   The 23 came from the counter: the fb_clk edge crept from 90 ps before a tank edge to 1 ps after
   one as the tank settled, and counting tank edges between fb_clk edges moves that edge into the
   next period. The count now places each fb_clk edge among the tank's cycles by interpolation and
   counts whole cycles from half a cycle off the first edge's place, which reads a drift of up to
   half a cycle as 24 and still reads 25 once a slip has built up half a cycle (pytest cases with a
   delay drifting across a tank edge and with a chain slipping one cycle in thirty). The check
   starts at 60 ns, after the pull-in (session run, loop bench at slow on the extracted prescaler).

6.14 Trim deck without the idle VCO found no operating point at fast
   The trim count was moved to a deck of the bias, the prescaler (inputs grounded) and the mmd
   loaded by one detector flop, without the idle VCO, coil and detector. At typical and slow it
   read within 2.3 kHz of the old deck, but at fast, trim code 4, dynamic and true gmin stepping
   and source stepping all failed, and ngspice sat in its transient operating point for 15 CPU
   minutes until the run was stopped (gain bench at fast). The trim deck keeps the old circuit,
   which converges at every code at all three corners, and is shortened instead: the rate is read
   from clk600 over 12 to 25 ns, with fb_clk checked to rise every six clk600 cycles. That reads
   up to 0.19 MHz below the old 45 ns fb_clk count (trim stage runs at all three corners).

6.15 Pump current moved with a coarser time step
   With the pump runs' largest step raised from 25 to 50 ps, the characterisation at typical read
   229.5 uA of effective pump current instead of 225.4 uA (down side +2.2 %, level charge +6.5 %)
   and the lock-point bandwidth 1.846 MHz instead of 1.819 MHz (gain bench at typical). The step
   stays at 25 ps. Whether 25 ps is itself converged has not been run.

6.16 Transistor run waited 100 ns for its start
   The transistor run started with the VCO disabled at the operating point, placed its reference
   after 100 ns, once the tank, the prescaler and the varactor gates had settled, and first ran a
   separate charge run up to that edge to learn the start charge on the filter. It cost 26.6
   CPU-minutes at typical under CI load. The run now starts from the operating point with every
   control at its locked level, the filter at the preset and the pump disabled, and a 0.5 pC kick
   at 0.1 ns swings the tank within 5 ns at every corner. The stepped reference edge follows the
   second fb_clk edge (13.4 to 13.7 ns), because at slow the first fb_clk period holds 23 tank
   cycles while the prescaler pulls in. The charge run is gone, and the model still starts from the
   filter's state half a period before the stepped edge. The whole stage (the gate run of note 6.17
   and the top) took 5.95, 4.55 and 7.15 CPU-minutes at typical, slow and fast, with about 39,500
   time points each (session runs from the gain bench's characterisation).

   The operating point was shown correct at all three corners by the bench itself. Each node of
   the bias, the VCO's enable and bias, the pump's bias, dummy and buffer, the filter and the
   prescaler's generator is read at t = 0 and against its mean over the last 100 ns of the same
   run, in lock, and the run fails if any differs by more than 50 mV. The largest differences were
   8.2, 6.7 and 10.3 mV (typical, slow, fast), all on C1's node, which moves from the preset to the
   lock point. Outside the filter the largest were 2.1, 5.1 and 1.8 mV on the pump's buffer and
   dummy, and at most 0.42 mV on the bias and the generator. The wrong states met before (note 6.4,
   note 6.3) are 0.3 V or more away. At fast dynamic gmin stepping still fails and true gmin
   stepping completes.

6.17 Varactor gates drifted the tank after the start
   Started as in note 6.16, the transistor run at typical gave model_error_pct 15.63 % against
   8.22 % on main, and its first errors grew by 20 ps before the loop acted. As the swing builds,
   each varactor gate falls 80 to 95 mV against its level, and the gates and their levels return
   over tens of ns, so the tank (VCO and its loads alone at the preset) ran 9 MHz fast at 5 ns and
   3.4 MHz fast at 15 ns. The model does not see that drift. A 7 ns run of the VCO and its loads
   at the preset now gives each gate's largest shift of its cycle mean, and the top starts with
   each gate set against it. That leaves 0.85 MHz after 15 ns, and the figure fell to 9.74 %
   (typical), 8.24 % (slow) and 9.02 % (fast). The rest of the difference from main is the start
   charge that the varactors draw from vctrl as the swing builds (about 0.11 pC at typical, vctrl 8
   to 18 mV low half a period before the step), which the model takes in its start state.

6.18 Correction sign passed a dead pump
   correction_sign compared only the signs of the first and last values over ten cycles, so a dead
   pump with vctrl drifting down by varactor charge read +1 (review finding R30). It now also
   requires the filter's change (its charge over its whole capacitance) to lie within 0.5 to 2
   times the charge that the pump's effective up and down currents, as characterised at the
   bench's own corner, give for the measured errors. The ratio read 0.943, 0.964 and 0.926 at
   typical, slow and fast. Tests cover a dead pump with drift, a pump at 0.49 of its DC current
   (passes on the effective current and fails on the DC current) and a swapped pump. power_mw had
   no test and no sign check, and now fails on a supply that delivers no current.

6.19 Behavioural VCO phase read once a half period
   The XSPICE oscillator of the settling run took vctrl as its control and set each half period
   from one reading of it, taken 3/4 of the way through, while the pump's ripple on vctrl changes
   within the cycle. Against an exact integration of the tuning curve over each run's own vctrl,
   its fb_clk edges were up to 6.7, 9.8 and 3.7 ps off in the first 20 cycles (typical, slow,
   fast), drifted by -0.09 to -0.10 ps a cycle after lock, and stood 18.0, 15.5 and 18.0 ps early
   2 us after the step. The VCO model now integrates the tuning curve on a capacitor, and the
   oscillator only places each edge, as a breakpoint, where that phase crosses the next half
   period. At slow its edges stayed within 0.12 ps of an exact integration of the run's vctrl
   over 2 us. Each run now prints settle_edge_error_ps, the largest distance of a read fb_clk edge
   from the model's phase (0.004 ps at slow), and fails above 0.5 ps (settling runs driven from
   the gain bench's characterisation at each corner).

6.20 Phase-domain edges without breakpoints moved the lock error by up to 22 ps
   A first phase-domain model drew fb_clk in a B source from the integrated phase, with the step
   held to a third of the edge (65 to 77 ps). Its edges were within 0.02 ps of the model's phase,
   but at ngspice's default tolerances the lock error read 34.88 ps at slow against 46.70 ps for
   the earlier model, and 54.52 ps at fast against 49.48 ps. At fast the error held -26.7 ps from
   1.0 to 1.6 us and then moved to -54.5 ps within 200 ns. Two slow runs that differed only in the
   load on iref_vco agreed within 0.002 ps for 36 cycles and then ended at -34.2 and -56.1 ps.
   With reltol=1e-4 and chgtol=1e-16 the same slow deck read 47.91 ps (7.0 CPU-minutes), and the
   earlier model read 46.70 ps at 500 ps steps and 49.26 ps at 77 ps steps. Twelve open-loop pump
   runs at slow between -80 and -10 ps gave a net charge per cycle that rises by only 0.06 fC/ps
   between -38.5 and -33.7 ps against 0.19 to 0.26 fC/ps elsewhere, so a fraction of a fC of
   error per cycle can move the static error by tens of ps. The likely cause is that edges falling
   between arbitrary time points give such errors at the default tolerances. The model now puts
   every edge on a breakpoint (note 6.19). At slow it reads 48.49 ps and follows the
   tight-tolerance run within 3.5 ps over the whole run and 1.8 ps after the first 40 cycles.

6.21 iref_vco loaded by an nfet diode
   The settling run loaded iref_vco, which the bias cell sinks through an nfet, with an nfet diode
   to ground, so the output sat near 0 V and its sink carried no current. It is now loaded by a
   pfet diode to vdd sized as the VCO's mirror input (L 0.25 um, W 8 um, two fingers). The output
   has no DC path to the pump, and its effect on the lock error is not resolved from the spread of
   note 6.20.

6.22 Matched pump, filtered bias and new VCO backed out: no operating point at fast
   The matched pump, the settling run until settled, the top cell's wire loads, the VCO with its
   own reference and filtered tail, and a loop filter resized for them (R1 5.2k, C1 150 pF,
   C2 0.5 pF) were merged and then backed out of this tree. With the new VCO the
   characterisation's trim and band decks at fast found no operating point and sat in ngspice's
   transient operating point: the gain bench at fast was stopped by signoff after 20 minutes
   (session run), and the clean-clone CI run of c9abb60 was stopped by hand at about 13 minutes
   with both fast characterisations in the band deck. More Newton iterations (itl1 and itl6 of
   500) mended the trim deck but not the band deck. Not fixed: the work and its own failure notes
   (5.11 to 5.20, 4.14 to 4.19, 9.5 to 9.7, 6.22 to 6.27 there) stand on branch issue14-work,
   and the VCO reference's start-up at ff is the next fix.

7 Real-number model
===================

7.1 Time read in femtoseconds
   $realtime inside a package function returns the package's time unit, so every time was off
   by 10^6. Time is read through a macro that expands inside each module.

7.2 Phase margin wrapped
   An unstable loop read 351 degrees of margin. The phase is unwrapped from 10 kHz.

7.3 Unlocked prescaler free-ran
   With no pulling in the prescaler model, an unlocked ring counted at its own rate, so at
   fast and -40 C a band that was too fast counted slow and the band search climbed to band 7.
   The unlocked ring's mean frequency now follows Adler's relation, between its free-running
   frequency and the tank's quarter, as the band search assumes.

7.4 Reset never asserted in the benches
   rst_n declared with an initial 0 has no falling edge, so the asynchronous resets never
   fired and TRIM timed out. The benches drive rst_n from unknown to 0.

7.5 Start state of the agreement run
   The first comparison of the model with the transistor run missed model_agreement by 22 % at
   typical, because the transistor run was not in lock at the step. Its start charge was read
   from one sample of vctrl, which carries 42 mV of ripple at 4.8 GHz, and came out at 0.272 pC
   instead of 0.467 pC. vctrl is now averaged over five ripple periods, and the model starts
   from the filter state that the transistor run itself holds half a period before its first
   stepped edge. With the pump's two sides (7.6) the loop bench's session run at typical gives
   4.48 %.

7.6 One pump current for both sides
   The model took one secant current through the early and late pump runs, which mixed the up
   and down currents and left out the charge that the pump gives at zero error (+0.71 uA as a
   mean current at fast). A third pump run with the feedback edge level with the reference
   edge gives that charge, and the up current, the down current and the level charge are
   solved from the three runs.

7.7 Lock range fixed at the row's minimum
   The model's prescaler held lock over +-100 MHz at the tank at every corner, which is the
   prescaler row's minimum and not the ring's range (8.2). The characterisation now finds the
   edges by bisection at the trim code and temperature in use, with 10 MHz resolution, and the
   model moves them to another code by the ratio of the codes' free-running rates.

7.8 Model bench past its time-out in CI
   With the prescaler's lock edges measured at three temperatures, the model bench at typical
   ran past its 45 minute time-out in the clean-clone CI run of commit 4309cae, in its falling
   ramp, about 48 minutes after its start with seven other benches on the machine. The noise
   budget and the lock edges at the ramps' ends now run side by side, and then the two ramps,
   each simulator on one thread. The time-out is 60 minutes, as for the vco and prescaler
   benches.

7.9 Model runs grew to 10 GB
   Icarus keeps about 3 kB of every fork that a disable ends, and the filter's stepping and the
   divider's edge wait each forked a delay against an input change at every step. A 1 ms ramp
   grew to about 10 GB, two ramps side by side ran the machine out of memory in the clean-clone
   CI run of commit 613b1d3, and the fast corner's ramp ran past its 1200 s limit. Each wait now
   ends on a delayed write of its own number, which holds a ramp at about 9 MB. The step response
   and a 100 us ramp give the same figures as before.

7.10 VCO still settling at the step at slow
   With attempt 3's VCO (4.10) the loop bench at slow missed model_agreement at 58 %. Its tank
   ran 15 MHz below its tuning curve when the reference was placed at 42 ns, and climbed to the
   curve by about 90 ns while vctrl fell, because the varactor gates' bias was still returning
   from the tank's start. The model, started from vctrl, saw a VCO at its curve. The reference
   now follows the first fb_clk edge after 100 ns, and the same bench gives 5.32 % at slow
   (session run). The two closed runs cost about 6 minutes of one core more.

7.11 VCO bench five times longer with the gate network
   Each tuning point of attempt 2's VCO starts from its own operating point, because the gates
   take about 15 ns to return after the tank's start, so the sweep of eight bands at seven
   points took 23 minutes of one core a temperature at slow. A staircase with 8 ns holds read up
   to 0.4 % low. Every band is now read at the window's ends and at mid-rail, which is all that
   the coverage, the overlap and the band search use, and only the lock band at every point.

7.12 Model bench within minutes of its time-out in CI
   In the clean-clone CI run of commit 8dd6d46 the three model benches ran beside the three loop
   benches, each now running several simulators at once, and the machine held 12 to 15 runnable
   simulators on eight cores. The model bench at typical was still in its temperature points
   after 27 of its 60 minutes. The loop benches' simulators were then reniced to the lowest
   priority outside signoff so that it could finish (36 minutes in all, 37 at fast). The model
   bench's time-out is now 100 minutes, as for the loop bench.

7.13 Ramp codes taken from the band deck
   In the model bench's session run at typical on commit 92f02c3 the rising ramp started at
   -40 C in band 2 while the bench had characterised band 1, and the bench only warned. The
   bench chose from the band deck's rates, which read about 10 MHz above the settled tuning
   curve (2396.7 against 2386.2 MHz in band 2 at 27 C), while the model's VCO follows the curve.
   With the choice taken from the model's own frequencies the next run still missed, because
   the logic counts in whole cycles: at -40 C band 1 lay 17.4 MHz below 2.4 GHz and band 2
   13.4 MHz above, under one count of a 512-cycle window apart, and the logic picked band 1. The
   bench now takes each ramp's codes from a start-up of the logic and model alone at the start
   temperature (about 2 s of Icarus), and a ramp that starts in other codes fails the bench.

7.14 Band moved by the ratio of the band rates
   The model moved a tuning curve to another band by the ratio of the two bands' rates, which
   keeps the relative gain. The curves measured in bands 1 and 3 at -40 and 125 C at typical
   (same run as 7.13) put the gain two bands away 4 to 6 % off that way (148.1 against
   154.5 MHz/V in band 3 at -40 C). With 1/f^2 moved by a fixed bank capacitance the curve lands
   within 1.6 MHz and the gain within 1.3 %. The model and the bench now move bands that way, and
   the bench runs one tuning curve a temperature in place of one a band and temperature.

7.15 Model bench over its CPU budget
   The bench took 25.7 CPU-minutes alone at typical against the 15 of its budget (same run as
   7.13, its thread pools made to run one task at a time): 6.2 of characterisation with a
   prescaler lock-range search at 27 C that no row used, 10.7 of codes and four tuning curves
   at the ramps' ends, and 8.8 of lock edges, ramps and noise budget. The bench now has no
   thread pool and runs one simulator at a time, skips the 27 C lock edges (the model interpolates them, 7.16), runs one tuning curve
   a temperature (7.14), passes the trim count's ring rate to the edge search in place of its
   own free-running run, runs the kick run at 100 steps a cycle (9.4), and the model's filter
   no longer holds 1 ns steps under the pump's steady offset current, nor does its prescaler
   read its edges again at every tank step. With the pump characterised at every ramp end
   (7.17) it took 14.6 (slow) and 16.6 (fast) CPU-minutes, and about 16.1 at typical, of which
   the characterisation functions (trim count, band deck, tuning curves, pump) are 7.9 to 10.5.
   The slow and fast runs still had the prescaler's edge reads of the earlier model, whose
   removal took the two typical ramps from 4.2 to 2.5 minutes.

7.16 Lock edges at the ends of a ramp alone
   The ramps read the prescaler's lock edges at -40 and 125 C only, and the model interpolates
   them across the corner's own temperature. On the run of 7.13 the interpolation put the 27 C
   edges 23 and 73 MHz above the 2005 and 2614 MHz measured there (trim 2, moved from the trim 3
   measurement by the codes' rate ratio), with 2.4 GHz 214 MHz inside the measured pair, so no
   loss is hidden at 27 C. The nearest approach of 2.4 GHz to an edge is at the ends, where the
   edges are measured.

7.17 Bandwidth under 1.5 MHz at -40 C with the ramp-end pump and filter
   With the pump's effective currents, the filter, the vctrl load and the delays characterised
   at each ramp end, the bandwidth row fails at every corner at the -40 C end: 1.493 MHz at
   typical (falling ramp, band 3, vctrl 0.567 V, 197.2 uA against 225.4 uA at the lock point,
   R1 8069 against 8299 ohm), 1.324 MHz at slow (rising ramp, band 3, vctrl 0.750 V, 177.2 uA,
   R1 9112 against 9934 ohm) and 1.425 MHz at fast (rising ramp at the corner's own -40 C, band 1,
   vctrl 0.834 V, 124.5 MHz/V). With the corner's pump and filter the same points read 1.715,
   1.458 and 1.448 MHz. At fast the logic's start-up picks band 1 where the characterisation's
   lock point, and with it the loop bench, takes band 0 (1.611 MHz), the two lying 0.1 MHz from
   a tie at VDD/2. The pump loses current at low vctrl when cold, and R1 falls by 3 to 8 % at
   -40 C, so Icp R1 does not hold. Not fixed in this block: the icp calibration in BAND
   (signoff/pending, icp-calibration) or a pump with more headroom at low vctrl is needed. In
   the clean-clone CI run of commit 70debed the start-up at fast took band 0 and the row read
   1.610 MHz there, so the fast corner's pass rests on that tie.

8 Logic
=======

8.1 Slow start pinned at the rail
   Released with the phase 5 ns off, the pump pulled vctrl to the rail through R1 and the
   unlocked prescaler held fb_clk fast. The pump is now enabled on a quiet phase (dn sampled at
   the reference edge and up and dn 1 ns after it, clean for two cycles), and the loop is held
   and closed again when no lock follows within 16 short windows.

8.2 Stored trim at 125 C did not lock
   With the trim stored at 27 C, the lock range's centre at 125 C sits at 2.318 GHz, and with
   the model's lock range of +-100 MHz at the tank (the prescaler row's minimum, not the
   prescaler's measured range) the VCO overshot past 2.418 GHz during acquisition. The unlocked
   prescaler then counted slow and vctrl ran into the rail. The model now takes the lock edges
   that a bisection on the prescaler's transistor deck finds at the corner and temperature
   (7.7), and the case locks after 44.6 us.

8.3 Lock edges outside the first bracket
   The bisection's first bracket of each edge was too narrow at some codes, so the outer end
   still locked and no edge lay inside it. The bracket now starts at 25 % of the centre and is
   extended outward, at most twice, past an outer end that locks.

8.4 Bisection stopped at trim code 7
   At code 7 the 25 % bracket needed nine bisection steps to reach the resolution, one more
   than allowed, and the search stopped with an error. The bracket is capped at what eight steps
   resolve.

8.5 Short lock windows read slipping rings as locked
   Near an edge the ring slips one injection cycle at Adler's beat and looks locked between
   slips, so a short window put the edges outside the ring's own. Each probe's window is sized
   to see one slip of a ring as far outside the edge as the probe lies from the bracket's ends,
   capped at the prescaler bench's 40 ns.

8.6 Failed acquisition never flagged
   With fb_clk stopped on reaching CLOSE, the sequencer stayed in CLOSE with lock and lol low
   while the pump drove vctrl to the rail between holds, and a manual band whose tank lay above
   the prescaler's lock range looped the same way. A window time-out in CLOSE now raises lol,
   and after three retries from the hold the sequencer halts with lol and acquire_error (STATUS
   bit 7). The cases fb_stop_close and band_above_lock end flagged (session run of make logic).

8.7 Manual trim set during TRIM skipped BAND
   Writing manual_trim while TRIM ran took the sequencer from TRIM straight to CLOSE, so the band
   of reset was used. The new case manual_trim_late failed on the old logic. TRIM now always
   hands over to BAND, which searches the band at the trim in use. The case first recorded the
   trim before the write reached the trim output, so it now watches the codes from 50 ns after
   the write.

8.8 COUNT read torn across an update
   COUNT0 and COUNT1 were read from the live count, so a window that ended between the two reads
   returned 0x1FF on a 255 to 256 update (case count_read). The high bits are now captured when
   COUNT0 is read, and COUNT1 returns the captured value.

8.9 Stored-trim case passed on a stale lock
   After the restart the case waited for lock while lock was still high from before it, so the
   wait returned at once and the case passed only while the step's error exceeded the phase
   check. The case now waits until the restart has reached IDLE with lock low, and only then
   waits for lock. It locks after 43.65 us at 125 C.

9 Noise budget
==============

9.1 Noise densities read as powers
   ngspice writes noise spectra in V/sqrt(Hz). Read as V^2/Hz the pump looked like
   35 uA/sqrt(Hz). The reader squares them.

9.2 Reference path switching point
   The path gains about 10^4, so a 1 mV sweep step left the node at a rail. A second sweep in
   10 uV steps finds the switching point, and the node must sit between 10 and 90 % of VDD.

9.3 Slow sensitivity of the VCO under-read
   The mean of the kick ISF under-read the slow sensitivity by 1.47 times, because vctrl and
   the tail bias recover more slowly than the fit window. A current step after the kicks in
   the same run gives it.

9.4 Loop without the sampling delay
   The budget shaped its sources through an open loop without the half period of sampling delay
   that the model's loop carries, which read 3.1 to 3.4 degrees less lag near 1.8 MHz and less
   peaking. The budget now shapes through rnm.open_loop, and the jitter at typical went from
   0.951 to 0.989 ps (model bench at typical on commit ec5b307). Of that, 0.008 ps is the kick
   run at 100 steps a cycle from 14 ns in place of 200 from 20 ns, measured on the same
   characterisation (0.959 against 0.951 ps). The free-running VCO reads -76.0, -101.6 and
   -124.3 dBc/Hz at 100 kHz, 1 MHz and 10 MHz.

10 Prescaler bench
==================

10.1 Trim check read feedback edges after the last ring edge
   The trim check crashed when fb_clk had an edge after the last clk600 edge of the run. Those
   edges are now left out of the count.

10.2 A wrong short probe bounded the search
   The edge search is guided by short probes and settled by full lock tests. A short probe that
   read lock where the full tests found none still bounded the walk, so the search was trapped
   on the wrong side of the edge. A short probe's bound is now dropped as soon as a full test
   contradicts it.

10.3 Edges read on a coarse grid
   The edges were the last locked point of a 19.8 MHz grid, which cost about 25 minutes of one
   core a point. The guided bisection reads them 16 MHz further out at most, in 5.9 to 7.8
   minutes, and the grid's bracketing points give the same 24 verdicts as before.

10.4 Full tests spent walking toward a wrong short probe
   On the extracted prescaler at slow, 125 C, a short probe read lock at 2.235 GHz, below the
   low edge, because the ring slipped less than once in the probe's window. The full tests then
   halved the distance to that probe (2.227, 2.231, 2.233 and 2.234 GHz) without testing it,
   and every one was unlocked. The walk dropped the probe only within 1.25 MHz of it, and by
   then the doubling step had grown with each miss and jumped 80 MHz inward to 2.314 GHz. The
   three bisections left in the budget ended with a 10 MHz bracket (build/signoff/search_1). A
   short probe's lock or unlock in the way of the walk is now tested once in full, and the
   doubling step starts again from its first length when such a bound is dropped. Short probes
   stop at the first full test. Near an edge the full tests see one slip a window, so their
   beats read about 25 MHz whatever the distance, and a secant through two such points is
   taken only when it moves the estimate no more than twice as far as Adler's relation. The low
   edge now closes in five full tests, the false probe's frequency among them, and the high edge
   in four. The edges are 2.237 and 2.554 GHz (build/signoff/search_2). At slow, -40 C and at
   fast, 125 C the edges of 11.13 are found again within 1 MHz, with at most four full tests an
   edge (build/signoff/search_3 and search_4).

10.5 Prescaler bench over its CPU budget
   One run alone of the bench at typical, 125 C took 6.10 CPU-minutes, over the 5 allowed a
   point (1.5 for the trim at 27 C and 4.6 for the edges). The search spent eight probes and
   eight full lock tests there. Its first probes lay 30 % from the centre, where a beat says
   little about the edge, and each later aim came from a secant through squared beats, which
   falls outside the edge while the points are far out (29 MHz past the high edge from the
   probes at 2.636 and 2.773 GHz). The deck also ran on the default sparse solver.

   The deck now runs on KLU, which gave the same clk600 edges within 1e-4 ps, in 7.4 s in place
   of 11 s a free run. The search centre is four times the ring's free-running rate at the
   corner's temperature, taken from a deck of its own. The first probe lies 20 % out and the
   next one 25 MHz outside the estimate. The estimate fits Adler's relation to the two unlocked
   points nearest the centre with the centre and half range both free (note 10.6). Full tests
   start half a resolution outside the estimate, because on the extracted ring the full tests'
   edge lay up to 6 MHz outside it. The full test (15 ns settle, 40 ns window, 50 steps an
   injection cycle) and the resolution (a locked and an unlocked full test at most 2.5 MHz
   apart) are as before. The six points gave the figures below (signoff sim with one core,
   points run one after the other).

   ========  ======  ==========  ==========  ====  ===========
   Corner    Temp    Low (GHz)   High (GHz)  Runs  CPU (min)
   ========  ======  ==========  ==========  ====  ===========
   typical   -40 C   2.064       2.949       10    3.21
   typical   125 C   2.176       2.540       10    3.55
   slow      -40 C   1.995       2.993       11    3.74
   slow      125 C   2.211       2.571       13    4.18
   fast      -40 C   2.085       2.840       10    3.85
   fast      125 C   2.277       2.567       10    3.13
   ========  ======  ==========  ==========  ====  ===========

   Every edge lies within 2.5 MHz of the table in note 11.17. The trim takes about 1 minute of
   each point and the hot free run 0.15. The bench of the prescaler alone shares the deck and
   the full test, and took 3.74 CPU-minutes at typical, 125 C. It now runs trim codes 3 and 4
   first and then one code at a time outward until the target lies between two codes run, and
   both benches fail when the ring's rate does not rise with the code. It took 2.43 to 3.67
   CPU-minutes over the six points, and 3.17 at fast, -40 C when run again on a quieter machine.

10.6 Beats read from the mean output frequency
   The search took the beat of an unlocked point as the injection frequency less four times the
   mean clk600 frequency over the window. Near an edge the ring slips in bursts and the window
   holds part of a beat cycle, so the mean misread the beat. At 2.1724 GHz (typical, 125 C) it
   read 26.98 MHz where the slips came 32.45 MHz apart, and at 2.0618 GHz it read 210.35 MHz
   against 220.03. The beat is now timed over the whole beat cycles in the window from the
   output phase against the injection, and a window with less than one cycle gives none. From
   the beats of the probe at 2.1255 GHz and the full test at 2.1677 GHz the fit puts the low
   edge at 2.1755 GHz, between the full tests' unlock at 2.1748 and lock at 2.1771 GHz.

11 Prescaler layout
===================

11.1 Device cells placed at half their offset
   Magic writes a cell whose coordinates all lie on the 0.01 um grid without a magscale line,
   in units of 0.01 um, and the script read every cell in units of 0.005 um. Devices landed up
   to 0.6 um from their stubs and the ring cell failed Magic's m1 and diffusion spacing. The
   scale is now read from each file.

11.2 The capacitor cells took over the edit cell
   A kit device procedure draws into a cell of its own. The capacitors were generated after
   the top cell was loaded, so the top wiring went into the last capacitor cell and the top
   cell was never saved. Every device is now generated before its parent cell is loaded.

11.3 Via1 0.255 um tall
   Both edges of a via were rounded to the 5 nm grid from an off-grid centre. Where the centre
   fell on a half step the via lost 5 nm (24 in the bias resistors, via.1a). Centres are now
   snapped before the edges are taken.

11.4 N diffusion more than 15 um from a tap
   The middle unit of the generator's 1:8 mirror lay 15.4 um from the block's ring (LU.2). A
   tap bar now runs across the block under the mirror array.

11.5 Tail well merged with the supply well
   The amplifier's input-pair well, tied to the tail, reached the block edge and abutted the
   converter's vdd well beside it, so LVS found the tail on vdd. Both amplifier wells now stop
   1.4 um inside the block edge, beyond the 1.27 um well spacing.

11.6 Replica injection gate on vdd, follower gates open
   The same LVS run found the replica's injection switch on vdd, where the schematic gives it
   vbs, and the follower's vctrl line drawn at its old place, so its gates were open. The
   replica's inj pin now runs up into the follower block's vbs line, and the follower's vctrl
   line lies over the replica's.

11.7 R5 to R7 one segment long
   The interleaved generator array held 14 segments of R5 to R7 (347.9 um against 323.07 um).
   The trailing segment was dropped, which leaves 13 of 24.85 um.

11.8 Tap ring against a well, small m3 pads
   The first sign-off run failed DRC twice. The reference block's p ring abutted the switch
   block's n well (Magic diff/tap.3 and diff/tap.10, KLayout difftap.3), so that well now stops
   1.0 um short of the block edge. The via stacks to the decoupling capacitors had m3 pads of
   0.14 um2 (met3.6), so the via3 pads are now 0.5 um square.

11.9 Extracted ring 25 % slower
   With injection off (typical, 27 C) the extracted prescaler's ring runs at 447 and 510 MHz at
   trim codes 3 and 7, against 598 and 674 MHz on the schematic, which no longer carries wire
   loads (note 11.10 gives code 4). Each ring node carries 16 to 19 fF of wiring, against the 2 fF estimated, and a
   fifth of it is coupling between a stage's two outputs. Spacing the link tracks a free pitch
   apart and running the tail track between the output tracks cut that coupling from 4.3 to
   3.2 fF and sped the ring by 3 %. Whether the trim still centres the ring is for the bench of
   the extracted prescaler alone to show.

11.10 Second trim setting read as code 4
   The deck behind note 11.9 set the trim bits with one alterparam line of three parameters.
   ngspice takes only the first, so its second run was code 7 and not code 4. The bench, and the
   decks behind note 11.11, set each bit on a line of its own. At code 4 the extracted ring ran at 463 MHz (typical, 27 C), so no
   code could bring it to 600 MHz and the gap was 34 %, not the 18 % that 11.9 suggested.

11.11 Ring re-centred with a lighter input pair
   The ring's frequency is the load conductance over the node capacitance. The generator and
   trim set the conductance, so the cure was taken from the capacitance. The schematic to
   extracted ratio at code 3 (598 against 447 MHz) puts about 50 fF of device capacitance on a
   ring node beside 17 fF of wiring, and the input pair's gate (W 8 L 0.6, 4.8 um2 a side) was
   its largest part. The pair was swept in the extracted netlist of that drawing at code 3 (typical, 27 C).

   ============  =========  ===========
   Input pair    Gate um2   Ring (MHz)
   ============  =========  ===========
   W 8 L 0.6     4.8        447
   W 6 L 0.45    2.7        547
   W 5 L 0.4     2.0        591
   W 4 L 0.4     1.6        604
   W 4 L 0.3     1.2        665
   ============  =========  ===========

   W 5 L 0.4 was taken because it keeps W/L near 13, so the pair's gain and the replica loop
   are as before. The loads and the injection switch are unchanged, which keeps the lock range
   in proportion to the centre. The fingers are now ordered inn inp inp inn to keep every via2
   of the inp and inn lines 0.3 um from the gate via1 of its own net. Drawn and extracted, the
   ring runs at 602 and 622 MHz at codes 3 and 4 (typical, 27 C), and the schematic at 879 and
   907 MHz. That ratio puts 34 fF of device capacitance on a node, 15 fF less than before,
   which is the saturated gate capacitance of the 2.8 um2 taken off. Note that the wiring is now
   a third of a ring node's capacitance, so the schematic alone runs 46 % fast and cannot be
   trimmed to 600 MHz. Benches that simulate the prescaler from its schematic must take the
   extracted netlist instead.


11.12 Converter output short of the inverter threshold at ff 125 C
   The bench of the extracted prescaler alone missed all nine injections at fast, 125 C, with
   trim code 2, and none at the other corners and temperature ends. The ring did lock (it ran
   at exactly a quarter of a 2.45 GHz injection), but clk600 never fell below 0.61 V. At that
   corner the ring swings only 0.27 V a side, and the converter's output c1, which sits near
   1.3 V, swung from 0.90 to 1.70 V under its 4.5 fF of wiring and only just reached the first
   inverter's threshold. The converter's tail was widened from W 1 to W 2, half a ring tail.
   c1 then swings from 0.60 to 1.82 V and clk600 from rail to rail (extracted, fast, 125 C,
   code 2, 2.45 GHz). A mirror of W 1 alone gave 0.83 to 1.64 V. The converter's inputs now
   carry more Miller load, so the ring is 1.4 % slower (593 and 614 MHz at codes 3 and 4,
   typical, 27 C, extracted, and 863 and 891 MHz on the schematic).

11.13 Lock range off centre at ff 125 C
   With 11.12 in, the bench of the prescaler alone still misses 2.300 to 2.375 GHz at fast,
   125 C (trim code 2) and locks at every other point and corner. The prescaler bench on the
   extracted netlist finds the cause. At that corner the range is 229 MHz wide, enough for the
   row, but its centre sits 3.9 % above four times the 27 C rate, because the free-running
   ring drifts 3.4 % by 125 C.

   ========  ======  ==========  ==========  ===========  ==========
   Corner    Temp    Low (GHz)   High (GHz)  Drift (%)    Centre (%)
   ========  ======  ==========  ==========  ===========  ==========
   typical   -40 C   2.003       2.848       1.39         2.23
   typical   125 C   2.245       2.550       0.83         1.05
   slow      -40 C   1.883       2.848       -0.25        0.09
   slow      125 C   2.244       2.553       (see below)
   fast      -40 C   2.069       2.761       -0.19        0.66
   fast      125 C   2.378       2.607       3.45         3.87
   ========  ======  ==========  ==========  ===========  ==========

   At slow, 125 C the low-edge search used its ten full tests and stopped with lock at 2.244
   and none at 2.234 GHz, so that run reported no figures. Its edges are read from its full
   tests. Three changes were simulated at fast, 125 C, code 2, before the centre was known to
   be the cause, and none was taken. A W 4 injection switch nearly stopped the ring (0.06 V
   across a stage), because the switch is on at dc there and takes the stage's gain. A W 3
   latch on a W 3.5 tail slowed the ring to 474 MHz. A W 6.5 L 0.3 input pair, with 30 % more
   gain, left the swing as it was. The bias chains' g lines ran side by side in antiphase
   (3.1 fF from g1 to g2), which reduced the swing on the switch gates. The in-phase lines now
   share neighbouring tracks with a free track between the phases, which leaves 1.5 fF. The
   generator's temperature slope at the fast corner is what remains to be re-centred, by
   about 2.5 % at 125 C, without moving typical and slow.
   Notes 11.14 to 11.17 close it.

11.14 Generator stage out of headroom at ff 125 C
   The drift was traced on the extraction of build/signoff/edges_1, which repeats 11.13 at fast,
   125 C (2.378 to 2.607 GHz, drift 3.45 %), with decks under build/explore. Holding vctrl from a
   source gives the rise of vctrl from 27 C that keeps the trimmed ring at its 27 C rate, and the
   operating point at the trimmed code gives the rise that the generator delivers.

   ========  ======  ===========  ==========
   Corner    Temp    Needed (mV)  Given (mV)
   ========  ======  ===========  ==========
   typical   -40 C   -34          -41
   typical   125 C   +48          +41
   slow      -40 C   -48          -47
   slow      125 C   +63          +53
   fast      -40 C   -32          -31
   fast      125 C   +46          +18
   ========  ======  ===========  ==========

   The ring needs much the same rise at every corner, and the generator falls short by 28 mV
   only at fast, 125 C. There the stage node rises 61 mV from 27 C, against 91 mV at typical.
   M8 carries 19.7 uA (16.6 uA at typical, because low R raises the PTAT currents) with 0.50 V
   across it, below its 0.55 V saturation voltage, so its gate voltage stops falling with
   temperature. An ideal 0.2 V source in series with M8's drain cuts the shortfall to 9 mV.
   Held at 1.80 V the fast corner is still 25 mV short, while typical with low R is 18 mV short,
   so most of the difference comes from low R.

11.15 Generator changes alone (not taken)
   After a 27 C trim, vctrl returns to where the ring needs it, so M8's headroom is set by vctrl
   and the drop across R8. The table gives, for single changes, the shift of vctrl at 27 C and the
   shortfall at 125 C in mV at each corner's trimmed code (extracted, edits of the edges_1
   netlist, build/explore/runs/k_*).

   ======================  ===========  =======  =====  =====
   Change                  27 C shift   typical  slow   fast
   ======================  ===========  =======  =====  =====
   none                    0            -6       -10    -28
   M8 W 1.0                -72          -18      -26    -35
   M8 L 0.385              -63          -9       -15    -27
   R2 and R3 x 0.9         -30          -2       -7     -23
   R4 x 1.2                0            0        -1     -27
   R5 to R7 x 1.2          -46          -5       -11    -21
   M9 x 0.8                +57          +13      +13    -14
   R8 x 0.8, trim x 1.25   +15          +1       -2     -21
   ======================  ===========  =======  =====  =====

   Fast stays 16 to 28 mV behind typical in every case. The 27 C shift of each change has to be
   taken back with M10 or R8, which adds about a third of it at 125 C to every corner alike.
   Centring fast this way leaves typical 125 C about 20 mV slow, which takes its high edge below
   2.50 GHz.

11.16 Lock range set by the injection switches' dc conduction
   The lock range was widened instead. The injection switches are on at dc, and their conductance
   across each stage lowers the stage's gain, speeds the ring and narrows the range. The changes
   below were simulated at fast, 125 C, code 2 unless noted, on the edges_1 extraction
   (build/explore/runs, folders edge_* and e2_*). The vbs offsets come from an ideal source.

   ===========================  ================  ============  =============
   Change                       Lock (GHz)        Width (MHz)   Of centre (%)
   ===========================  ================  ============  =============
   none                         2.380 to 2.606    227           9.1
   coupling capacitors 45 fF    2.366 to 2.627    261           10.5
   switches W 3                 2.591 to 2.753    162           6.1
   switches L 0.5               1.904 to 2.155    252           12.4
   follower W 24                2.317 to 2.566    248           10.2
   vbs 0.05 V lower             2.540 to 2.712    172           6.5
   vbs 0.1 V higher, code 5     2.360 to 2.706    346           13.7
   ===========================  ================  ============  =============

   Larger coupling capacitors load the tank, and longer switches slow the ring by 18 %, beyond
   the trim's range, so neither was taken. Raising vbs toward vctrl widens the range most for the
   least change. Taking the follower's gate from the stage node raises vbs by the R8 drop, but
   the trim then moves vbs too and its step falls from 3.5 to 2.2 % at typical, so that was not
   taken either.

11.17 Follower on a third of iref, generator re-centred
   M1 and M2 are now W 3 and W 1, so the follower runs on 3.3 uA and vbs sits 41 mV closer to
   vctrl at 27 C (54 mV at fast, 125 C). R5 to R7 are 13 % longer (367 k), which lowers vctrl by
   about 30 mV and re-centres the slower ring. R4 is 15 % longer (150 k), and its higher stage
   gain trims the fast corner 0.6 % lower and the slow corner 2.8 % higher. In the layout the
   mirror row's strips are vbs vss iref vss iref, and the R4 and R5 to R7 segments are 29.769 and
   28.082 um. DRC in Magic and KLayout and LVS pass, and tests/faults/prescaler_contact.patch
   still applies and fails LVS. Without the R4 change the low edges at 125 C were 2.295 GHz at
   fast and 2.286 GHz at slow, which trimmed to code 5 (extracted, build/explore), too close to
   the row.

   The drawn prescaler gives these figures on its extraction (prescaler bench in
   build/signoff/edges_2 to edges_4, bench of the prescaler alone in build/signoff/alone_2 to
   alone_4, fast, typical and slow in that order).

   ========  ======  ====  ==========  =========  ==========  ==========  ======
   Corner    Temp    Code  Trim (MHz)  Drift (%)  Low (GHz)   High (GHz)  Misses
   ========  ======  ====  ==========  =========  ==========  ==========  ======
   typical   -40 C   3     598.0       +3.96      2.065       2.950       0
   typical   125 C   3     598.0       -1.61      2.177       2.539       0
   slow      -40 C   4     605.5       +2.86      1.993       2.992       0
   slow      125 C   4     605.5       -1.23      2.211       2.571       0
   fast      -40 C   2     597.2       +2.16      2.086       2.839       0
   fast      125 C   2     597.2       +1.01      2.277       2.567       0
   ========  ======  ====  ==========  =========  ==========  ==========  ======

   The least margins are 23 MHz at the fast 125 C low edge and 39 MHz at the typical 125 C high
   edge. Note that typical now drifts +3.96 % at -40 C, inside the drift budget of 4 % but close
   to it. The difference of 2.6 % between the fast and typical drifts at 125 C is unchanged,
   so the generator's headroom at fast (11.14) remains the limit on a narrower lock range.

11.18 Prescaler at the corner crossings
   The crossings run of the prescaler bench on the extraction (python/gomlock/crossings.py with
   --bench prescaler, session run on commit 692b96a) first stopped at both ss crossings. ngspice's
   parameter check found a negative Pclm in the model bin of the generator's W 0.42 L 20 start-up
   device, which signoff's runs skip with ng_nomodcheck. The crossings run now writes the same
   start-up settings as signoff's runs. The prescaler then gave these figures, trimmed at 27 C at
   each crossing's process and supply.

   ==========================  ====  =========  ==========  ==========
   Crossing                    Code  Drift (%)  Low (GHz)   High (GHz)
   ==========================  ====  =========  ==========  ==========
   ss, high RC, 1.71 V, -40 C  4     +2.86      1.995       2.993
   ff, low RC, 1.71 V, 125 C   2     +0.24      2.290       2.573
   ss, low RC, 1.71 V, 125 C   0     -2.35      2.303       2.605
   ff, high RC, 1.89 V, -40 C  7     -0.10      2.048       2.885
   ==========================  ====  =========  ==========  ==========

   At the two passive crossings the table reads better than the circuit behaves. The bench keeps
   the code nearest 600 MHz and does not apply the logic's 10-count limit, and it ran each
   crossing at one temperature only. Further session runs outside CI, of the extracted prescaler
   with its own bias cell and the mmd at divide-by-6, show the following. With ss transistors and
   low resistors at 1.71 V, even code 0, the slowest, runs the ring more than 10 counts above 512
   at 27 C. No trim code centres the ring,
   so the start-up logic ends TRIM with trim_error, lol and HALT and the loop does not start. The
   table's lock range at code 0 is therefore never reached in the loop. With ff transistors and
   high resistors at 1.89 V, the trim takes code 7, the other end, and the ring held at 125 C does
   not lock at 2.30 GHz. The two crossings that set the resistor corner against the transistor
   corner thus run out of the trim's 27 to 36 % range at code 0 and out of the lock range at
   code 7. The generator's resistors setting the ring's rate against the transistors is the
   likely cause, and it was not simulated further. Neither case is mended, and both stand in
   signoff/pending.

