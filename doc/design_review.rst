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
     - partly
   * - R2
     - A sign-only band search can end a whole band from 2.4 GHz, and with 0.35 V of drift the
       ramp then leaves the tuning window at 1.71 V.
     - high
     - The search counts the neighbour band and keeps the nearer; bands overlap by 75 % or more
       at 1.71 V.
     - row temperature_ramp; logic bench case of a search one step off
     - no
   * - R3
     - The trim search never counted its final code or code 000, and flagged trim_error with no
       margin.
     - high
     - Count the chosen code and its neighbour, keep the nearer, flag beyond 0.65 of a step.
     - logic bench cases (row logic_trim_error)
     - no
   * - R4
     - A trim made at -40 C and ramped to 125 C needed more lock range than the prescaler row
       gave. One manual bit tied trim and band overrides together.
     - high
     - Trim step 3 %, range +-10.5 %, lock range designed for 2.15 to 2.65 GHz after a 27 C
       trim. Separate manual_trim and manual_band.
     - rows prescaler_lock_low and prescaler_lock_high (prescaler bench); temperature_ramp
     - partly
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
     - no
   * - R8
     - TRIM forced divide-by-6, so a second reference rate would exhaust the trim.
     - medium
     - TRIM counts through the DIV ratio; the icp code scales the loop gain.
     - logic bench case at DIV 5
     - no
   * - R9
     - The jitter allocation summed to 1.1 ps while the in-band floor alone integrated to about
       1.09 ps.
     - medium
     - In-band floor budgeted as a whole at -108 dBc/Hz, flicker corner of the pump below
       100 kHz, total 0.9 ps.
     - row jitter and its noise budget by source (model bench)
     - no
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
     - model_error_pct is the RMS difference over the first 300 ns after the step, relative to
       the step.
     - not built yet: the rule stands in the model bench's description and the case is pending
   * - S2
     - Bandwidth is judged near mid-rail, but with the band frozen over a temperature ramp vctrl
       may end 0.49 V from mid-rail, where the VCO gain can be 90 MHz/V and the bandwidth about
       1.2 MHz. No row would show it.
     - medium
     - The model bench evaluates bandwidth and phase margin also at both vctrl extremes that a
       frozen band reaches over temperature, with the gain measured there, and reports the worst
       in the existing rows.
     - not built yet: the rule stands in the model bench's description and the case is pending
