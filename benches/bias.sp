bias bench: output currents, compliance, start-up and Icp*R1
* ------------------------------------------------------------------
* bias.sp: reference currents, compliance, start-up and Icp*R1
* ------------------------------------------------------------------
* Run from the project root: ngspice -b benches/bias.sp

.include build/kit/tt.spice
.include build/netlist/bias.spice
.include build/netlist/cp.spice

.param vdd = 1.8
.temp 27
.option method=trap

* ------------------------------------------------------------------ supplies and loads
vdd     vdd    0  {vdd}
vddb    vddb   0  {vdd}
ven     en     0  dc {vdd} pwl(0 0 100n 0 110n {vdd})

* sourced outputs into fixed levels, the sunk output from a level below vdd
vcpm    irefs  iref  0
vdiv    div    0  0.75
vpsc    psc    0  0.75
vvco    vco    0  {vdd-0.75}

xbias   en irefs vco div psc vddb 0 bias

* the pump itself is the iref_cp load, sourcing into a held out
xcp     vdd 0 0 vdd out 0 vdd 0 vdd iref vdd 0 cp
vout    out    0  0.9

* copy of the loop filter R1 (res_high_po W 1.41 L 20.5)
vr1     r1     0  1
xr1     r1     0  0 sky130_fd_pr__res_high_po W=1.41 L=20.5

* ------------------------------------------------------------------ analyses
.control
set num_threads=1

* currents at mid compliance
op
let vd = v(vdd)
set vdd = "$&vd"
let x = i(vcpm)*1e6
echo "iref_cp_ua = $&x"
let x = i(vdiv)*1e6
echo "iref_div_ua = $&x"
let x = i(vpsc)*1e6
echo "iref_psc_ua = $&x"
let x = -i(vvco)*1e6
echo "iref_vco_ua = $&x"
let x = v(iref)
echo "iref_cp_node_v = $&x"
let x = -i(vddb)*vd*1e3
echo "power_mw = $&x"
let x = i(vout)*1e6
echo "icp_ua = $&x"
let r1 = 1/i(vr1)
let x = -r1*1e-3
echo "r1_kohm = $&x"
let x = -i(vout)*r1
echo "icp_r1_v = $&x"

* compliance: sourced outputs 0.5 to 1.0 V, sunk output vdd-1.0 to vdd-0.5
dc vdiv 0.5 1.0 0.5
let x = 100*(i(vdiv)[0] - i(vdiv)[1])/i(vdiv)[1]
echo "iref_div_compliance_pct = $&x"
dc vpsc 0.5 1.0 0.5
let x = 100*(i(vpsc)[0] - i(vpsc)[1])/i(vpsc)[1]
echo "iref_psc_compliance_pct = $&x"
let lo = $vdd - 1.0
let hi = $vdd - 0.5
dc vvco $&lo $&hi 0.5
let x = 100*(i(vvco)[1] - i(vvco)[0])/i(vvco)[0]
echo "iref_vco_compliance_pct = $&x"

* off state
alter ven dc = 0
op
let x = max(max(abs(i(vcpm)), abs(i(vdiv))), max(abs(i(vpsc)), abs(i(vvco))))*1e9
echo "off_current_na = $&x"
alter ven dc = $vdd

* start-up from bias_en
tran 1n 2u
meas tran ifinal find i(vcpm) at=2u
let target = 0.99*ifinal
meas tran t99 when i(vcpm)=$&target rise=1
let x = (t99 - 110e-9)*1e6
echo "startup_us = $&x"
.endc

.end
