cp bench: pump currents, mismatch, leakage, hold level and charge balance
* ------------------------------------------------------------------
* cp.sp: charge pump currents, mismatch, leakage and hold
* ------------------------------------------------------------------
* Run from the project root: ngspice -b benches/cp.sp

.include build/kit/tt.spice
.include build/netlist/bias.spice
.include build/netlist/cp.spice
.include build/netlist/loop_filter.spice

.param vdd = 1.8
.temp 27
.option method=trap

* ------------------------------------------------------------------ supplies
vdd     vdd    0  {vdd}
vddcp   vddcp  0  {vdd}
vhold   hold   0  0
ven     cp_en  0  {vdd}
vi1     i1     0  0
vi0     i0     0  {vdd}

* other bias outputs, held mid-compliance
vbvco   bvco   0  {vdd-0.75}
vbdiv   bdiv   0  0.75
vbpsc   bpsc   0  0.75

* ------------------------------------------------------------------ device under test
xbias   vdd iref bvco bdiv bpsc vdd 0 bias
xcp     up upb dn dnb out hold cp_en i1 i0 iref vddcp 0 cp

* PFD-like drivers: 250 ps pulses at 100 MHz in transient, static levels in dc
vpu  pu  0  dc 0 pwl(0 0 2n 0 2.05n {vdd} 2.3n {vdd} 2.35n 0 12n 0 12.05n {vdd} 12.3n {vdd} 12.35n 0
+                    22n 0 22.05n {vdd} 22.3n {vdd} 22.35n 0)
vpn  pn  0  dc {vdd} pwl(0 {vdd} 2n {vdd} 2.05n 0 2.3n 0 2.35n {vdd} 12n {vdd} 12.05n 0 12.3n 0 12.35n {vdd}
+                    22n {vdd} 22.05n 0 22.3n 0 22.35n {vdd})
vdu  du  0  dc 0 pwl(0 0 2n 0 2.05n {vdd} 2.3n {vdd} 2.35n 0 12n 0 12.05n {vdd} 12.3n {vdd} 12.35n 0
+                    22n 0 22.05n {vdd} 22.3n {vdd} 22.35n 0)
vdn  dp  0  dc {vdd} pwl(0 {vdd} 2n {vdd} 2.05n 0 2.3n 0 2.35n {vdd} 12n {vdd} 12.05n 0 12.3n 0 12.35n {vdd}
+                    22n {vdd} 22.05n 0 22.3n 0 22.35n {vdd})
xdu1 pn 0 0 vdd vdd up  sky130_fd_sc_hd__inv_2
xdu2 pu 0 0 vdd vdd upb sky130_fd_sc_hd__inv_2
xdd1 dp 0 0 vdd vdd dn  sky130_fd_sc_hd__inv_2
xdd2 du 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_2

* out is held by vout through s1, or left on the loop filter through s2
vout    vout   0  0.9
s1      vout   out   c1 0 sw
s2      filt   out   c2 0 sw
vc1     c1     0  1
vc2     c2     0  0
.model sw sw vt=0.5 vh=0.1 ron=1m roff=1e13
xlf     filt   vctrl 0 loop_filter
.ic v(filt)=0 v(xlf.z)=0 v(vctrl)=0

* ------------------------------------------------------------------ analyses
.control
set num_threads=1

* idle pump, code 01
op
let vd = v(vdd)
set vdd = "$&vd"
let power_mw = -i(vddcp)*vd*1e3
let idle_na = i(vout)*1e9
echo "power_mw = $&power_mw"
echo "idle_out_na = $&idle_na"

* hold level on the loop filter
alter vc1 dc = 0
alter vc2 dc = 1
alter vhold dc = $vdd
op
let hold_v = v(out)
let hold_offset_mv = (hold_v - $vdd/2)*1e3
echo "hold_v = $&hold_v"
echo "hold_offset_mv = $&hold_offset_mv"
set hold = "$&hold_v"
alter vc1 dc = 1
alter vc2 dc = 0
alter vhold dc = 0

