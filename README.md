# gomlock

gomlock is a 2.4 GHz integer-N charge-pump PLL on SKY130 (1.8 V ±5 %, −40 to 125 °C) that clocks
the DRAM interface of an application processor. It locks to a 100 MHz reference and gives 1.2 GHz
I, Q, IB and QB clocks for CK and the 90° write strobe of a 2400 MT/s interface. The feedback
prescaler is an injection-locked divide-by-4 ring whose control voltage comes from a process and
temperature compensation generator and a 3-bit current trim. The VCO is a complementary LC
oscillator with a 3-bit capacitor bank.

## 1 Block diagram

```
 ref_in ─► ref_buf ─► pfd ─up/dn─► cp ─► loop_filter ──vctrl──► vco ◄── coil (pi model)
            │          ▲            ▲ hold, cp_en, icp          │ band[2:0], vco_en
            │          │ fb_clk                                 ├──► div2_cml ─► out_buf ×4 ─► ck_i ck_q ck_ib ck_qb
            │          └──── mmd ÷6 ◄── 600 MHz ── prescaler ÷4 ◄┘ (inj_en, trim[2:0])
            ▼                  │ fb_clk          bias ─► iref_cp, iref_vco, iref_div, iref_psc
        gomlock_ctrl (SystemVerilog): sequencer, counters, lock detection, registers
```

Each leaf block is an xschem schematic in `cells/NAME/`, with the reason for each device's size
beside it. The levels above are SPICE in `spice/`: the coil model and the top cell `gomlock`, which
wires every block and the estimated wire loads. The start-up logic is `rtl/gomlock_ctrl.sv`, and
`model/` holds the real-number models that its bench and the loop's model runs use.

## 2 Results

Every figure below names the run that made it and whether it comes from the schematic (transistor
netlists of the xschem cells), the settling run (pump path on transistors, VCO and dividers
behavioural and fitted at the corner), the transistor run (the whole top cell on transistors,
started in lock) or the real-number model. Runs marked *session* were made with
`signoff sim signoff/gomlock.toml BENCH --corner C` on the sources that this README describes,
and a *clean-clone CI run* is `.ci/run` on a clean clone of the commit named. The loop rows come
from the run of commit 4309cae (2026-12-21), which has the same circuits, loop bench and logic as
this README; that run was stopped after its loop and model benches, because the model bench at
typical ran past its time-out (failure note 7.8). The model rows come from the run of commit
2e10df2 (2026-12-21), which is this README's model and model bench. Rows marked without a commit
come from the run of commit b6e5766.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| VCO covered range, worst low end | <= 2.34 GHz | 2.285 GHz over all nine points (fast, -40 C) | | | schematic, vco bench, clean-clone CI run |
| VCO covered range, worst high end | >= 2.46 GHz | 2.543 GHz over all nine points (slow, 125 C) | | | schematic, vco bench, clean-clone CI run |
| Adjacent band overlap, least | >= 20 % | 75.9 % over all nine points (slow, 125 C) | | | schematic, vco bench, clean-clone CI run |
| Tank swing per node, least | >= 0.8 Vpp | 0.901 Vpp over all nine points (slow, 125 C) | | | schematic, vco bench, clean-clone CI run |
| Prescaler lock, low end, worst | <= 2.30 GHz | 2.266 GHz over all six points (fast, 125 C) | | | schematic, prescaler bench, session runs at each corner |
| Prescaler lock, high end, worst | >= 2.50 GHz | 2.568 GHz over all six points (typical, 125 C) | | | schematic, prescaler bench, session runs at each corner |
| Lock error, last 20 cycles | <= 50 ps | 17.05 ps | 11.17 ps | 26.39 ps | settling run, loop bench, clean-clone CI run |
| Settling time to 50 ps | | 360 ns | 410 ns | 390 ns | settling run, loop bench, clean-clone CI run |
| Tank cycles per fb_clk period, error | 0 | 0 | 0 | 0 | transistor run, loop bench, clean-clone CI run |
| Correction sign | +1 | +1 | +1 | +1 | transistor run, loop bench, clean-clone CI run |
| Power in lock | <= 36 mW | 17.64 mW | 15.02 mW | 21.74 mW | transistor run, loop bench, clean-clone CI run |
| Model against transistor run | <= 20 % | 4.48 % | 8.00 % | 4.26 % | model and transistor run, loop bench, clean-clone CI run |
| Bandwidth, worst of lock point and ramp ends | 1.5 to 3 MHz | 0.661 MHz (not met) | 0.647 MHz (not met) | 1.291 MHz (not met) | model bench, clean-clone CI run of 2e10df2 |
| Phase margin, worst | >= 50 deg | 47.7 deg (not met) | 53.0 deg | 52.1 deg | model bench, clean-clone CI run of 2e10df2 |
| Integrated jitter, 10 kHz to 50 MHz | <= 1.5 ps | 1.478 ps (estimate) | | | model bench and noise budget, clean-clone CI run of 2e10df2 |
| Lock losses over the temperature ramps | 0 | 0 | 0 | 0 | model with the logic, clean-clone CI run of 2e10df2 |
| Logic bench failures | 0 | 0 of 15 cases | | | RTL and model, logic bench, session |
| Trim exhausted ends with trim_error | 1 | 1 | | | RTL and model, logic bench, session |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus reset test, session |

