.. ------------------------------------------------------------------
.. datasheet.rst: gomlock PLL datasheet
.. ------------------------------------------------------------------

==================================
gomlock 2.4 GHz clock synthesiser
==================================

1 Description
=============

gomlock is an integer-N charge-pump PLL on SKY130 at 1.8 V that locks a complementary LC VCO at
2.4 GHz to a 100 MHz reference and divides it by 2 into 1.2 GHz quadrature clocks. The feedback
path is an injection-locked divide-by-4 ring (the prescaler) followed by a TSPC divider set to 6.
The ring's control voltage comes from a compensation generator, so that its free-running frequency
stays near 600 MHz over process and temperature, and a 3-bit trim centres it once. The pump's
current comes from a res_high_po reference, so Icp times the filter resistor follows the supply
only.

2 Ports
=======

The top cell ``gomlock`` (``spice/gomlock_top.spice``) has the ports below. Control inputs are
CMOS levels that the sequencer will drive.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref_in
     - in
     - 100 MHz reference
   * - ck_i, ck_q, ck_ib, ck_qb
     - out
     - 1.2 GHz clocks, rising edges 90 degrees apart
   * - band[2:0]
     - in
     - VCO capacitor bank, frequency rises with the code
   * - trim[2:0]
     - in
     - prescaler current trim
   * - p[1:0]
     - in
     - divider ratio 4 + 2 p[1] + p[0], 2'b10 in operation
   * - icp[1:0]
     - in
     - pump current 0.75, 1, 1.25, 1.5 times 440 uA, 2'b01 nominal
   * - inj_en
     - in
     - injection from the tank into the prescaler
   * - vco_en, bias_en, cp_en
     - in
     - VCO, bias reference and pump enables
   * - hold
     - in
     - holds vctrl at VDD/2 through the pump's divider (band search)
   * - ref_clk, fb_clk, up, dn
     - out
     - detector inputs and outputs, for the sequencer's counters and phase check
   * - vctrl
     - out
     - VCO control voltage, for observation
   * - vdd, vss
     - supply
     - 1.8 V +-5 %

3 Blocks
========

Each leaf block is an xschem schematic in ``cells/``. The figures below come from each block's
own plain-deck testbench on the schematic at the typical corner (tt, 1.8 V, 27 C), as named.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Figure at typical
     - Testbench
   * - ref_buf
     - inv_1 then inv_4
     - 162 ps delay, 15 uW
     - benches/pfd.sp
   * - pfd
     - two dfrtp_1, nand2_1 and a delay buffer in the reset, matched complements
     - 397 ps pulses at zero phase error, slope 1.01, skew 3 ps, 50 uW
     - benches/pfd.sp
   * - cp
     - cascoded always-on sources in 10 uA units, lvt transmission-gate steering, dummy branch
       driven by a folded-cascode buffer, hold divider
     - 440 uA at DC, up/dn mismatch 1.0 % over 0.3 to 1.5 V, 1.29 mW in lock, 290 uA
       effective with the detector's pulses at vctrl 0.78 V
     - benches/cp.sp, benches/cp_loop.sp
   * - bias
     - amplifier forcing VDD/2 across nine R1 units, PMOS and NMOS mirrors, start-up kick
       released by a replica of the mirror current
     - iref_cp 20.1 uA, iref_vco 99.3 uA, 0.29 mW, currents within 5 % 50 ns after a 5 ns
       supply ramp
     - benches/bias.sp, benches/startup.sp
   * - loop_filter
     - R1 8.3 kohm, C1 100 pF, C2 1 pF, R3 1 kohm; C3 is the VCO's 1 pF RF ground of the
       varactor wells
     - 1.70 to 1.93 MHz, at least 55.4 degrees at typical over the lock point and the ramp ends
     - model bench
   * - vco
     - lvt PMOS and NMOS cross-coupled pairs, PMOS tail, accumulation-mode pfet_01v8 varactors
       in three groups whose gates are AC-coupled from the tank and biased from levels that
       track temperature, 3-bit MIM bank
     - see section 4
     - vco bench
   * - prescaler
     - four symmetric-load cells with replica bias, compensation generator, 3-bit trim,
       AC-coupled injection switches, CMOS converter
     - see section 4
     - prescaler bench
   * - mmd
     - two TSPC 2/3 cells
     - ratios 4 to 7 exact at 600 MHz, 0.11 mW, clk input 11.8 fF
     - benches/mmd.sp
   * - div2_cml
     - master-slave CML latches with 600 ohm res_high_po loads, AC-coupled clock
     - spacing error 0.19 degrees, 3.4 mW
     - benches/div2.sp
   * - out_buf
     - AC-coupled converter with replica bias and a CMOS driver, 100 fF load
     - duty error 0.12 %, 1.38 mW
     - benches/div2.sp

