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
netlists of the xschem cells), the settling run (pump path on transistors, VCO and dividers
behavioural and fitted at the corner), the transistor run (the whole top cell on transistors,
started in lock) or the real-number model. Every row comes from the clean-clone CI run of commit
8dd6d46 (2026-12-21), which is `.ci/run` on a clean clone of that commit and holds the circuits,
benches, model and logic that this README describes, except the logic rows, which come from the
session run of `make logic`.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| VCO covered range, worst low end | <= 2.34 GHz | 2.314 GHz over all nine points (fast, -40 C) | | | schematic, vco bench |
| VCO covered range, worst high end | >= 2.46 GHz | 2.644 GHz over all nine points (slow, 125 C) | | | schematic, vco bench |
| Adjacent band overlap, least | >= 20 % | 81.52 % over all nine points (slow, -40 C) | | | schematic, vco bench |
| Tank swing per node, least | >= 0.8 Vpp | 0.844 Vpp over all nine points (slow, 125 C) | | | schematic, vco bench |
| Prescaler lock, low end, worst | <= 2.30 GHz | 2.266 GHz over all six points (fast, 125 C) | | | schematic, prescaler bench |
| Prescaler lock, high end, worst | >= 2.50 GHz | 2.568 GHz over all six points (typical, 125 C) | | | schematic, prescaler bench |
| Lock error, last 20 cycles | <= 50 ps | 36.04 ps | 40.78 ps | 43.42 ps | settling run, loop bench |
| Settling time to 50 ps | | 140 ns | 260 ns | 170 ns | settling run, loop bench |
| Tank cycles per fb_clk period, error | 0 | 0 | 0 | 0 | transistor run, loop bench |
| Correction sign | +1 | +1 | +1 | +1 | transistor run, loop bench |
| Power in lock | <= 36 mW | 19.96 mW | 16.70 mW | 24.95 mW | transistor run, loop bench |
| Model against transistor run | <= 20 % | 9.22 % | 5.32 % | 10.47 % | model and transistor run, loop bench |
| Bandwidth, lock point and ramp ends | 1.5 to 3 MHz | 1.695 to 1.933 MHz | 1.676 to 1.944 MHz | 1.453 (not met) to 1.881 MHz | model bench |
| Phase margin, worst | >= 50 deg | 55.4 deg | 51.4 deg | 58.3 deg | model bench |
| Integrated jitter, 10 kHz to 50 MHz | <= 1.5 ps (1.2 stretch) | 0.959 ps (estimate) | | | model bench and noise budget |
| Lock losses over the temperature ramps | 0 | 0 | 0 | 0 | model with the logic |
| Logic bench failures | 0 | 0 of 15 cases | | | RTL and model, logic bench, session |
| Trim exhausted ends with trim_error | 1 | 1 | | | RTL and model, logic bench, session |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus reset test, session |

The jitter is an estimate: ngspice's devices are silent in transient, so the budget takes device
noise from .noise at the cycle's bias points and the VCO's sensitivity from charge kicks in one
transient, and shapes each source through the loop built from the characterisation. Its plot by
source is below. The settling and transistor runs at typical are plotted below as well.

The characterisation inside the loop bench picks trim 4, band 2 and a vctrl preset of 0.954 V
at typical, with 167 MHz/V at the preset and an effective pump current of 222 uA (231 uA up and
217 uA down). The prescaler's lock range there is 1.991 to 2.719 GHz at the tank. The model,
started from the filter state that the transistor run holds half a period before its first
stepped edge, follows the transistor run's response to the 0.5 ns step within 9.22 %.

The VCO's varactor gates are AC-coupled from the tank and biased from three levels that hang
below a weak-inversion diode, so the gain across the tuning window holds a ratio of 1.27 to 1.36
over the nine points, and the filter (R1 8.3 kohm, C1 100 pF, C2 1 pF, R3 1 kohm) is sized for
the pump's effective current in the loop. With the codes frozen over the temperature ramps the
gain still spans 125.5 to 194 MHz/V over the corners, so the bandwidth at the cold end of the
falling ramp at fast is 1.453 MHz, 3 % under the row. Raising R1 would cost the slow corner's
margin (failure note 4.10). That row stands in `signoff/pending` with its figure, as does every
other item not met.

The whole-transistor settling run of 1.5 us at typical (`make loop-full`, outside CI) gave a lock
error of 17.7 ps and a settling time of 360 ns in 50.9 minutes of one core. It was run before the
third gain attempt and has not been repeated on this VCO and filter.

### 2.1 CPU time

The loop and model benches' CPU time a corner, of one core, is given below from the clean-clone
CI run of commit 8dd6d46, with eight benches on the machine at once. The settling and transistor
runs go side by side, as do the model bench's temperature points and ramps, so their wall time is
shorter.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| loop (characterisation, settling run, transistor run, model) | 48.7 min | 44.9 min | 52.1 min |
| model (characterisation, temperature points, ramps, noise budget at typical) | 60.6 min in 36 min of wall time | 42.3 min in 35 | 45.7 min in 37 |

At typical the loop bench's characterisation took 15.0 minutes with the prescaler's lock edges,
the settling run 8.6 and the transistor run 25.0 with its charge run. The bench is over the 30
minutes a corner that the specification allows. The two closed runs of the whole top cell are
half of it, and the item stands in `signoff/pending`.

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
runs the measurement code's tests and then `signoff run signoff/gomlock.toml`. The clean-clone CI
run of commit 8dd6d46 took 118 minutes of wall time on eight cores (86 for the rows, 30 for the
two faults), with 625 minutes of CPU. That is far over the 30 minutes aimed at and close to the
120-minute limit; the loop and model benches' whole-top and tuning runs and the C1 fault's three
model benches are most of it. Only a last line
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
