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
wires every block and the estimated wire loads between them. The prescaler is also drawn in Magic
(`layout/prescaler.tcl`), and every bench simulates its extracted layout in place of its
schematic. The start-up logic is `rtl/gomlock_ctrl.sv`, and `model/` holds the real-number models
that its bench and the loop's model runs use.

![Prescaler layout, 116.5 x 97.8 um, drawn by layout/prescaler.tcl and pictured by doc/prescaler_layout.py](doc/prescaler_layout.png)

## 2 Results

Every figure below names the run that made it and whether it comes from the schematic (transistor
netlists of the xschem cells), the extracted layout (the drawn prescaler, extracted by Magic with
wiring capacitance), the settling run (pump path on transistors, VCO and dividers behavioural and
fitted at the corner), the transistor run (the whole top cell on transistors, started in lock) or
the real-number model. Every row comes from the clean-clone CI run of commit 692b96a
(2026-12-22), which is `.ci/run` on a clean clone of that commit, except the logic rows, which
come from the session run of `make logic`. In that run every bench that holds the prescaler
simulated its extraction (each prints `prescaler_extracted = 1`), so the loop and model figures
are on the extracted prescaler with every other block on its schematic.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| VCO covered range, worst low end | <= 2.34 GHz | 2.310 GHz over all nine points (fast, -40 C) | | | schematic, vco bench |
| VCO covered range, worst high end | >= 2.46 GHz | 2.639 GHz over all nine points (slow, 125 C) | | | schematic, vco bench |
| Adjacent band overlap, least | >= 20 % | 81.51 % over all nine points (slow, -40 C) | | | schematic, vco bench |
| Tank swing per node, least | >= 0.8 Vpp | 0.839 Vpp over all nine points (slow, 125 C) | | | schematic, vco bench |
| Prescaler lock, low end, worst | <= 2.30 GHz | 2.277 GHz over all six points (fast, 125 C) | | | extracted layout, prescaler bench |
| Prescaler lock, high end, worst | >= 2.50 GHz | 2.539 GHz over all six points (typical, 125 C) | | | extracted layout, prescaler bench |
| Prescaler alone, injections missed | 0 | 0 at -40 and 125 C | 0 | 0 | extracted layout, prescaler-alone bench |
| Lock error, last 20 cycles | <= 50 ps | 39.4 ps | 46.7 ps | 49.48 ps | settling run, loop bench |
| Settling time to 50 ps | | 150 ns | 480 ns | 180 ns | settling run, loop bench |
| Tank cycles per fb_clk period, error | 0 | 0 | 0 | 0 | transistor run, loop bench |
| Correction sign | +1 | +1 | +1 | +1 | transistor run, loop bench |
| Power in lock | <= 36 mW | 20.19 mW | 16.81 mW | 25.18 mW | transistor run, loop bench |
| Model against transistor run | <= 20 % | 8.22 % | 6.37 % | 8.97 % | model and transistor run, loop bench |
| Bandwidth, lock point and ramp ends | 1.5 to 3 MHz | 1.710 to 1.948 MHz | 1.680 to 1.947 MHz | 1.586 to 1.882 MHz | model bench |
| Phase margin, worst | >= 50 deg | 55.2 deg | 51.3 deg | 58.6 deg | model bench |
| Integrated jitter, 10 kHz to 50 MHz | <= 1.5 ps (1.2 stretch) | 0.951 ps (estimate) | | | model bench and noise budget |
| Lock losses over the temperature ramps | 0 | 0 | 0 | 0 | model with the logic |
| Logic bench failures | 0 | 0 of 15 cases | | | RTL and model, logic bench, session |
| Trim exhausted ends with trim_error | 1 | 1 | | | RTL and model, logic bench, session |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus reset test, session |

The jitter is an estimate: ngspice's devices are silent in transient, so the budget takes device
noise from .noise at the cycle's bias points and the VCO's sensitivity from charge kicks in one
transient, and shapes each source through the loop built from the characterisation. Its plot by
source is below. The converter's own noise run takes the prescaler's converter from the schematic,
because the extraction is flat. The settling and transistor runs at typical are plotted below as
well; those plots come from session runs on the schematic prescaler before it was drawn.

The characterisation inside the loop bench picks trim 3, band 2 and a vctrl preset of 0.981 V at
typical, with 166 MHz/V at the preset and an effective pump current of 225 uA (237 uA up and
219 uA down). The extracted prescaler's lock range there is 2.079 to 2.710 GHz at the tank. The
model, started from the filter state that the transistor run holds half a period before its
first stepped edge, follows the transistor run's response to the 0.5 ns step within 8.22 %.