Prescaler layout
----------------

The prescaler is the one drawn block. layout/prescaler.tcl places the kit's devices with the
PDK's Magic device procedures and draws every wire, contact and via itself. The four ring cells
and the replica are one drawn cell, placed alike in a row. In the generator the 1:8 mirror is a
3 x 3 array with M1 in the middle, the p-channel mirror is interdigitated ABBA, the trim units
share a centre, and the resistors are interleaved segments of one array. Every block is a stack
of guard-ringed regions with substrate and well taps, and the ports are labelled on metal in the
top cell. ``make layout`` writes build/layout/prescaler.gds, and
``make layout-png`` draws the picture below with doc/prescaler_layout.py.

.. image:: prescaler_layout.png
   :width: 100%

The drawn block has these figures, from ``signoff run signoff/prescaler.toml`` in the clean-clone
CI run of commit 692b96a (DRC, LVS and extraction of capacitance only).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - size
     - 116.5 x 97.8 um (11,389 um2)
   * - devices matched by LVS
     - 129, and 10 ports
   * - DRC violations, Magic and the kit's KLayout deck
     - 0
   * - wiring capacitance in the extraction
     - 768 fF

About a third of a ring node's capacitance is wiring (16 to 19 fF a node), so the schematic alone
runs 46 % fast and every bench simulates the extraction (failure notes 11.9 to 11.11). A planted
missing via on a signal path (tests/faults/prescaler_contact.patch) makes LVS fail.

4 Performance
=============

The figures that the specification's rows judge are listed in the README's results table, each
with the run that made it. The VCO and prescaler figures below come from the clean-clone CI run
of commit 70debed, worst over the corners and temperatures that each row names. The VCO is its
schematic, loaded by the drawn prescaler's extraction. The prescaler is its extracted layout.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Point
   * - VCO covered range, low end
     - <= 2.34 GHz
     - 2.310 GHz
     - fast, -40 C
   * - VCO covered range, high end
     - >= 2.46 GHz
     - 2.639 GHz
     - slow, 125 C
   * - least adjacent band overlap
     - >= 20 %
     - 81.42 %
     - slow, -40 C
   * - least tank swing per node
     - >= 0.8 Vpp
     - 0.839 Vpp
     - slow, 125 C
   * - prescaler lock, low end (extracted)
     - <= 2.30 GHz
     - 2.277 GHz
     - fast, 125 C
   * - prescaler lock, high end (extracted)
     - >= 2.50 GHz
     - 2.540 GHz
     - typical, 125 C
   * - injections missed, 2.30 to 2.50 GHz (extracted, alone)
     - 0
     - 0 of 9 at every point
     - all six

The prescaler bench trims the ring at 27 C by its free-running count and finds each lock edge at
the temperature end by a guided bisection of full lock tests. The table below gives its edges at
the tank, in GHz, on the extracted layout from the clean-clone CI run of commit 692b96a, with the schematic's edges of the
clean-clone CI run of commit 8dd6d46 beside them. The schematic no longer carried wire loads at
8dd6d46 and the ring has since been re-centred (failure notes 11.11 to 11.17), so the two columns
show what extraction and re-centring did together.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim code
     - Low, -40 C
     - High, -40 C
     - Low, 125 C
     - High, 125 C
     - Schematic, 125 C
   * - typical
     - 3
     - 2.064
     - 2.949
     - 2.177
     - 2.539
     - 2.143 to 2.568
   * - slow
     - 4
     - 1.995
     - 2.993
     - 2.211
     - 2.571
     - 2.176 to 2.613
   * - fast
     - 2
     - 2.086
     - 2.839
     - 2.277
     - 2.567
     - 2.266 to 2.616

The bench of the extracted prescaler alone (signoff/prescaler.toml, loaded by the mmd as in the
top cell) trims it at 27 C and then runs a full lock test at each injection from 2.30 to
2.50 GHz in 25 MHz steps at -40 and 125 C. It misses none of the nine at any corner and
temperature end, in 6.9 to 7.9 minutes of one core a point.

Corner crossings
----------------

The block benches also run at four crossings of the kit's corners that the three signoff corners
do not reach (``make crossings``, outside CI). The table gives the plain decks of bias, pfd, cp,
mmd and div2 on the schematic, from one run of python/gomlock/crossings.py on commit de9e6db. The
vco and prescaler command benches were not part of that run. Each of these five blocks works at
every crossing. The pump's hold leakage rises to 82 nA at fast transistors, low resistors and
125 C, which gives a static phase offset of 4.5 ps.

