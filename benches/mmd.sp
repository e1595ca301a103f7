mmd testbench
* ------------------------------------------------------------------
* mmd.sp: division ratios 4 to 7, power, clk load, fb_clk edges
* ------------------------------------------------------------------

.include build/kit/tt.spice
.include build/netlist/mmd.spice

.param vdd    = 1.8
.param fin    = 600e6
.param window = 100n
.temp 27
.option method=trap
.csparam span   = {window}
.csparam supply = {vdd}

* ---------------------------------------------------------------- supplies
* The clock driver and the fb_clk loads have their own supply, so the
* power figure holds the mmd alone.
vdd_mmd  vdd_mmd  0  {vdd}
vdd_aux  vdd_aux  0  {vdd}

* ---------------------------------------------------------------- clock
* Stands in for the prescaler's CMOS output converter.
vclk     clk_source  0  pulse(0 {vdd} 1n 100p 100p {0.5/fin-100p} {1/fin})
rclk     clk_source  clk_in  100
xdriver  clk_in  0  0  vdd_aux  vdd_aux  clk_drive  sky130_fd_sc_hd__inv_2
vprobe   clk_drive  clk  0

* ---------------------------------------------------------------- ratio
* One window each for N = 4, 5, 6, 7 (p = 00, 01, 10, 11).
vp1  p1  0  pwl(0 0  {2*window} 0  {2*window+200p} {vdd})
vp0  p0  0  pwl(0 0  {window} 0  {window+200p} {vdd}  {2*window} {vdd}  {2*window+200p} 0
+                {3*window} 0  {3*window+200p} {vdd})

* ---------------------------------------------------------------- divider
xmmd  clk  p1  p0  fb_clk  vdd_mmd  0  mmd

* detector and counter flip-flops on fb_clk
xpfd_flop    fb_clk  vdd_aux  vdd_aux  0  0  vdd_aux  vdd_aux  pfd_q      sky130_fd_sc_hd__dfrtp_1
xcount_flop  fb_clk  count_d  vdd_aux  0  0  vdd_aux  vdd_aux  count_d_n  sky130_fd_sc_hd__dfrtp_1
xcount_inv   count_d_n  0  0  vdd_aux  vdd_aux  count_d  sky130_fd_sc_hd__inv_1

.tran 10p 400n

.control
set num_threads=1
run

let half   = supply / 2
let low    = supply * 0.1
let high   = supply * 0.9
let settle = 20e-9

* ---------------------------------------------------------------- ratios
* Four fb_clk periods are timed singly in each window against the clk
* edges that span them, so that a mix of wrong ratios cannot average out.
let failures = 0
let index = 0
while index < 4
  let nominal = index + 4
  let start = index * span + settle
  let stop = (index + 1) * span
  let last = 4 * nominal + 1
  meas tran fb_time trig v(fb_clk) val=$&half td=$&start rise=1 targ v(fb_clk) val=$&half td=$&start rise=5
  meas tran clk_time trig v(clk) val=$&half td=$&start rise=1 targ v(clk) val=$&half td=$&start rise=$&last
  let clk_period = clk_time / (4 * nominal)
  let ratio = fb_time / 4 / clk_period
  let worst = 0
  let edge = 1
  while edge < 5
    let next = edge + 1
    meas tran single trig v(fb_clk) val=$&half td=$&start rise=$&edge targ v(fb_clk) val=$&half td=$&start rise=$&next
    let error = abs(single / clk_period - nominal)
    if error > worst
      let worst = error
    end
    let edge = edge + 1
  end
  if worst > 0.01
    let failures = failures + 1
  end
  meas tran current_mmd avg i(vdd_mmd) from=$&start to=$&stop
  let power_mw = -current_mmd * supply * 1e3
  echo "ratio_$&nominal = $&ratio"
  echo "period_error_cycles_$&nominal = $&worst"
  echo "power_mw_$&nominal = $&power_mw"
  let index = index + 1
end
echo "ratio_failures = $&failures"

* ---------------------------------------------------------------- clk load
* Gate charge over four divider cycles at N = 6 gives the large-signal
* input capacitance of clk.
let start = 2 * span + settle
let current = abs(i(vprobe))
meas tran clk_begin when v(clk)=$&half rise=1 td=$&start
meas tran clk_end when v(clk)=$&half rise=25 td=$&start
meas tran clk_current avg current from=$&clk_begin to=$&clk_end
let clk_cin_ff = clk_current * ((clk_end - clk_begin) / 24) / (2 * supply) * 1e15
echo "clk_cin_ff = $&clk_cin_ff"

* ---------------------------------------------------------------- fb_clk edges
meas tran rise_time trig v(fb_clk) val=$&low td=$&start rise=2 targ v(fb_clk) val=$&high td=$&start rise=2
meas tran fall_time trig v(fb_clk) val=$&high td=$&start fall=2 targ v(fb_clk) val=$&low td=$&start fall=2
let fb_rise_ps = rise_time * 1e12
let fb_fall_ps = fall_time * 1e12
meas tran fb_up when v(fb_clk)=$&half rise=2 td=$&start
meas tran fb_down when v(fb_clk)=$&half fall=1 td=$&fb_up
let fb_high_ns = (fb_down - fb_up) * 1e9
echo "fb_rise_ps = $&fb_rise_ps"
echo "fb_fall_ps = $&fb_fall_ps"
echo "fb_high_ns = $&fb_high_ns"
.endc

.end