At fast the lock error is almost all static phase offset from the pump's net current at the
lock point (1.21 uA at 1.04 V, which gives 45 ps), so the fast corner's 49.48 ps leaves 0.5 ps
in hand. The drawn prescaler loads the tank a little more than the schematic did, which moved the
typical lock point from 0.954 to 0.981 V and raised the lock errors by 3.4 to 6.1 ps against
the clean-clone CI run of commit 8dd6d46.

The VCO's varactor gates are AC-coupled from the tank and biased from three levels that hang
below a weak-inversion diode, so the gain across the tuning window holds a ratio of 1.27 to 1.36
over the nine points, and the filter (R1 8.3 kohm, C1 100 pF, C2 1 pF, R3 1 kohm) is sized for
the pump's effective current in the loop. With the codes frozen over the temperature ramps the
gain spans 137.6 to 192.9 MHz/V over the corners, and the bandwidth row is met at every corner.
At fast its margin (1.586 MHz) rests on the band that start-up picks at 125 C, which moved when
the drawn prescaler took the schematic's place (failure note 4.11); the icp calibration in BAND
that would remove that dependence is not built.

The whole-transistor settling run of 1.5 us at typical (`make loop-full`, outside CI) gave a lock
error of 17.7 ps and a settling time of 360 ns in 50.9 minutes of one core. It was run before the
third gain attempt and on the schematic prescaler, and has not been repeated on this design.

### 2.1 CPU time

The loop and model benches' CPU time a corner is given below from the clean-clone CI run of
commit 692b96a, with eight benches on the machine at once. Under that load a run's CPU time is
four to five times what the same run takes on an otherwise idle machine: the loop bench took 9.1
to 11.3 minutes a corner in session runs, and 9.3 at typical on the schematic prescaler. The settling and transistor runs go side by side, as do the model bench's temperature
points and ramps, so their wall time is shorter.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| loop (characterisation, settling run, transistor run, model) | 44.4 min | 42.3 min | 53.8 min |
| model (characterisation, temperature points, ramps, noise budget at typical) | 58.7 min | 39.8 min | 48.1 min |
| prescaler alone (trim and nine lock tests, each temperature end) | 6.9 and 7.1 min | 7.4 and 7.7 min | 7.9 and 7.5 min |

At typical the loop bench's characterisation took 13.2 minutes with the prescaler's lock edges,
the settling run 6.4 and the transistor run 24.8 with its charge run. Under CI's load the bench
is over the 30 minutes a corner that the specification allows, and the item stands in
`signoff/pending`.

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

`make vco`, `make prescaler`, `make prescaler-alone`, `make model` and `make logic` run the other
benches (`CORNER=slow` or `fast`). `make layout` draws the prescaler into build/layout, and
`make layout-png` redraws its picture. `make loop-full` runs the 1.5 us whole-transistor loop at
typical and `make crossings` runs each block's shortest bench at the corner crossings, with the
prescaler extracted; both stay outside CI.

## 4 Sign-off

The project requires the `signoff` tool, which is installed on the build machine. `make check`
runs the measurement code's tests, then `signoff run signoff/prescaler.toml` (the drawn
prescaler's DRC in Magic and KLayout, LVS, extraction, the bench of the prescaler alone and the
missing-contact fault) and then `signoff run signoff/gomlock.toml` (every row of the PLL, on the
extracted prescaler, and the C1 and trim-comparison faults). Both run whole, and either failing
fails the check. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that
every failure is listed in `signoff/pending`, which CI prints, with its reason.

The clean-clone CI run of commit 692b96a took 108 minutes of wall time on the eight-processor
build machine, with 646 minutes of CPU: 2 for the tests, 8.5 for the drawn prescaler's
configuration, 74 for the PLL's rows and 24 for its two faults. A 4-process crossings run
outside CI, at the lowest priority, shared the machine for about 8 minutes of the faults. That is
far over the 30 minutes aimed at and close to the 120-minute limit. The loop and model benches'
whole-top and tuning runs and the C1 fault's three model benches are most of it, and running
more of them side by side does not help, because a run's CPU time grows four to five times when
every processor is busy.

## 5 Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | review findings of the plan, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `layout/prescaler.tcl` | Magic script that draws the prescaler |
| `benches/` | plain ngspice decks of single blocks |
| `python/gomlock/benches/` | command benches run by signoff (vco, prescaler, loop, model, logic) |
| `model/` | real-number SystemVerilog models of the analog blocks |
| `rtl/`, `tb/` | the start-up logic gomlock_ctrl, its self-checking bench and reset test |