* currents and mismatch against out, every icp code, with the window edge vdd-0.3
foreach code 0 1 2 3
  let b1 = floor($code/2)
  let b0 = $code - 2*b1
  let lv1 = b1*$vdd
  let lv0 = b0*$vdd
  alter vi1 dc = $&lv1
  alter vi0 dc = $&lv0

  let top = $vdd - 0.3
  alter vout dc = $&top
  alter vpu dc = $vdd
  alter vpn dc = 0
  op
  let x = i(vout)*1e6
  set iuptop = "$&x"
  alter vpu dc = 0
  alter vpn dc = $vdd
  alter vdu dc = $vdd
  alter vdn dc = 0
  op
  let x = -i(vout)*1e6
  set idntop = "$&x"
  alter vdu dc = 0
  alter vdn dc = $vdd
  alter vout dc = 0.9

  alter vpu dc = $vdd
  alter vpn dc = 0
  dc vout 0.3 1.5 0.3
  set upplot = $curplot
  let iup = i(vout)*1e6
  alter vpu dc = 0
  alter vpn dc = $vdd

  alter vdu dc = $vdd
  alter vdn dc = 0
  dc vout 0.3 1.5 0.3
  let idn = -i(vout)*1e6
  let iup = {$upplot}.iup
  alter vdu dc = 0
  alter vdn dc = $vdd

  let mm = 200*(iup - idn)/(iup + idn)
  let inwin = v(vout) le ($vdd - 0.3 + 1e-6)
  let k = 0
  foreach v 0p3 0p6 0p9 1p2 1p5
    let x = iup[k]
    echo "iup_ua_c{$code}_v{$v} = $&x"
    let x = idn[k]
    echo "idn_ua_c{$code}_v{$v} = $&x"
    let x = mm[k]
    echo "mismatch_pct_c{$code}_v{$v} = $&x"
    let k = k + 1
  end
  let mmtop = 200*($iuptop - $idntop)/($iuptop + $idntop)
  echo "iup_ua_c{$code}_vtop = $iuptop"
  echo "idn_ua_c{$code}_vtop = $idntop"
  echo "mismatch_pct_c{$code}_vtop = $&mmtop"
  let x = (iup[2] + idn[2])/2
  echo "icp_ua_c{$code} = $&x"
  if $code = 1
    set icp = "$&x"
  end
  let m1 = vecmax(abs(mm)*inwin)
  let m2 = abs(mmtop)
  let x = m1*(m1 ge m2) + m2*(m2 gt m1)
  echo "mismatch_max_pct_c{$code} = $&x"
end

* leakage with the pump disabled and up asserted
alter vi1 dc = 0
alter vi0 dc = $vdd
alter ven dc = 0
alter vpu dc = $vdd
alter vpn dc = 0
dc vout 0.3 1.5 0.3
let inwin = v(vout) le ($vdd - 0.3 + 1e-6)
let x = vecmax(abs(i(vout))*inwin)*1e9
echo "leak_na = $&x"
alter ven dc = $vdd
alter vpu dc = 0
alter vpn dc = $vdd

* charge balance in lock, code 01 (pulses through the bench inverters)
tran 4p 32n 0 4p
meas tran qnet integ i(vout) from=12n to=32n
meas tran ivdd avg i(vddcp) from=12n to=32n
let q_fc = qnet/2*1e15
let offset_ps = q_fc/$icp*1e3
let power_lock_mw = -ivdd*$vdd*1e3
echo "charge_per_cycle_fc = $&q_fc"
echo "phase_offset_ps = $&offset_ps"
echo "power_lock_mw = $&power_lock_mw"

* hold settling from 0 V on the loop filter
alter vc1 dc = 0
alter vc2 dc = 1
alter vhold dc = $vdd
tran 10n 6u
let target = $hold - 0.01
meas tran hold_settle when v(out)=$&target cross=1
let settle_us = hold_settle*1e6
echo "hold_settle_us = $&settle_us"
.endc

.end
