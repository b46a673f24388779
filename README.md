# cobalt-tagfront

cobalt-tagfront is the 13.56 MHz power and load-modulation front end of a
batteryless sensor tag on IHP SG13G2. It rectifies the reader's field from a
3.2 uH coil, clamps the rectified supply, regulates a 1.2 V rail for the tag
core, load-modulates replies on a 423.75 kHz subcarrier, and offers a
field-free test mode for wafer sort, entered by an 8-bit key on the test pins.
Every analog block is a hand-written SPICE subcircuit on the kit's devices, and
the test-mode controller is synthesisable SystemVerilog that runs inside the
analog benches through ngspice's co-simulation with Icarus.

## 1 Block diagram

```
   coil 3.2 uH (bench)
     LA ─────┬──────────┬────────────┬──────── LB
          tf_tank   tf_modulator  tf_rect
                        ▲ MODH       │ VBR ── tf_limiter
                        │            │
                        │        tf_rblock (open while MODH, or VBR behind VRECT)
                        │            │
   VBYP pad ────────────┼────────── VRECT ── tf_storage (800 pF)
                        │            ├── tf_bandgap ── VREF, VPTAT, bias
                        │            ├── tf_ldo_ea ── GATE ── tf_ldo_pass ── VDD (1.2 V, 100 pF)
                        │            └── tf_por ── BGOKH (releases GATE)
                        │                       ├─ RSTN (rail) ── tf_ctrl
                        │                       └─ RDYH (VRECT) ── every tf_lvlshift
   MOD, TCK, TDI ── tf_inputs ── tf_ctrl ── TEST, FORCE, SEL[3:0]
                        └──────── tf_lvlshift (x6) ── tf_testmux ── tf_testbuf ── ATB
```

The top level, `cells/tagfront.spice`, only joins the blocks. The pins are
LA, LB, MOD, TCK, TDI, VBYP, VDD, ATB and VSS.

## 2 Results

RESULTS_TABLE

## 3 Use

The project needs the sign-off command `signoff`, which is installed on the
design machines and is not part of this repository. It runs the benches at the
corners and with mismatch, and judges every figure against the limits in
`signoff/tagfront.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which also lists every part of the specification not built
yet.

The whole-circuit field bench at the typical corner:

    make field

The tests (logic bench, co-simulation check and the known-answer tests of the
bench measurements):

    make test

The whole sign-off, as CI runs it, is `bash .ci/run`.

## 4 Files

| Folder      | Contents                                                      |
|-------------|---------------------------------------------------------------|
| cells/      | one SPICE subcircuit per block, and the top level             |
| rtl/        | the controller, its co-simulation wrapper and its benches     |
| benches/    | ngspice decks, one per bench                                  |
| signoff/    | sign-off configuration, locked limits and the pending list    |
| tests/      | tests, stand-ins with known answers, planted faults           |
| tools/      | gm/ID sweep generator (`make gmid`)                           |
| doc/        | design review, design failures, gm/ID curves                  |
