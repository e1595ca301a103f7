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
wiring capacitance), the settling run (pump path on transistors, VCO and dividers in the phase
domain, fitted at the corner), the transistor run (the whole top cell on transistors, started in
lock) or the real-number model. Every row comes from the clean-clone CI run of commit 70debed
(2026-12-22), which is `.ci/run` on a clean clone of that commit, except the logic rows, which come
from the session run of `make logic` on the same design. In that run every bench that holds the
prescaler simulated its extraction (each prints `prescaler_extracted = 1`), so the loop and model
figures are on the extracted prescaler with every other block on its schematic.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| VCO covered range, worst low end | <= 2.34 GHz | 2.310 GHz over all nine points (fast, -40 C) | | | schematic, vco bench |
| VCO covered range, worst high end | >= 2.46 GHz | 2.639 GHz over all nine points (slow, 125 C) | | | schematic, vco bench |
| Adjacent band overlap, least | >= 20 % | 81.42 % over all nine points (slow, -40 C) | | | schematic, vco bench |
| Tank swing per node, least | >= 0.8 Vpp | 0.839 Vpp over all nine points (slow, 125 C) | | | schematic, vco bench |
| Prescaler lock, low end, worst | <= 2.30 GHz | 2.277 GHz over all six points (fast, 125 C) | | | extracted layout, prescaler bench |
| Prescaler lock, high end, worst | >= 2.50 GHz | 2.540 GHz over all six points (typical, 125 C) | | | extracted layout, prescaler bench |
| Prescaler alone, injections missed | 0 | 0 at -40 and 125 C | 0 | 0 | extracted layout, prescaler-alone bench |
| Lock error, last 20 cycles | <= 50 ps | 41.0 ps | 48.28 ps | 49.5 ps | settling run, loop bench |
| Settling time to 50 ps | | 150 ns | 490 ns | 180 ns | settling run, loop bench |
| Tank cycles per fb_clk period, error | 0 | 0 | 0 | 0 | transistor run, loop bench |
| Correction sign (correction against the pump's charge) | +1 | +1 (0.944) | +1 (0.964) | +1 (0.927) | transistor run, loop bench |
| Power in lock | <= 36 mW | 20.19 mW | 16.81 mW | 25.18 mW | transistor run, loop bench |
| Model against transistor run | <= 20 % | 9.70 % | 8.21 % | 9.02 % | model and transistor run, loop bench |
| Bandwidth, lock point and ramp ends | 1.5 to 3 MHz | 1.493 to 1.941 MHz (missed) | 1.324 to 1.947 MHz (missed) | 1.610 to 1.896 MHz | model bench |
| Phase margin, worst | >= 50 deg | 54.5 deg | 51.31 deg | 57.37 deg | model bench |
| Integrated jitter, 10 kHz to 50 MHz | <= 1.5 ps (1.2 stretch) | 0.991 ps (estimate) | | | model bench and noise budget |
| Lock losses over the temperature ramps | 0 | 0 | 0 | 0 | model with the logic |
| Loop gain at the lock point, bandwidth | 1.5 to 3 MHz | 1.818 MHz | 1.947 MHz | 1.610 MHz | model, gain bench |
| Loop gain at the lock point, margin | >= 50 deg | 56.55 deg | 51.31 deg | 60.45 deg | model, gain bench |
| Logic bench failures | 0 | 0 of 19 cases | | | RTL and model, logic bench |
| Trim exhausted ends with trim_error | 1 | 1 | | | RTL and model, logic bench |
| Unknown outputs after reset | 0 | 0 | | | RTL, Icarus reset test |

The bandwidth row misses at two corners and is listed in `signoff/pending`. The model bench now
characterises the pump, the filter, the vctrl load and the divider delays at each ramp end and
uses them there, where it used to take only the VCO gain from the end temperature. The -40 C end
of the falling ramp reads 1.493 MHz at typical, and the -40 C start of the rising ramp 1.324 MHz
at slow. Cold, the pump gives less current at the low vctrl of that end and R1 is 3 to 8 % lower
(failure note 7.17). The icp calibration in BAND, not built yet, is the likely cure.

The jitter is an estimate: ngspice's devices are silent in transient, so the budget takes device
noise from .noise at the cycle's bias points and the VCO's sensitivity from charge kicks in one
transient, and shapes each source through the model's own loop with its half-period sampling
delay. The free-running VCO reads -75.9, -101.6 and -124.3 dBc/Hz at 100 kHz, 1 MHz and 10 MHz in
the same run. Its plot by source is below. The converter's own noise run takes the prescaler's
converter from the schematic, because the extraction is flat. The settling and transistor runs
at typical are plotted below as well; those plots come from session runs on the schematic
prescaler before it was drawn, with the earlier settling model and transistor start.

The characterisation inside the loop bench picks trim 3, band 2 and a vctrl preset of 0.981 V at
typical, with 166 MHz/V at the preset and an effective pump current of 225 uA (237 uA up and
219 uA down). The transistor run starts from the top cell's operating point with every control at
its locked level and the varactor gates preset against their start shift, and the stepped
reference edge follows the second fb_clk edge. The bench checks that operating point against the
same run in lock at every corner (failure note 6.16). The model, started from the filter state
half a period before the stepped edge, follows the transistor run's response within 9.70 %.

At fast the lock error is almost all static phase offset from the pump's net current at the lock
point, so the fast corner's 49.5 ps leaves 0.5 ps in hand, and the run still moves at 2 us. The
rule that the settling run goes on until settled is built with the pump's current matching and
is listed in `signoff/pending`.

The whole-transistor settling run of 1.5 us at typical (`make loop-full`, outside CI) gave a lock
error of 17.7 ps and a settling time of 360 ns in 50.9 minutes of one core. It was run before the
third gain attempt and on the schematic prescaler, and has not been repeated on this design.

### 2.1 CPU time

The CPU time of each bench run, as each bench prints it, is given below from the clean-clone CI run
of commit 70debed, with every processor busy. On this machine eight runs at once each cost about
1.3 times the CPU of one run alone, so these figures are close to the work itself. Every bench runs
its simulations one after the other.

| Bench | Typical | Slow | Fast |
|---|---|---|---|
| loop (characterisation, settling run, transistor run, model) | 13.75 min | 12.85 min | 17.79 min |
| loop, characterisation | 3.45 min | 3.36 min | 4.96 min |
| loop, settling run | 3.11 min | 2.73 min | 3.38 min |
| loop, transistor run | 7.17 min | 6.74 min | 9.42 min |
| model (characterisation, ramp ends, lock edges, pumps, ramps, noise budget at typical) | 16.52 min | 11.61 min | 14.08 min |
| gain | 3.24 min | 3.13 min | 4.12 min |
| vco, at -40, 27 and 125 C | 3.96, 3.96, 3.11 min | 3.26, 3.41, 3.23 min | 3.41, 3.38, 3.19 min |
| prescaler, at -40 and 125 C | 4.39, 3.95 min | 4.52, 5.54 min | 5.12, 4.25 min |
| logic (no corner) | 1.07 min | | |

The model bench at typical took 16.52 minutes in that run and 13.67 in the clean-clone CI run of
commit c7bd434, and one run alone took 11.61 (session run of `signoff sim` at typical on c7bd434),
within the 15 a corner that the plan allows. The clean-clone CI run of c7bd434 (a documents-only
change on 70debed) gave the same figures in 24.6 minutes of wall time, and the run of commit
9b1956f (documents and one pending row) took 22.3 minutes. The prescaler alone, in the drawn prescaler's configuration,
took 3.28 and 3.07 min at typical (-40 and 125 C), 3.26 and 3.25 at slow, and 4.09 and 3.28 at fast.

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
runs the measurement code's tests, then starts `signoff run signoff/prescaler.toml` (the drawn
prescaler's DRC in Magic and KLayout, LVS, extraction, the bench of the prescaler alone and the
missing-contact fault) and `signoff run signoff/gomlock.toml` (every row of the PLL, on the
extracted prescaler, the C1 fault judged on the gain bench's lock-point margin and the
trim-comparison fault) together. Both run whole, and either failing fails the check. Only a last
line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failure is listed in
`signoff/pending`, which CI prints, with its reason.

