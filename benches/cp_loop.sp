cp loop bench: charge per cycle against the phase offset at lock
* ------------------------------------------------------------------
* cp_loop.sp: pump charge per cycle in the loop's conditions
* ------------------------------------------------------------------
* Run from the project root: ngspice -b benches/cp_loop.sp

.include build/kit/tt.spice
.include build/netlist/ref_buf.spice
.include build/netlist/pfd.spice
.include build/netlist/bias.spice
.include build/netlist/cp.spice
.include build/netlist/loop_filter.spice

.param vdd    = 1.8
.param vpre   = 0.78
.param offset = 300p
.temp 27
.option method=trap

* ------------------------------------------------------------------ supplies
vdd     vdd    0  {vdd}
vddcp   vddcp  0  {vdd}
vddfb   vddfb  0  {vdd}

* ------------------------------------------------------------------ clocks
* 100 MHz through 50 ohm with 100 ps edges. The feedback edge lags by
* {offset} at the source and passes through its own copy of ref_buf,
* which stands for the divider's output driver. The extra 1 ps is there
* because a feedback edge at exactly 11.85 ns stopped ngspice with a
* collapsed time step.
vref    rsrc   0  pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref    rsrc   ref_in  50
xrefbuf ref_in ref_clk vdd 0 ref_buf
vfb     fsrc   0  pulse(0 {vdd} {2.001n + offset} 100p 100p 4.9n 10n)
rfb     fsrc   fb_in   50
xfbbuf  fb_in  fb_clk  vddfb 0 ref_buf

* ------------------------------------------------------------------ detector, pump and filter
xpfd    ref_clk fb_clk up upb dn dnb vdd 0 pfd
xbias   vdd iref bvco bdiv bpsc vdd 0 bias
xcp     up upb dn dnb cp_out 0 vdd 0 vdd iref vddcp 0 cp
vmeter  cp_out lf_in  0
xlf     lf_in  vctrl  0 loop_filter

* other bias outputs, held mid-compliance
vbvco   bvco   0  {vdd-0.75}
vbdiv   bdiv   0  0.75
vbpsc   bpsc   0  0.75

* wire loads as in the top cell, and the VCO's measured vctrl load
cw_fb   fb_clk 0  20f
cw_up   up     0  5f
cw_dn   dn     0  5f
cw_cp   cp_out 0  20f
cw_vc   vctrl  0  20f
cvco    vctrl  0  1.07p

.ic v(lf_in)={vpre} v(cp_out)={vpre} v(xlf.z)={vpre} v(vctrl)={vpre}

* ------------------------------------------------------------------ analyses
* Six reference cycles at each offset, with the charge into the filter
* averaged over the last three. The offset is read at the detector pins,
* and the effective current is the least-squares slope of charge on it.
.control
set num_threads=1
let half = @vdd[dc]/2
set half = "$&half"
set skews = ( )
set charges = ( )
set widths = ( )
foreach offset -300p -150p 0 150p 300p
  alterparam offset = $offset
  reset
  tran 4p 62n 0 4p
  meas tran t_ref   when v(ref_clk)=$half rise=1 td=30.5n
  meas tran t_fb    when v(fb_clk)=$half  rise=1 td=30.5n
  meas tran up_on   when v(up)=$half      rise=1 td=30.5n
  meas tran up_off  when v(up)=$half      fall=1 td=30.5n
  meas tran dn_on   when v(dn)=$half      rise=1 td=30.5n
  meas tran dn_off  when v(dn)=$half      fall=1 td=30.5n
  meas tran q_run   integ i(vmeter) from=31n to=61n
  meas tran vc_run  avg v(vctrl) from=31n to=61n
  let skew = (t_fb - t_ref)*1e12
  let charge = q_run/3*1e15
  let width = (up_off - up_on - dn_off + dn_on)*1e12
  set skews = ( $skews $&skew )
  set charges = ( $charges $&charge )
  set widths = ( $widths $&width )
  echo "offset $offset: skew $&skew ps, charge $&charge fC, up minus dn $&width ps, vctrl $&vc_run V"
  wrdata cp_loop_{$offset}.txt i(vmeter) v(up) v(dn) v(xcp.upg) v(xcp.dng) v(ref_clk) v(fb_clk) v(cp_out) v(xcp.dummy) v(xcp.pu) v(xcp.nd) v(xbias.sense) v(xbias.kick)
end

* least-squares slopes over the five offsets
compose skew values $skews
compose charge values $charges
compose width values $widths
let mx = mean(skew)
let sxx = mean(skew*skew) - mx*mx
let icp_loop_ua = (mean(skew*charge) - mx*mean(charge))/sxx*1e3
let charge_zero_fc = mean(charge) - icp_loop_ua*1e-3*mx
let width_slope = (mean(skew*width) - mx*mean(width))/sxx
echo "icp_loop_ua = $&icp_loop_ua"
echo "charge_zero_fc = $&charge_zero_fc"
echo "width_slope = $&width_slope"
.endc

.end