The jitter is an estimate: ngspice's devices are silent in transient, so the budget takes device
noise from .noise at the cycle's bias points and the VCO's sensitivity from charge kicks in one
transient, and shapes each source through the loop built from the characterisation. Its plot by
source is below. The settling and transistor runs at typical are plotted below as well.

The characterisation inside the loop bench picks trim 4, band 3 and a vctrl preset of
0.837 V at typical, with 176 MHz/V at the preset and an effective pump current of 282 uA
(307 uA up and 268 uA down, and -30 nA as a mean current at zero error). The prescaler's lock
range there is 1.991 to 2.719 GHz at the tank. The model, started from the filter state that the
transistor run holds half a period before its first stepped edge (12.6 mV above the lock point
on vctrl and 2.9 mV on C1), follows the transistor run's response to the 0.5 ns step within
4.48 %.
In the loop's own conditions the pump gives about two thirds of its 440 uA at DC (failure note
5.10), which together with the gain falling at the hot end of a frozen band leaves the bandwidth
under 1.5 MHz. Rows not met stand in `signoff/pending` with their figures and reasons.

The whole-transistor settling run of 1.5 us at typical (`make loop-full`, outside CI) gave a lock
error of 17.7 ps and a settling time of 360 ns in 50.9 minutes of one core. It was run from the
loop bench's full mode before the last change to the transistor run's start.

### 2.1 CPU time

The loop bench's CPU time a corner, of one core on a machine loaded with other runs, is given
below with the model bench's.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| loop (characterisation, settling run, transistor run, model) | 37.5 min (40.0 in the CI run) | 38.5 min in the CI run | 44.6 min in the CI run |
| model (characterisation, ramps, noise budget at typical) | 44.6 min in 39 min of wall time, CI run of 2e10df2 | 30.7 min, CI run of 2e10df2 | 29.7 min, CI run of 2e10df2 |

In a session run at typical the loop bench's characterisation took 9.9 minutes, 2.8 of them for the prescaler's
lock edges, the settling run 8.7 and the transistor run 18.8. The bench is over the 30 minutes a
corner that the specification allows; the transistor run of the whole top cell is half of it, and
the item stands in `signoff/pending`.

![Lock transient, settling run](doc/lock_settling_typical.png)

![Lock transient, transistor run](doc/lock_transistor_typical.png)

![Phase noise by source](doc/phase_noise_typical.png)

![VCO tuning](doc/vco_tuning_typical.png)

## 3 Running

On a fresh machine with ngspice, xschem, Icarus Verilog, signoff and the SKY130 PDK under
`$PDK_ROOT`, two commands set up and run the main job (the loop at typical, which also writes the
lock transient plots) and then the tests with the whole sign-off:

```
python3 -m pip install -r requirements.txt && make loop CORNER=typical
make check
```

`make vco`, `make prescaler`, `make model` and `make logic` run the other benches (`CORNER=slow`
or `fast`). `make loop-full` runs the 1.5 us whole-transistor loop at typical and `make crossings`
runs each block's shortest bench at the corner crossings; both stay outside CI.

## 4 Sign-off

The project requires the `signoff` tool, which is installed on the build machine. `make check`
runs the measurement code's tests and then `signoff run signoff/gomlock.toml`. Only a last line
of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which CI prints, with its reason.

## 5 Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | review findings of the plan, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `benches/` | plain ngspice decks of single blocks |
| `python/gomlock/benches/` | command benches run by signoff (vco, prescaler, loop, model, logic) |
| `model/` | real-number SystemVerilog models of the analog blocks |
| `rtl/`, `tb/` | the start-up logic gomlock_ctrl, its self-checking bench and reset test |
