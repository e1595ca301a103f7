startup bench: bias and VCO from a supply ramp
* ------------------------------------------------------------------
* startup.sp: bias and VCO power-up from a supply ramp
* ------------------------------------------------------------------
* Run from the project root: ngspice -b benches/startup.sp
* Other corners: swap the kit include, vdd and .temp (signoff's deck
* runner does this itself, with the corner's resistors and capacitors).
* At ss the combined library stops on a BSIM4 check (negative pclm) of
* the prescaler's pfet_01v8 W 0.42 L 20, so the slow corner needs the
* kit's ngspice library (ss, with .option wnflag=1) instead.

.include build/kit/tt.spice
.include build/netlist/bias.spice
.include build/netlist/cp.spice
.include build/netlist/loop_filter.spice
.include build/netlist/vco.spice
.include build/netlist/div2_cml.spice
.include build/netlist/out_buf.spice
.include build/netlist/prescaler.spice
.include build/netlist/mmd.spice
.include spice/coil.spice

.param vdd    = 1.8
.param vpre   = 0.78
.temp 27
.option method=trap klu seed=1

* ------------------------------------------------------------------ supply ramp
* 5 ns ramp after 1 ns at zero; the sequencer's outputs follow the rail
vdd     vdd    0  pwl(0 0 1n 0 6n {vdd})
vlo     lo     0  0

* ------------------------------------------------------------------ bias and its loads
xbias   vdd icp_b ivco_b idiv_b ipsc_b vdd 0 bias
vmcp    icp_b  icp  0
vmvco   ivco_b ivco 0
vmdiv   idiv_b idiv 0
vmpsc   ipsc_b ipsc 0

* pump idle and disabled, as before CLOSE
xcp     lo vdd lo vdd cp_out lo lo lo vdd icp vdd 0 cp
xlf     cp_out vctrl 0 loop_filter

* ------------------------------------------------------------------ oscillator, band 4
xvco    tank_p tank_n vctrl vdd lo lo vdd ivco vdd 0 vco
xcoil   tank_p tank_n 0 coil

* ------------------------------------------------------------------ tank loads
xdiv    tank_p tank_n i_p i_n q_p q_n idiv vdd 0 div2_cml
xobi    i_p i_n ck_i  vdd 0 out_buf
xobq    q_p q_n ck_q  vdd 0 out_buf
xobib   i_n i_p ck_ib vdd 0 out_buf
xobqb   q_n q_p ck_qb vdd 0 out_buf
xpsc    tank_p tank_n vdd vdd lo lo ipsc clk600 vdd 0 prescaler
xmmd    clk600 vdd lo fb_clk vdd 0 mmd

* ngspice's devices are silent in transient, so a perfectly symmetric tank
* never starts. This seeded current (1 uA rms at 100 ps steps, about twice
* the tank's own thermal noise over 5 GHz) stands in for device noise.
inoise  tank_p tank_n dc 0 trrandom(2 100p 0 1u 0)

* ------------------------------------------------------------------ wire and output loads
cw_tank_p  tank_p  0  30f
cw_tank_n  tank_n  0  30f
cw_clk600  clk600  0  10f
cw_fb_clk  fb_clk  0  20f
cw_cp_out  cp_out  0  20f
cw_vctrl   vctrl   0  20f
cw_i_p     i_p     0  15f
cw_i_n     i_n     0  15f
cw_q_p     q_p     0  15f
cw_q_n     q_n     0  15f
cl_i       ck_i    0  100f
cl_q       ck_q    0  100f
cl_ib      ck_ib   0  100f
cl_qb      ck_qb   0  100f

* loop filter preset as in the transistor run; everything else starts at 0 V
.ic v(cp_out)={vpre} v(vctrl)={vpre} v(xlf.z)={vpre}

* ------------------------------------------------------------------ analyses
.control
set num_threads=1
let tend   = 150e-9
let tstep  = 1/2.4e9/50
let ramp   = 6e-9
tran $&tstep $&tend 0 $&tstep uic

* bias currents: 1 ns averages, since the divider's mirror carries its
* tail ripple; settled once every later window is within 5 % of the last
let tfinal = tend - 10e-9
let nwin = floor(tend/1e-9)
foreach out cp vco div psc
  meas tran final avg i(vm{$out}) from=$&tfinal to=$&tend
  let k = 0
  let last_out = 0
  while k < nwin
    let t0 = k*1e-9
    let t1 = t0 + 1e-9
    meas tran win avg i(vm{$out}) from=$&t0 to=$&t1
    if abs(win - final) > 0.05*abs(final)
      let last_out = t1
    end
    let k = k + 1
  end
  let x = abs(final)*1e6
  echo "i_{$out}_final_ua = $&x"
  let x = (last_out - ramp)*1e9
  echo "i_{$out}_settle_ns = $&x"
end

* tank swing: end of the last 2 ns window under 0.8 Vpp on either node
let nwin = floor(tend/2e-9)
let k = 0
let last_low = 0
while k < nwin
  let t0 = k*2e-9
  let t1 = t0 + 2e-9
  meas tran swp pp v(tank_p) from=$&t0 to=$&t1
  meas tran swn pp v(tank_n) from=$&t0 to=$&t1
  if (swp < 0.8) | (swn < 0.8)
    let last_low = t1
  end
  let k = k + 1
end
let x = (last_low - ramp)*1e9
echo "tank_start_ns = $&x"
let x = min(swp, swn)
echo "tank_swing_end_vpp = $&x"

* settled levels, for comparison with an operating point of the top
meas tran pgate_v     avg v(xbias.pgate) from=$&tfinal to=$&tend
meas tran iref_vco_v  avg v(ivco)        from=$&tfinal to=$&tend
meas tran pbias_v     avg v(xvco.pbias)  from=$&tfinal to=$&tend
meas tran en_b_v      avg v(xvco.en_b)   from=$&tfinal to=$&tend
meas tran kick_v      avg v(xbias.kick)  from=$&tfinal to=$&tend
meas tran psc_vctrl_v avg v(xpsc.vctrl)  from=$&tfinal to=$&tend
meas tran psc_pb_v    avg v(xpsc.pb)     from=$&tfinal to=$&tend
meas tran tank_cm_v   avg v(tank_p)      from=$&tfinal to=$&tend

wrdata startup.txt v(xbias.pgate) v(ivco) v(tank_p) v(tank_n) i(vmcp) i(vmvco) i(vmdiv) i(vmpsc) v(vctrl) v(xpsc.vctrl) v(clk600) v(fb_clk)
.endc

.end