The prescaler bench ran at the same crossings on the extracted prescaler (session run on commit
692b96a, failure note 11.18), each crossing at the one temperature that the table names. Its lock
range holds 2.30 to 2.50 GHz with ss transistors and high resistors at -40 C, with ff transistors
and low resistors at 125 C, and with ff transistors and high resistors at -40 C.

Further session runs of the extracted prescaler outside CI (failure note 11.18) show two passive
crossings failing, and both are listed in signoff/pending, not mended. With ss transistors and
low resistors at 1.71 V, no trim code lies within 10 counts of 512 at 27 C, so the start-up logic
ends TRIM with trim_error and the loop does not start. With ff transistors and high resistors at
1.89 V, the ring trimmed to code 7 at 27 C does not lock at 2.30 GHz at 125 C.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, high RC, 1.71 V, -40 C
     - ff, low RC, 1.71 V, 125 C
     - ss, low RC, 1.71 V, 125 C
     - ff, high RC, 1.89 V, -40 C
   * - bias start-up (us)
     - 0.026
     - 0.023
     - 0.029
     - 0.016
   * - pump current, code 1 (uA)
     - 381
     - 462
     - 468
     - 415
   * - worst pump mismatch over codes (%)
     - 0.98
     - 3.40
     - 4.69
     - 0.72
   * - pump leakage (nA)
     - 0.003
     - 82.3
     - 2.7
     - 0.004
   * - least detector pulse (ps)
     - 514
     - 352
     - 536
     - 275
   * - detector slope
     - 1.016
     - 1.012
     - 1.013
     - 1.013
   * - mmd ratio failures
     - 0
     - 0
     - 0
     - 0
   * - quadrature spacing error (deg)
     - 0.41
     - 0.17
     - 0.19
     - 0.20
   * - quadrature duty error (%)
     - 0.57
     - 0.72
     - 0.33
     - 0.36

5 Closed loop
=============

The loop is judged in two runs. The settling run puts ref_buf, pfd, cp, loop_filter and bias on
transistors and replaces the VCO and the dividers with a phase-domain model fitted to the
corner's characterisation (tuning curve, vctrl load, divider delay and fb_clk edge). The model
integrates the tuning curve and places each fb_clk edge on a breakpoint where the phase crosses
the next half period, so no 2.4 GHz waveform is simulated. It starts from the preset codes and
vctrl with the reference 0.5 ns from the feedback edge and runs 2 us. The transistor run puts the
whole top cell on transistors and starts from its operating point with every control at its
locked level and the varactor gates preset against their start shift. The stepped reference
edge follows the second fb_clk edge, and the run goes on 300 ns past it. The reference is fed
through 50 ohm with 100 ps edges in both runs.

The characterisation inside the loop bench gave the values below (clean-clone CI run of commit
70debed, extracted prescaler, every other block on its schematic). The loop bench no longer
measures the prescaler's lock range, which none of its rows uses.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - trim code (fb_clk rate, VCO off)
     - 3
     - 4
     - 2
   * - band code
     - 2
     - 4
     - 0
   * - vctrl preset
     - 0.981 V
     - 0.911 V
     - 1.043 V
   * - VCO gain at the preset
     - 166 MHz/V
     - 193 MHz/V
     - 140 MHz/V
   * - VCO load on vctrl
     - 3.46 pF
     - 3.52 pF
     - 3.37 pF
   * - 4.8 GHz ripple on vctrl (amplitude)
     - 11.8 mV
     - 9.6 mV
     - 15.7 mV
   * - pump's effective current
     - 225 uA
     - 184 uA
     - 271 uA
   * - pump's up and down currents
     - 237 and 219 uA
     - 199 and 177 uA
     - 269 and 272 uA
   * - pump's net current at the preset
     - 0.53 uA
     - 0.44 uA
     - 1.21 uA
   * - ref_in to ref_clk
     - 138 ps
     - 173 ps
     - 116 ps

