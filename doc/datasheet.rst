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
     - R1 5 kohm, C1 70 pF, C2 3.5 pF, R3 2 kohm, C3 0.5 pF
     - 2.0 MHz, 58.8 degrees at 150 MHz/V (behavioural loop)
     - benches/loop_behavioural.sp
   * - vco
     - lvt PMOS and NMOS cross-coupled pairs, PMOS tail, accumulation-mode pfet_01v8 varactors,
       3-bit MIM bank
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

4 Performance
=============

The figures that the specification's rows judge are listed in the README's results table, each
with the run that made it. The VCO and prescaler figures below come from one signoff run of the
vco and prescaler benches on a clean clone (commit b6e5766), worst over the corners and
temperatures that each row names, on the schematic.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Point
   * - VCO covered range, low end
     - <= 2.34 GHz
     - 2.285 GHz
     - fast, -40 C
   * - VCO covered range, high end
     - >= 2.46 GHz
     - 2.543 GHz
     - slow, 125 C
   * - least adjacent band overlap
     - >= 20 %
     - 75.9 %
     - slow, 125 C
   * - least tank swing per node
     - >= 0.8 Vpp
     - 0.901 Vpp
     - slow, 125 C
   * - prescaler lock, low end
     - <= 2.30 GHz
     - 2.273 GHz
     - fast, 125 C
   * - prescaler lock, high end
     - >= 2.50 GHz
     - 2.555 GHz
     - typical, 125 C

The prescaler bench has since been changed to find each lock edge by a guided bisection of full
lock tests instead of the last locked point of a 19.8 MHz grid, which moves the edges outward by
up to 16 MHz. The table below gives its edges at the tank, in GHz, from session runs of the
prescaler bench at each corner on the schematic. The worst low edge is 2.266 GHz (fast, 125 C)
and the worst high edge 2.568 GHz (typical, 125 C).

.. list-table::
   :header-rows: 1

   * - Corner
     - Low, -40 C
     - High, -40 C
     - Low, 125 C
     - High, 125 C
   * - typical
     - 1.877
     - 2.902
     - 2.143
     - 2.568
   * - slow
     - 1.762
     - 2.918
     - 2.176
     - 2.613
   * - fast
     - 1.923
     - 2.811
     - 2.266
     - 2.616

Corner crossings
----------------

The block benches also run at four crossings of the kit's corners that the three signoff corners
do not reach (``make crossings``, outside CI). The table gives the plain decks of bias, pfd, cp,
mmd and div2 on the schematic, from one run of python/gomlock/crossings.py on commit de9e6db. The
vco and prescaler command benches were not run at the crossings. Every block works at every
crossing. The pump's hold leakage rises to 82 nA at fast transistors, low resistors and 125 C,
which gives a static phase offset of 4.5 ps.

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
transistors and replaces the VCO and the dividers with a behavioural oscillator fitted to the
corner's characterisation (tuning curve, vctrl load, divider delay and fb_clk edge). It starts
from the preset codes and vctrl with the reference 0.5 ns from the feedback edge and runs 2 us.
The transistor run puts the whole top cell on transistors, starts in lock from an operating
point with vco_en low (vco_en rises at 0.2 ns), and runs 300 ns past the first comparison. The
reference is fed through 50 ohm with 100 ps edges in both runs.

The characterisation inside the loop bench gave the values below (schematic, session runs of the
loop bench).

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - trim code (fb_clk rate, VCO off)
     - 4
     - 6
     - 3
   * - band code
     - 3
     - 5
     - 1
   * - vctrl preset
     - 0.837 V
     - 0.759 V
     - 0.903 V
   * - VCO gain at the preset
     - 176 MHz/V
     - 161 MHz/V
     - 164 MHz/V
   * - VCO load on vctrl
     - 1.20 pF
     - 1.09 pF
     - 1.23 pF
   * - 4.8 GHz ripple on vctrl (half peak to peak)
     - 42 mV
     - 22 mV
     - 74 mV
   * - pump's effective current
     - 282 uA
     - 229 uA
     - 335 uA
   * - pump's up and down currents
     - 307 and 268 uA
     - 
     - 
   * - prescaler lock range at the tank
     - 1.991 to 2.719 GHz
     - 
     - 
   * - ref_in to ref_clk
     - 138 ps
     - 173 ps
     - 115 ps

The loop figures are listed below. The loop bench's figures come from the clean-clone CI run
of commit 4309cae and the model bench's from the clean-clone CI run of commit 2e10df2, both on
the schematic. The model agreement is taken with the pump's two sides and the transistor run's
own start state in the model (failure notes 7.5 and 7.6).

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
     - 17.05 ps
     - 11.17 ps
     - 26.39 ps
     - settling
   * - settling time to 50 ps
     - 
     - 360 ns
     - 410 ns
     - 390 ns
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
     - 17.64 mW
     - 15.02 mW
     - 21.74 mW
     - transistor
   * - model against transistor run
     - <= 20 %
     - 4.48 %
     - 8.00 %
     - 4.26 %
     - model, transistor
   * - bandwidth, worst
     - 1.5 to 3 MHz
     - 0.661 MHz
     - 0.647 MHz
     - 1.291 MHz
     - model
   * - phase margin, worst
     - >= 50 deg
     - 47.7 deg
     - 53.0 deg
     - 52.1 deg
     - model
   * - closed-loop -3 dB at the lock point
     - 
     - 2.61 MHz
     - 
     - 
     - model
   * - integrated jitter, estimate
     - <= 1.5 ps
     - 1.477 ps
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
256-cycle counts within one count of target with a clean phase check. LOCKED raises the sticky
lol on a count error of two or more, on up or dn still high 1 ns after the reference edge for
eight cycles running, or on a count that does not return. fb_clk is counted in its own domain
and the count crosses by a handshake.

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
     - lock, lol, trim_error, band_error, state[2:0] (HALT is 6)
   * - 4, 5
     - COUNT
     - last window count, 12 bits
   * - 6
     - DIV
     - mmd p[1:0], reset 2'b10, also used by TRIM
   * - 7
     - ICP
     - icp[1:0], reset 2'b01

The logic bench closes the sequencer around the real-number model in Icarus and runs fifteen
cases, and every case passes (session run of ``make logic``, 108 s of one core). The model's
prescaler takes the lock edges measured on the prescaler's transistor deck at each case's corner
and temperature, so the stored-trim case (trim kept from 27 C, band searched again at 125 C) now
locks after 44.6 us. The trim-exhausted cases end with trim_error set, and the Icarus reset test
finds no unknown output after reset.
