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

The table gives each row of the specification at the typical corner. Every
figure comes from the schematic (no layout is extracted yet), from one
`signoff run signoff/tagfront.toml` in the work tree at commit 9d1da77. Later
commits change only documents, the pending list, the reasons of five own rows
and a comment line of the bandgap netlist. The field rows were
voided by sign-off, because the second run of the field deck restarts the
co-simulated controller, so their values are read from the voided log and are
not signed. `signoff/pending` holds every row that is not met, with its best
figure at the other corners.

| Row                  | Figure                  | Limit        | tt value | From       | State   |
|----------------------|-------------------------|--------------|----------|------------|---------|
| rail_accuracy        | rail.err_mv             | <= 60 mV     | 2.1      | schematic  | pending (ss_cold, 3.5 V) |
| rail_mismatch        | rail.err_mv, 30 samples | <= 60 mV     | 13.7     | schematic  | pending (ss_cold, 3.5 V) |
| sensitivity          | field.vant_sens_v       | <= 2.4 V     | 1.94     | voided log | pending |
| startup              | field.t_settle_us       | <= 20 us     | 20.07    | voided log | pending |
| modulation_depth     | field.dip_pct           | >= 30 %      | 24.2     | voided log | pending |
| modulation_rail      | field.mod_rail_err_mv   | <= 60 mV     | 45.7     | voided log | pending |
| ripple (stretch)     | field.ripple_mv         | <= 10 mV     | 3.25     | voided log | printed |
| limiter_clamp        | limiter.vrect_10ma_v    | <= 3.5 V     | 2.64     | schematic  | met (2.92 at ss_cold) |
| limiter_leak         | limiter.i_2v0_ua        | <= 5 uA      | 0.34     | schematic  | met (0.59 at ff_hot) |
| test_reference       | testmode.vref_err_mv    | <= 2 mV      | 0.05     | schematic  | pending (ss_cold) |
| test_mismatch        | testmode.vref_err_mv    | <= 2 mV      | 1.89     | schematic  | met |
| quiescent            | iq.i_ua                 | < 30 uA      | 17.8     | schematic  | met |
| function_tt          | field.rail_err_mv       | <= 60 mV     | 45.7     | voided log | pending |
| ldo_stability        | ldo_loop.pm_deg         | >= 45 deg    | 81.0     | schematic  | met |
| bandgap_stability    | bg_loop.pm_deg          | >= 45 deg    | 70.3     | schematic  | met |
| testbuf_stability    | testbuf_loop.pm_deg     | >= 45 deg    | 73.6     | schematic  | met |
| bandgap_startup      | bg_start.t_us           | <= 10 us     | 7.97     | schematic  | pending (18.7 at ss_cold) |
| logic_bench          | logic.failures          | 0            | 0        | Icarus     | met |
| logic_reset          | logic.unknowns          | 0            | 0        | Icarus     | met |
| model_startup        | model.t_err_pct         | <= 15 %      | none     | model      | pending, no model yet |
| flow rows            | flow.*                  | see limits   | none     | flow       | pending, no flow yet |

One field run at tt took 47 minutes of wall time on one core of a fully
loaded 8-core machine, and the whole sign-off run 85 minutes. The ff_hot field
run stopped advancing after 19 minutes and was ended by the bench's 60-minute
limit. The field bench is therefore far over its planned 4 minutes, and the
bench plan must be revised: the 216 bandgap transistors and the co-simulation
each cost about as much as the rest of the circuit.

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
| tools/      | gm/ID sweeps (`make gmid`) and the bandgap netlist generator  |
| doc/        | design review, design failures, gm/ID curves                  |
