* ------------------------------------------------------------------
* vco_model.spice: phase-domain VCO and feedback dividers
* ------------------------------------------------------------------

.subckt gomlock_vco_model vctrl fb_clk vss
+ v1=0.6 v2=0.75 v3=0.9 v4=1.05 v5=1.2
+ f1=2.36g f2=2.38g f3=2.40g f4=2.42g f5=2.44g
+ cload=1p fnom=2.4g ndiv=24 delay=300p first=3n rise=200p vhigh=1.8 tage=10n tfast=1p

* ---------------------------------------------------------------- segment slopes and times in ns
.param s1        = {(f2 - f1) / (v2 - v1)}
.param s2        = {(f3 - f2) / (v3 - v2)}
.param s3        = {(f4 - f3) / (v4 - v3)}
.param s4        = {(f5 - f4) / (v5 - v4)}
.param period_ns = {1e9 * ndiv / fnom}
.param delay_ns  = {1e9 * delay}
.param first_ns  = {1e9 * first}

* ---------------------------------------------------------------- vctrl load
cvar   vctrl  vss  {cload}

* ---------------------------------------------------------------- tuning curve
* lead is the fractional frequency above fnom, linear between the fitted points and along the end
* segments beyond them.
blead  lead  vss  v = {(f1 - fnom + s1 * (v(vctrl) - v1) + (s2 - s1) * uramp(v(vctrl) - v2)
+                       + (s3 - s2) * uramp(v(vctrl) - v3) + (s4 - s3) * uramp(v(vctrl) - v4)) / fnom}

* ---------------------------------------------------------------- phase
* slip is how far the divided clock has fallen behind fnom / ndiv since t = 0, in ns: 1 A of lead
* into 1 nF moves it 1 ns each ns. A capacitor integrates it by the trapezoidal rule. The XSPICE
* integrator is first order and was 12 ps off after a 0.3 V ramp of vctrl in 100 ns at 0.5 ns
* steps. With no DC path, slip is held at 0 through the operating point by its initial condition.
bslip  slip  vss  i = {v(lead)}
cslip  slip  vss  1n
.ic v(slip)=0

* ---------------------------------------------------------------- time since the last edge
* Each bridge ramps over tage from the edge that starts its half period and drops within tfast at
* the next, so their sum is the time since the last edge. The first half period is timed from
* t = 0 directly.
ahigh  [fb_digital]   [high]  age_bridge
alow   [~fb_digital]  [low]   age_bridge
.model age_bridge dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise={tage} t_fall={tfast})

* ---------------------------------------------------------------- divider delay and fb_clk edge
* x is the divided clock's own time in ns, 0 where its first rising ramp starts. first must lie
* within the first half period, because the oscillator starts low. The divider delay is applied
* to the phase: an edge at t belongs to the VCO phase at t - delay, slip + delay * lead to first
* order. dx/dt is then 1 + lead - delay * dlead/dt.
.func next(x, age, rate) {period_ns / 2 * (floor(2 * (x - age * rate) / period_ns + 0.5) + 1)}
.func rest(gap, rate, slope) {gap / rate * (1 - max(-0.1, min(0.1, slope * gap / (2 * rate ** 2))))}
.func age(high, low) {time < first ? 1e9 * time : 1e9 * tage * (high + low)}

* The XSPICE oscillator fixes each half period at a call 3/4 of the way through it and puts a
* breakpoint on the edge. rate (its frequency in GHz) makes that half period the time since the
* last edge plus the time for x to reach the next half period, extrapolated to second order, so
* no error is carried from one edge to the next. next counts from the half period that x held at
* the last edge, so an edge that lands a little early is not followed by a second one at once.
* ddt spikes at breakpoints, so dx/dt and the second-order term are clamped. In the settling run
* at slow the edges stayed within 0.12 ps of an exact integration of the run's own vctrl.
bx     x     vss  v = {1e9 * time - first_ns - v(slip) - delay_ns * v(lead)}
bdxdt  dxdt  vss  v = {max(0.5, min(1.5, 1 + v(lead) - delay_ns * 1e-9 * ddt(v(lead))))}
brate  rate  vss  v = {0.5 / (age(v(high), v(low)) + rest(next(v(x), age(v(high), v(low)), v(dxdt)) - v(x),
+                       v(dxdt), 1e-9 * ddt(v(lead))))}
aosc   rate  fb_digital  fb_osc
.model fb_osc d_osc(cntl_array=[1e-3 10] freq_array=[1e6 1e10] duty_cycle=0.5 init_phase=0
+                   rise_delay=1e-12 fall_delay=1e-12)

* ---------------------------------------------------------------- fb_clk
abridge [fb_digital] [fb_clk] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise={rise} t_fall={rise})

.ends gomlock_vco_model
