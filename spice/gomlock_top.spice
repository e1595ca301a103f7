* ------------------------------------------------------------------
* gomlock_top.spice: analog top of the gomlock PLL
* ------------------------------------------------------------------

.subckt gomlock ref_in ck_i ck_q ck_ib ck_qb
+ band[2] band[1] band[0] trim[2] trim[1] trim[0] p[1] p[0] icp[1] icp[0]
+ inj_en vco_en bias_en cp_en hold ref_clk fb_clk up dn vctrl vdd vss

* ---------------------------------------------------------------- bias
xbias   bias_en iref_cp iref_vco iref_div iref_psc vdd vss bias

* ---------------------------------------------------------------- reference path
xref    ref_in ref_clk vdd vss ref_buf
xpfd    ref_clk fb_clk up upb dn dnb vdd vss pfd
xcp     up upb dn dnb cp_out hold cp_en icp[1] icp[0] iref_cp vdd vss cp
xlf     cp_out vctrl vss loop_filter

* ---------------------------------------------------------------- oscillator
xvco    tank_p tank_n vctrl band[2] band[1] band[0] vco_en iref_vco vdd vss vco
xcoil   tank_p tank_n vss coil

* ---------------------------------------------------------------- feedback divider
xpsc    tank_p tank_n inj_en trim[2] trim[1] trim[0] iref_psc clk600 vdd vss prescaler
xmmd    clk600 p[1] p[0] fb_clk vdd vss mmd

* ---------------------------------------------------------------- quadrature outputs
xdiv    tank_p tank_n i_p i_n q_p q_n iref_div vdd vss div2_cml
xobi    i_p i_n ck_i  vdd vss out_buf
xobq    q_p q_n ck_q  vdd vss out_buf
xobib   i_n i_p ck_ib vdd vss out_buf
xobqb   q_n q_p ck_qb vdd vss out_buf

* ---------------------------------------------------------------- wire load estimates
* clk600 has none: the drawn prescaler's extraction holds its output wiring
cw_tank_p   tank_p   vss  30f
cw_tank_n   tank_n   vss  30f
cw_fb_clk   fb_clk   vss  20f
cw_up       up       vss   5f
cw_dn       dn       vss   5f
cw_cp_out   cp_out   vss  20f
cw_vctrl    vctrl    vss  20f
cw_i_p      i_p      vss  15f
cw_i_n      i_n      vss  15f
cw_q_p      q_p      vss  15f
cw_q_n      q_n      vss  15f
.ends gomlock
