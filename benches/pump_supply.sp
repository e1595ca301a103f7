pump supply bench: vctrl ripple and static offset through the supply's impedance
* ------------------------------------------------------------------
* pump_supply.sp: pump path in lock behind the supply network
* ------------------------------------------------------------------
* Run from the project root: make pump-supply

.include build/kit/tt.spice
.include build/netlist/ref_buf.spice
.include build/netlist/pfd.spice
.include build/netlist/bias.spice
.include build/netlist/cp.spice
.include build/netlist/loop_filter.spice

* vpre and cvco are the lock point and the VCO's vctrl load that the loop bench's
* characterisation reads at typical (0.981 V, 3.469 pF).
.param vdd    = 1.8
.param vpre   = 0.981
.param cvco   = 3.469p
.param offset = 0
.param rs     = 1
.param cdec   = 50p
.temp 27
.option method=trap klu

* ------------------------------------------------------------------ supply network
* rs stands for the pad, bond wire, package and the on-chip rail from the pad to the pump
* path, an estimate of 1 ohm in each of vdd and vss. cdec is MOS decoupling under the pump
* path, about half of its 15000 um2 at 8 fF/um2, an estimate. The runs without them set
* rs to 1 mohm, which leaves the blocks on the ideal source within 2 uV.
vsup    sup    0      {vdd}
rsup    sup    vddl   {rs}
rgnd    vssl   0      {rs}
cdec    vddl   vssl   {cdec}

* ------------------------------------------------------------------ clocks
* 100 MHz through 50 ohm with 100 ps edges. The feedback edge passes through its own copy of
* ref_buf, which stands for the mmd's output driver on the dividers' own supply.
vfbsup  vddfb  0  {vdd}
vref    rsrc   0  pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rref    rsrc   ref_in  50
xrefbuf ref_in ref_clk vddl vssl ref_buf
vfb     fsrc   0  pulse(0 {vdd} {2.001n + offset} 100p 100p 4.9n 10n)
rfb     fsrc   fb_in   50
xfbbuf  fb_in  fb_clk  vddfb 0 ref_buf

* ------------------------------------------------------------------ detector, pump, filter and bias
xpfd    ref_clk fb_clk up upb dn dnb vddl vssl pfd
xbias   vddl iref_cp iref_vco iref_div iref_psc vddl vssl bias
xcp     up upb dn dnb cp_out vssl vddl vssl vddl iref_cp vddl vssl cp
vmeter  cp_out lf_in  0
xlf     lf_in  vctrl  vssl loop_filter
cvco    vctrl  vssl   {cvco}

* mirror inputs of the blocks not in this deck: the VCO's pfet diode (iref_vco is sunk by the
* bias cell) and nfet diodes for div2_cml and the prescaler, as in the loop bench
xvcoin  iref_vco iref_vco vddl vddl sky130_fd_pr__pfet_01v8 L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58
+ ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 mult=1
xdivin  iref_div iref_div vssl vssl sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1
xpscin  iref_psc iref_psc vssl vssl sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
+ nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1

* wire loads of the top cell
cw_iref_cp  iref_cp  vssl  15f
cw_iref_vco iref_vco vssl  30f
cw_iref_div iref_div vssl  38f
cw_iref_psc iref_psc vssl  30f
cw_up       up       vssl   5f
cw_upb      upb      vssl   5f
cw_dn       dn       vssl   5f
cw_dnb      dnb      vssl   5f
cw_fb_clk   fb_clk   vssl  20f
cw_cp_out   cp_out   vssl  20f
cw_vctrl    vctrl    vssl  20f

.ic v(lf_in)={vpre} v(cp_out)={vpre} v(xlf.z)={vpre} v(vctrl)={vpre}

* ------------------------------------------------------------------ analyses
* Each run takes twelve reference cycles and reads the charge into the filter per cycle over the
* last five, and the phase error at the detector. For each supply the feedback edge starts 60
* and 100 ps early at its source, and three secant steps on the charge bring it to the static
* offset, where the pump's net charge per cycle is zero. The last run is then in lock, and the
* 100 MHz part of vctrl (against the filter's own ground) is read over the same five cycles,
* after the straight line through the first and last cycle means is taken out.
.control
set num_threads=1
set norefvalue
set half = 0.9

foreach rsval 1e-3 1
  if $rsval < 0.5
    set supply = ideal
  else
    set supply = network
  end
  alterparam rs = $rsval

  * two starting points
  set sa = -60e-12
  set sb = -100e-12
  alterparam offset = $sa
  reset
  tran 10p 122n 0 10p
  meas tran q_run integ i(vmeter) from=71.5n to=121.5n
  let charge = q_run/5
  set qa = "$&charge"
  alterparam offset = $sb
  reset
  tran 10p 122n 0 10p
  meas tran q_run integ i(vmeter) from=71.5n to=121.5n
  let charge = q_run/5
  set qb = "$&charge"

  * secant steps toward zero charge
  repeat 3
    let next = ($sb) - ($qb)*(($sb) - ($sa))/(($qb) - ($qa))
    set sa = $sb
    set qa = $qb
    set sb = "$&next"
    alterparam offset = $sb
    reset
    tran 10p 122n 0 10p
    meas tran q_run integ i(vmeter) from=71.5n to=121.5n
    let charge = q_run/5
    set qb = "$&charge"
  end

  * in lock
  meas tran t_ref when v(ref_clk)=$half rise=8
  meas tran t_fb  when v(fb_clk)=$half  rise=8
  let vc = v(vctrl) - v(vssl)
  let vrail = v(vddl) - v(vssl)
  meas tran v_first avg vc from=71.5n to=81.5n
  meas tran v_last  avg vc from=111.5n to=121.5n
  let vd = vc - v_first - (time - 76.5n)*(v_last - v_first)/40n
  let vdc = vd*cos(2*pi*1e8*time)
  let vds = vd*sin(2*pi*1e8*time)
  meas tran a_cos integ vdc from=71.5n to=121.5n
  meas tran a_sin integ vds from=71.5n to=121.5n
  meas tran rail_mean avg vrail from=71.5n to=121.5n
  meas tran rail_min  min vrail from=71.5n to=121.5n

  let offset_ps = (t_fb - t_ref)*1e12
  let charge_fc = q_run/5*1e15
  let ripple_mv = 2*sqrt(a_cos^2 + a_sin^2)/50n*1e3
  let drop_mv = (1.8 - rail_mean)*1e3
  let dip_mv = (1.8 - rail_min)*1e3
  echo "static_offset_{$supply}_ps = $&offset_ps"
  echo "lock_charge_{$supply}_fc = $&charge_fc"
  echo "ripple_{$supply}_mv = $&ripple_mv"
  echo "supply_drop_{$supply}_mv = $&drop_mv"
  echo "supply_dip_{$supply}_mv = $&dip_mv"
end
.endc

.end
