* ------------------------------------------------------------------
* vco_model.spice: behavioural VCO and feedback dividers
* ------------------------------------------------------------------

* Parameters come from the loop characterisation at the corner: the tuning curve (five points),
* the VCO's load on vctrl, the delay from the tank to fb_clk and the fb_clk rise time.
.subckt gomlock_vco_model vctrl fb_clk vdd vss
+ v1=0.6 v2=0.75 v3=0.9 v4=1.05 v5=1.2
+ f1=2.36g f2=2.38g f3=2.40g f4=2.42g f5=2.44g
+ cload=1p fnom=2.4g ndiv=24 delay=1n first=5n rise=60p

* ---------------------------------------------------------------- vctrl load
cvar   vctrl  vss  {cload}

* ---------------------------------------------------------------- tuning curve
bfreq  freq   vss  v = {pwl(v(vctrl), v1, f1, v2, f2, v3, f3, v4, f4, v5, f5) / fnom - 1}

* ---------------------------------------------------------------- excess phase
* One volt is one VCO cycle. The source is held at zero in the operating point, so that the
* integrator starts empty, and the 1 Tohm only gives the node a DC path.
bphase vss    phase  i = {time > 0 ? fnom * v(freq) : 0}
cphase phase  vss    1
rphase phase  vss    1e12

* ---------------------------------------------------------------- divided output
* The divider delay is applied to the excess phase to first order, phase(t - delay), which holds
* because the frequency moves little within a nanosecond. sharp sets the 20 to 80 % rise time.
.param sharp = {1.386 / ((2*pi) * fnom / ndiv * rise)}
bfb    fb_int vss    v = {v(vdd) / 2 * (1 + tanh(sharp * sin((2*pi) * (fnom * (time - first)
+                         + v(phase) - delay * fnom * v(freq)) / ndiv)))}
rfb    fb_int fb_clk 50

.ends gomlock_vco_model