The loop figures are listed below, from the same run. The model agreement is taken with the
pump's two sides and the transistor run's own start state in the model (failure notes 7.5, 7.6
and 7.10). The bandwidth is given as the narrowest and widest of the lock point and both ends
of both temperature ramps, each with the pump, filter, vctrl load and delays characterised at its
own temperature. It misses at the -40 C end at typical and slow (failure note 7.17). At fast the
lock error is mostly the static offset that the pump's net current sets (1.21 uA over 271 uA
times the 10 ns period is 45 ps). The correction sign also requires the vctrl change over the
first ten cycles to lie within 0.5 to 2 times what the pump's effective currents predict, and
the ratio read 0.944, 0.964 and 0.927.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Slow
     - Fast
     - Run
   * - lock error, last 20 cycles
     - <= 50 ps
     - 41.0 ps
     - 48.28 ps
     - 49.5 ps
     - settling
   * - settling time to 50 ps
     - 
     - 150 ns
     - 490 ns
     - 180 ns
     - settling
   * - tank cycles per fb_clk period, error
     - 0
     - 0
     - 0
     - 0
     - transistor
   * - correction sign
     - +1
     - +1
     - +1
     - +1
     - transistor
   * - power in lock
     - <= 36 mW
     - 20.19 mW
     - 16.81 mW
     - 25.18 mW
     - transistor
   * - model against transistor run
     - <= 20 %
     - 9.70 %
     - 8.21 %
     - 9.02 %
     - model, transistor
   * - bandwidth
     - 1.5 to 3 MHz
     - 1.493 to 1.941 MHz (missed)
     - 1.324 to 1.947 MHz (missed)
     - 1.610 to 1.896 MHz
     - model
   * - phase margin, worst
     - >= 50 deg
     - 54.5 deg
     - 51.31 deg
     - 57.37 deg
     - model
   * - closed-loop -3 dB at the lock point
     - 
     - 3.13 MHz
     - 3.36 MHz
     - 2.67 MHz
     - model
   * - integrated jitter, estimate
     - <= 1.5 ps
     - 0.991 ps
     - 
     - 
     - model, noise budget

6 Start-up logic
================

gomlock_ctrl runs BIAS (1 us), TRIM, BAND, CLOSE and LOCKED from ref_clk. TRIM holds the VCO off
and the injection off, searches the trim code by successive approximation on 512-cycle counts of
fb_clk at the DIV ratio, then counts the chosen code's neighbour and keeps the nearer. It sets
trim_error, lol and HALT when the nearest code is more than 10 counts from 512 or a count does
not return within two windows. BAND holds vctrl at VDD/2 and searches the band the same way
after 1 us of settling. CLOSE enables the pump on a quiet phase and declares lock after four
256-cycle counts within one count of target with a clean phase check. A window that does not
return in CLOSE, or an acquisition that runs out of windows, raises lol and returns the loop to
the hold and CLOSE again. After three such retries the sequencer halts with lol and
acquire_error set. A manual trim written while TRIM runs still goes on to BAND. LOCKED raises
the sticky lol on a count error of two or more, on up or dn still high 1 ns after the reference
edge for eight cycles running, or on a count that does not return. fb_clk is counted in its own
domain and the count crosses by a handshake.

The registers are listed below (8 bits, synchronous write).

.. list-table::
   :header-rows: 1

   * - Address
     - Name
     - Fields
   * - 0
     - CTRL
     - bit 0 enable (1 after reset), bit 1 restart, bit 2 manual_trim, bit 3 manual_band,
       bit 4 lol_clear
   * - 1
     - TRIM
     - trim[2:0], read back as used
   * - 2
     - BAND
     - band[2:0], read back as used
   * - 3
     - STATUS
     - lock, lol, trim_error, band_error, state[2:0] (HALT is 6), bit 7 acquire_error
   * - 4
     - COUNT0
     - last window count, bits 7:0; reading it captures the high bits for COUNT1
   * - 5
     - COUNT1
     - last window count, bits 11:8, as captured by the last COUNT0 read
   * - 6
     - DIV
     - mmd p[1:0], reset 2'b10, also used by TRIM
   * - 7
     - ICP
     - icp[1:0], reset 2'b01

The logic bench closes the sequencer around the real-number model in Icarus and runs nineteen
cases, each bounded at 1500 us of simulated time, and every case passes (session run of
``make logic`` on the landed design, 100 s of one core). A case fails on a check that misses or on
any model fault (vctrl out of its window, the prescaler unlocked, a wrong ratio, the pump out of
compliance) while it expects lock. The model's prescaler takes the lock edges measured on the
prescaler's transistor deck at each case's corner and temperature. The stored-trim case (trim
kept from 27 C, band searched again at 125 C) waits for the restart to take effect and then
locks after 43.65 us. With fb_clk stopped on reaching CLOSE, and with a manual band whose tank
lies above the prescaler's lock range, the sequencer retries three times from the hold and then
halts with lol and acquire_error set. The trim-exhausted cases end with trim_error set, and the
Icarus reset test finds no unknown output after reset.
