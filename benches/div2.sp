gomlock quadrature divider testbench

* ------------------------------------------------------------------
* div2.sp: quadrature divider and output buffer testbench
* ------------------------------------------------------------------
* Run from the project root (ngspice -b benches/div2.sp) once both netlists are built.

.include build/kit/tt.spice
.include build/netlist/div2_cml.spice
.include build/netlist/out_buf.spice

.param vdd=1.8
.temp 27
.option method=trap

* ---------------------------------------------------------------- supplies

Vdd      vdd      0  {vdd}
Vdiv     vdd_div  0  {vdd}
Vbuf     vdd_buf  0  {vdd}
Iref     vdd      iref  50u

* ---------------------------------------------------------------- tank drive

Vclk_p   tank_p   0  sin(0.85 0.4 2.4g 0 0 0)
Vclk_n   tank_n   0  sin(0.85 0.4 2.4g 0 0 180)
Rtank_p  tank_p   clk_p  200
Rtank_n  tank_n   clk_n  200

* The divider starts on its symmetric operating point and would stay there,
* so a 100 ps current pulse tips the master before the first clock edge.
Ikick    i_p      0  pulse(0 200u 50p 20p 20p 100p 1)

* ---------------------------------------------------------------- divider and buffers

Xdiv   clk_p clk_n i_p i_n q_p q_n iref vdd_div 0  div2_cml
Xck_i  i_p i_n ck_i  vdd_buf 0  out_buf
Xck_ib i_n i_p ck_ib vdd     0  out_buf
Xck_q  q_p q_n ck_q  vdd     0  out_buf
Xck_qb q_n q_p ck_qb vdd     0  out_buf

Cload_i   ck_i   0  100f
Cload_ib  ck_ib  0  100f
Cload_q   ck_q   0  100f
Cload_qb  ck_qb  0  100f

.control
set num_threads=1

* The coupling capacitors settle for 15 ns, and the window from 15 to 20 ns
* holds exactly 12 clock cycles for the input admittance.
tran 1p 20n 15n 2p

let supply = v(vdd)[0]
let half = supply/2

* ---------------------------------------------------------------- edge spacing and duty
* A measure that fails leaves 1000 in its slot, far outside any limit.
let spacing_error = 0
let duty_error = 0
let start = 15.1n
let cycle = 0
while cycle < 3
  unlet rise_i rise_q rise_ib rise_qb next_i fall_i fall_q fall_ib fall_qb
  meas tran rise_i  when v(ck_i)=half  rise=1 td=$&start
  meas tran rise_q  when v(ck_q)=half  rise=1 td=$&rise_i
  meas tran rise_ib when v(ck_ib)=half rise=1 td=$&rise_q
  meas tran rise_qb when v(ck_qb)=half rise=1 td=$&rise_ib
  meas tran next_i  when v(ck_i)=half  rise=1 td=$&rise_qb
  meas tran fall_i  when v(ck_i)=half  fall=1 td=$&rise_i
  meas tran fall_q  when v(ck_q)=half  fall=1 td=$&rise_q
  meas tran fall_ib when v(ck_ib)=half fall=1 td=$&rise_ib
  meas tran fall_qb when v(ck_qb)=half fall=1 td=$&rise_qb
  let period = next_i - rise_i
  let spacing = 1000 + 0*vector(4)
  let spacing[0] = 360*(rise_q - rise_i)/period
  let spacing[1] = 360*(rise_ib - rise_q)/period
  let spacing[2] = 360*(rise_qb - rise_ib)/period
  let spacing[3] = 360*(next_i - rise_qb)/period
  let duty = 1000 + 0*vector(4)
  let duty[0] = 100*(fall_i - rise_i)/period
  let duty[1] = 100*(fall_q - rise_q)/period
  let duty[2] = 100*(fall_ib - rise_ib)/period
  let duty[3] = 100*(fall_qb - rise_qb)/period
  echo spacing $&spacing duty $&duty
  if vecmax(abs(spacing - 90)) > spacing_error
    let spacing_error = vecmax(abs(spacing - 90))
  end
  if vecmax(abs(duty - 50)) > duty_error
    let duty_error = vecmax(abs(duty - 50))
  end
  let start = next_i - 10p
  let cycle = cycle + 1
end

* ---------------------------------------------------------------- power
* The 50 uA reference comes from vdd and is left out of div2_power_mw.
let stop = rise_i + 2*period
meas tran div_current avg i(Vdiv) from=$&rise_i to=$&stop
meas tran buf_current avg i(Vbuf) from=$&rise_i to=$&stop
let div2_power_mw = -1000*div_current*supply
let out_buf_power_mw = -1000*buf_current*supply
echo
print spacing_error duty_error div2_power_mw out_buf_power_mw

* ---------------------------------------------------------------- clock input capacitance
* Fundamental of the current that clk_p draws from the tank, over 12 cycles.
linearize v(clk_p) v(tank_p)
let omega = 2*pi*2.4e9
let current = (v(tank_p) - v(clk_p))/200
let voltage = v(clk_p) - mean(v(clk_p))
let current_re = 2*mean(current*cos(omega*time))
let current_im = -2*mean(current*sin(omega*time))
let voltage_re = 2*mean(voltage*cos(omega*time))
let voltage_im = -2*mean(voltage*sin(omega*time))
let clk_cin_ff = 1e15*(current_im*voltage_re - current_re*voltage_im)/(voltage_re^2 + voltage_im^2)/omega
let clk_rin_kohm = 1e-3*(voltage_re^2 + voltage_im^2)/(current_re*voltage_re + current_im*voltage_im)

print clk_cin_ff clk_rin_kohm
.endc

.end
