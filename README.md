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
                       ▲            ▲ hold, cp_en, icp          │ band[2:0], vco_en
                       │ fb_clk                                 ├──► div2_cml ─► out_buf ×4 ─► ck_i ck_q ck_ib ck_qb
                       └──── mmd ÷6 ◄── 600 MHz ── prescaler ÷4 ◄┘ (inj_en, trim[2:0])
                                         bias ─► iref_cp, iref_vco, iref_div, iref_psc
```

Each leaf block is an xschem schematic in `cells/NAME/`, with the reason for each device's size
beside it. The levels above are SPICE in `spice/`: the coil model and the top cell `gomlock`, which
wires every block and the estimated wire loads.

## 2 Results

The figures below come from the schematic netlists (no layout yet). VCO and prescaler figures
were printed by the vco and prescaler benches in one `signoff run signoff/gomlock.toml` on a clean
clone on 2026-12-20 (commit 2297a11), at the typical, slow and fast corners and at each
temperature the rows name. The loop numbers of the behavioural deck come from
`benches/loop_behavioural.sp`, which models the blocks as ideal phase-domain elements.

| Row | Limit | Result | Source |
|---|---|---|---|
| VCO covered range, worst low end | ≤ 2.34 GHz | 2.286 GHz (fast, −40 °C) | schematic, vco bench |
| VCO covered range, worst high end | ≥ 2.46 GHz | 2.543 GHz (slow, 125 °C) | schematic, vco bench |
| Adjacent band overlap, least | ≥ 20 % | 75.9 % (slow, 125 °C) | schematic, vco bench |
| Tank swing per node, least | ≥ 0.8 Vpp | 0.899 Vpp (slow, 125 °C) | schematic, vco bench |
| Prescaler lock, low end, worst | ≤ 2.30 GHz | 2.273 GHz (fast, 125 °C) | schematic, prescaler bench |
| Prescaler lock, high end, worst | ≥ 2.50 GHz | 2.555 GHz (typical, 125 °C) | schematic, prescaler bench |
| Lock on transistors, typical | ≤ 50 ps | not met, see below | schematic, loop bench |
| Power at typical | ≤ 36 mW | not measured, see below | schematic, loop bench |
| Bandwidth, phase margin | 1.5 to 3 MHz, ≥ 50° | 2.0 MHz, 58.8° at 150 MHz/V, no sampling delay | behavioural deck |

At typical and 27 °C the VCO covers 2.229 to 2.626 GHz with a gain of 137 MHz/V at the lock
point and 1.07 pF on vctrl. The gain at the lock point ranges from 80 to 207 MHz/V over the nine
corner and temperature points, wider than the 120 to 180 MHz/V that the loop was sized for. The
prescaler is trimmed at 27 °C to code 4 at typical (594 MHz free-running), 6 at slow and 3 at fast.
The centre of its lock range lies up to 2.1 % from four times the trimmed free-running frequency,
against a design target of 1 %. The prescaler draws 1.3 to 1.4 mW.

The closed loop on transistors has not locked yet. In the deck of the whole top cell ngspice's
operating point was poor (dynamic gmin stepping failed), so the tank rang down during the short
runs in which the loop bench reads the band and the vctrl preset, and the loop started far from
2.4 GHz. Nodesets on the VCO's bias now give a clean operating point at typical, where the reads
agree with the VCO bench, but the closed run has not been repeated to its end, and the fast corner
still starts wrong. `doc/failures.rst` (6.4) has the details, and the rows stand in
`signoff/pending`. A 500 ns closed run of the whole top cell took 12 minutes of one core on a
loaded machine, so the 1.5 us run with its characterisation is expected to take 45 to 60 minutes a
corner, over the 30 minutes that the specification allows before the loop is split into a
behavioural settling run and ten reference cycles on transistors.

![VCO tuning](doc/vco_tuning.png)

## 3 Running

Set up once (ngspice, xschem and the SKY130 PDK under `$PDK_ROOT` come with the machine):

```
python3 -m pip install -r requirements.txt
```

Run the closed loop on transistors at typical, which also writes `doc/lock_transient_typical.png`:

```
make loop CORNER=typical
```

Run the tests and the whole sign-off, as CI does:

```
make check
```

`make vco` and `make prescaler` run the other benches at one corner (`CORNER=slow` or `fast`).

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
| `python/gomlock/benches/` | command benches run by signoff (vco, prescaler, loop) |
