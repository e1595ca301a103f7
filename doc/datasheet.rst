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
     - 440 uA, up/dn mismatch 1.0 % over 0.3 to 1.5 V, 1.29 mW in lock
     - benches/cp.sp
   * - bias
     - amplifier forcing VDD/2 across nine R1 units, PMOS and NMOS mirrors
     - iref_cp 20.0 uA, iref_vco 101 uA, 0.24 mW
     - benches/bias.sp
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

The table below gives the figures that the specification's rows judge, from the schematic
netlists. The VCO and prescaler figures come from one signoff run of the vco and prescaler benches
on a clean clone (commit 2297a11), worst over the corners and temperatures that each row names.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Result
     - Point
   * - VCO covered range, low end
     - <= 2.34 GHz
     - 2.286 GHz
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
     - 0.899 Vpp
     - slow, 125 C
   * - prescaler lock, low end
     - <= 2.30 GHz
     - 2.273 GHz
     - fast, 125 C
   * - prescaler lock, high end
     - >= 2.50 GHz
     - 2.555 GHz
     - typical, 125 C
   * - lock on transistors
     - <= 50 ps
     - not met
     - typical

The closed loop does not lock yet because the whole-loop deck starts from a poor operating point
(failure note 6.4). Bandwidth, phase margin, jitter, spur, quadrature, the temperature ramp and
the logic have no bench yet and are listed in signoff/pending.