The clean-clone CI run of commit 70debed took 29.1 minutes of wall time on the eight-processor
build machine, with 187 minutes of CPU. The tests took 1 minute. The PLL's rows took 24.5 minutes
and its two faults 3.5, while the drawn prescaler's configuration ran beside them (7 minutes). The
longest runs were the loop bench at fast (20.5 minutes of wall time) and the model bench at
typical (18.9), both started first because signoff starts runs in the order of the rows.

The clean-clone CI run of commit 57d6080, whose circuits, benches and limits are still those of
70debed, passed with the same verdicts but took 66.1 minutes of wall time and 417 minutes of CPU,
over the 45 minutes that the architecture allows. Every bench took about twice its CPU of the
70debed run (gain 5.98 against 3.24 minutes and model 37.94 against 16.52, both at typical), and
the gain bench at typical alone on the same clone took 4.56 minutes afterwards (session run of
`signoff sim`). The work did not change, so the machine itself ran slower in that session.

## 5 Documents

| File | Contents |
|---|---|
| `doc/design_review.rst` | review findings of the plan, their fixes and the runs that cover them |
| `doc/failures.rst` | design failures met, with cause and fix |
| `layout/prescaler.tcl` | Magic script that draws the prescaler |
| `benches/` | plain ngspice decks of single blocks |
| `python/gomlock/benches/` | command benches run by signoff (vco, prescaler, prescaler alone, loop, model, gain, logic) |
| `model/` | real-number SystemVerilog models of the analog blocks |
| `rtl/`, `tb/` | the start-up logic gomlock_ctrl, its self-checking bench and reset test |
