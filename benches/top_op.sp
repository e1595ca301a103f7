top operating point: the whole analog top at its loop settings
* ------------------------------------------------------------------
* top_op.sp: operating point of the whole analog top
* ------------------------------------------------------------------
* Run from the project root: ngspice -b benches/top_op.sp

.include build/kit/tt.spice
.include build/netlist/ref_buf.spice
.include build/netlist/pfd.spice
.include build/netlist/cp.spice
.include build/netlist/loop_filter.spice
.include build/netlist/bias.spice
.include build/netlist/vco.spice
.include build/netlist/prescaler.spice
.include build/netlist/mmd.spice
.include build/netlist/div2_cml.spice
.include build/netlist/out_buf.spice
.include spice/coil.spice
.include spice/gomlock_top.spice

.param vdd  = 1.8
.param vpre = 0.78
.temp 27
.option method=trap klu

* ------------------------------------------------------------------ supply and controls
* band 4, trim 4, divide by 6, icp code 1, pump disabled as before CLOSE
vdd     vdd     0  {vdd}
vhi     hi      0  {vdd}
vlo     lo      0  0
xtop    lo ck_i ck_q ck_ib ck_qb hi lo lo hi lo lo hi lo lo hi
+       hi hi hi lo lo ref_clk fb_clk up dn vctrl vdd 0 gomlock

* ------------------------------------------------------------------ output loads
cl_i    ck_i    0  100f
cl_q    ck_q    0  100f
cl_ib   ck_ib   0  100f
cl_qb   ck_qb   0  100f

* loop filter preset as in the transistor run
.ic v(xtop.cp_out)={vpre} v(vctrl)={vpre} v(xtop.xlf.z)={vpre}

* ------------------------------------------------------------------ analyses
.control
set num_threads=1
op
let pgate_v     = v(xtop.xbias.pgate)
let iref_vco_v  = v(xtop.iref_vco)
let pbias_v     = v(xtop.xvco.pbias)
let en_b_v      = v(xtop.xvco.en_b)
let kick_v      = v(xtop.xbias.kick)
let psc_vctrl_v = v(xtop.xpsc.vctrl)
let psc_pb_v    = v(xtop.xpsc.pb)
let tank_cm_v   = v(xtop.tank_p)
let tank_dm_mv  = (v(xtop.tank_p) - v(xtop.tank_n))*1e3
let supply_ma   = -i(vdd)*1e3
print pgate_v iref_vco_v pbias_v en_b_v kick_v psc_vctrl_v psc_pb_v tank_cm_v tank_dm_mv supply_ma
.endc

.end
