pfd and ref_buf testbench
* ------------------------------------------------------------------
* pfd.sp: detector pulse widths, output skew and power
* ------------------------------------------------------------------

.include build/kit/tt.spice
.include build/netlist/ref_buf.spice
.include build/netlist/pfd.spice

.param vdd = 1.8
.temp 27
.option method=trap

* ---------------------------------------------------------------- supplies
* The fb driver and the logic load have their own supply, so the
* power figures hold the ref_buf and the pfd alone.
vdd_ref   vdd_ref   0  {vdd}
vdd_pfd   vdd_pfd   0  {vdd}
vdd_aux   vdd_aux   0  {vdd}

* ---------------------------------------------------------------- reference
vref      ref_source  0  pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref      ref_source  ref_in  50
xref_buf  ref_in  ref  vdd_ref  0  ref_buf
xlogic    ref  0  0  vdd_aux  vdd_aux  logic_clk  sky130_fd_sc_hd__clkbuf_1

* ---------------------------------------------------------------- feedback
* Phase steps every two cycles: 0, +20, -20, +100, -100, +500, -500 ps
* after one settling cycle. fb goes through a copy of ref_buf so that
* both detector inputs see the same edge shape.
vfb fb_source 0 pwl(0 0
+   2.000n 0    2.200n {vdd}    7.000n {vdd}    7.200n 0
+  12.000n 0   12.200n {vdd}   17.000n {vdd}   17.200n 0
+  22.000n 0   22.200n {vdd}   27.000n {vdd}   27.200n 0
+  32.020n 0   32.220n {vdd}   37.020n {vdd}   37.220n 0
+  42.020n 0   42.220n {vdd}   47.020n {vdd}   47.220n 0
+  51.980n 0   52.180n {vdd}   56.980n {vdd}   57.180n 0
+  61.980n 0   62.180n {vdd}   66.980n {vdd}   67.180n 0
+  72.100n 0   72.300n {vdd}   77.100n {vdd}   77.300n 0
+  82.100n 0   82.300n {vdd}   87.100n {vdd}   87.300n 0
+  91.900n 0   92.100n {vdd}   96.900n {vdd}   97.100n 0
+ 101.900n 0  102.100n {vdd}  106.900n {vdd}  107.100n 0
+ 112.500n 0  112.700n {vdd}  117.500n {vdd}  117.700n 0
+ 122.500n 0  122.700n {vdd}  127.500n {vdd}  127.700n 0
+ 131.500n 0  131.700n {vdd}  136.500n {vdd}  136.700n 0
+ 141.500n 0  141.700n {vdd}  146.500n {vdd}  146.700n 0
+ )
rfb       fb_source  fb_in  50
xfb_buf   fb_in  fb  vdd_aux  0  ref_buf

* ---------------------------------------------------------------- detector
xpfd  ref  fb  up  upb  dn  dnb  vdd_pfd  0  pfd

* pump switch gates
cup   up   0  15f
cupb  upb  0  15f
cdn   dn   0  15f
cdnb  dnb  0  15f

.tran 4p 152n

.control
set num_threads=1
run

let half        = 0.5 * @vdd_pfd[dc]
let low         = 0.2 * @vdd_pfd[dc]
let high        = 0.8 * @vdd_pfd[dc]
let cycles      = 14
let phase_error = vector(cycles)
let width_up    = vector(cycles)
let width_dn    = vector(cycles)
let skew        = vector(cycles)
let edges       = vector(4)

* ---------------------------------------------------------------- per cycle
let k = 0
while k < cycles
  let start = (k + 1) * 10n
  meas tran t_ref    when v(ref)=$&half rise=1 td=$&start
  meas tran t_fb     when v(fb)=$&half  rise=1 td=$&start
  meas tran up_rise  when v(up)=$&half  rise=1 td=$&start
  meas tran up_fall  when v(up)=$&half  fall=1 td=$&start
  meas tran dn_rise  when v(dn)=$&half  rise=1 td=$&start
  meas tran dn_fall  when v(dn)=$&half  fall=1 td=$&start
  meas tran upb_fall when v(upb)=$&half fall=1 td=$&start
  meas tran upb_rise when v(upb)=$&half rise=1 td=$&start
  meas tran dnb_fall when v(dnb)=$&half fall=1 td=$&start
  meas tran dnb_rise when v(dnb)=$&half rise=1 td=$&start

  let phase_error[k] = t_fb - t_ref
  let width_up[k]    = up_fall - up_rise
  let width_dn[k]    = dn_fall - dn_rise

  * complement crossing minus true crossing, at half supply
  let edges[0] = upb_fall - up_rise
  let edges[1] = upb_rise - up_fall
  let edges[2] = dnb_fall - dn_rise
  let edges[3] = dnb_rise - dn_fall
  let skew[k]  = vecmax(abs(edges))

  let error_ps = phase_error[k] / 1p
  let up_ps    = width_up[k] / 1p
  let dn_ps    = width_dn[k] / 1p
  let edges_ps = edges / 1p
  echo cycle $&k  error $&error_ps  up $&up_ps  dn $&dn_ps  skew $&edges_ps ps

  unlet t_ref t_fb up_rise up_fall dn_rise dn_fall upb_fall upb_rise dnb_fall dnb_rise
  let k = k + 1
end

* ---------------------------------------------------------------- transfer
* Least-squares slope of (up - dn) against the phase error at the pins,
* and the largest distance from the unity line.
let difference     = width_up - width_dn
let mean_x         = mean(phase_error)
let mean_y         = mean(difference)
let slope          = (mean(phase_error * difference) - mean_x * mean_y) / (mean(phase_error * phase_error) - mean_x * mean_x)
let unity_error_ps = vecmax(abs(difference - phase_error)) / 1p

let width_zero_ps = (width_up[0] + width_up[1] + width_dn[0] + width_dn[1]) / 4p
let width_min_ps  = vecmin(width_up) / 1p
if vecmin(width_dn) < vecmin(width_up)
  let width_min_ps = vecmin(width_dn) / 1p
end
let skew_max_ps = vecmax(skew) / 1p

* ---------------------------------------------------------------- power and input
meas tran current_pfd avg i(vdd_pfd) from=10n to=150n
meas tran current_ref avg i(vdd_ref) from=10n to=150n
let power_pfd_uw     = -current_pfd * @vdd_pfd[dc] / 1u
let power_ref_buf_uw = -current_ref * @vdd_ref[dc] / 1u

meas tran ref_in_edge when v(ref_in)=$&half rise=1 td=10n
meas tran ref_edge    when v(ref)=$&half    rise=1 td=10n
meas tran ref_low     when v(ref)=$&low     rise=1 td=10n
meas tran ref_high    when v(ref)=$&high    rise=1 td=10n
let ref_delay_ps = (ref_edge - ref_in_edge) / 1p
let ref_rise_ps  = (ref_high - ref_low) / 1p

* ---------------------------------------------------------------- figures
print width_zero_ps width_min_ps slope unity_error_ps skew_max_ps
print power_pfd_uw power_ref_buf_uw ref_delay_ps ref_rise_ps
.endc

.end
