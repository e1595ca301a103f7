* ------------------------------------------------------------------
* vco_model.spice: behavioural VCO and feedback dividers
* ------------------------------------------------------------------

* Parameters come from the loop characterisation at the corner: the tuning curve (five points),
* the VCO's load on vctrl, the delay from the tank to fb_clk and the fb_clk rise time.
.subckt gomlock_vco_model vctrl fb_clk vss
+ v1=0.6 v2=0.75 v3=0.9 v4=1.05 v5=1.2
+ f1=2.36g f2=2.38g f3=2.40g f4=2.42g f5=2.44g
+ cload=1p ndiv=24 delay=1n phase=0 rise=100p vhigh=1.8

* ---------------------------------------------------------------- vctrl load
cvar   vctrl  vss  {cload}

* ---------------------------------------------------------------- VCO and divide-by-24
* A digital oscillator at the VCO's frequency over ndiv keeps the divided phase exactly and puts
* a breakpoint on every edge, so the analog step can stay long between edges.
aosc   vctrl  fb_digital  fb_osc
.model fb_osc d_osc(cntl_array=[{v1} {v2} {v3} {v4} {v5}]
+                   freq_array=[{f1/ndiv} {f2/ndiv} {f3/ndiv} {f4/ndiv} {f5/ndiv}]
+                   duty_cycle=0.5 init_phase={phase} rise_delay=1e-12 fall_delay=1e-12)

* ---------------------------------------------------------------- divider delay
abuffer fb_digital fb_delayed fb_buffer
.model fb_buffer d_buffer(rise_delay={delay} fall_delay={delay})

* ---------------------------------------------------------------- fb_clk edge
abridge [fb_delayed] [fb_clk] fb_bridge
.model fb_bridge dac_bridge(out_low=0 out_high={vhigh} out_undef={vhigh/2} t_rise={rise} t_fall={rise})

.ends gomlock_vco_model
