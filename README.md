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

RESULTS_TABLE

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
