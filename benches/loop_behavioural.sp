* loop_behavioural.sp: phase-domain loop of gomlock on behavioural blocks
* ------------------------------------------------------------------
* Time error e = t_fb - t_ref is the node voltage e (1 V = 1 s). The pump is averaged over a
* reference period and the VCO is a linear integrator, so this checks loop numbers, not circuits.
* ------------------------------------------------------------------

* loop numbers
.param icp   = 440u
.param kvco  = 150meg
.param ndiv  = 24
.param tref  = 10n
.param r1    = 5k
.param c1    = 70p
.param c2    = 3.5p
.param r3    = 2k
.param c3    = 1.5p
.param step  = 0.5n

* ---------------------------------------------------------------- closed loop

* pump: up when the feedback lags
bpump 0 cp i = {icp} * v(e) / {tref}

* filter
cc2   cp   0    {c2}
rr1   cp   mid  {r1}
cc1   mid  0    {c1}
rr3   cp   vctl {r3}
cc3   vctl 0    {c3}

* VCO and divider as an integrator of the frequency error
bvco  0 e i = -{kvco} * v(vctl) * {tref} / {ndiv}
ce    e 0 1
.ic v(e)={step} v(cp)=0 v(mid)=0 v(vctl)=0

* ---------------------------------------------------------------- open loop

vol   eo 0 dc 0 ac 1
bpo   0 cpo i = {icp} * v(eo) / {tref}
cc2o  cpo   0    {c2}
rr1o  cpo   mido {r1}
cc1o  mido  0    {c1}
rr3o  cpo   vcto {r3}
cc3o  vcto  0    {c3}
bvo   0 eback i = -{kvco} * v(vcto) * {tref} / {ndiv}
ceo   eback 0 1
rbig  eback 0 1e12

.control
set num_threads=1

* step response
tran 1n 1.5u uic
let err_ps = abs(v(e)) * 1e12
meas tran lock_error_ps max err_ps from=1.3u to=1.5u
meas tran peak_ps max err_ps from=0 to=1.5u
meas tran settle_ns when err_ps=50 fall=last
let settle_ns = settle_ns * 1e9
print settle_ns

* open-loop gain: the fed-back error per unit error, sign taken out
ac dec 200 10k 1g
let gain = -v(eback)
meas ac bandwidth_hz when vdb(eback)=0
let phase = 180 + ph(gain) * 180 / pi
meas ac phase_margin_deg find phase at=bandwidth_hz
.endc
.end
