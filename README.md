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
     LA ─────┬──────────┬────────────┬───────────┬──── LB
          tf_tank   tf_modulator  tf_rect    tf_limiter (shunt on the pins,
                        ▲ MODH       │ VBR ──► sense on VBR, held by MODH)
                        │            │
                        │        tf_rblock (opened on reverse current, kept open by MODH)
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

The table gives each row of the specification at the typical corner, with
the worst value at ss_cold and ff_hot where the row is unmet there. Every
figure comes from the schematic (no layout is extracted yet), from one
`bash .ci/run` in a clean clone of commit 8e16d3c, whose `signoff run
signoff/tagfront.toml` ended SIGNOFF OPEN. Later commits change only this
file. `signoff/pending` holds every row that is not met, with its best
figures.

| Row                  | Figure                  | Limit        | tt value | From       | State   |
|----------------------|-------------------------|--------------|----------|------------|---------|
| rail_accuracy        | rail.err_mv             | <= 60 mV     | 2.1      | schematic  | pending (1192 at ss_cold, 3.5 V) |
| rail_mismatch        | rail.err_mv, 30 samples | <= 60 mV     | 12.2     | schematic  | pending (2369 at ss_cold, 3.5 V) |
| sensitivity          | field.vant_sens_v       | <= 2.4 V     | 1.81     | schematic  | met (1.89 at ff_hot) |
| startup              | field.t_settle_us       | <= 20 us     | 19.2     | schematic  | pending (22.6 ss_cold, 24.8 ff_hot) |
| modulation_depth     | field.dip_pct           | >= 30 %      | 23.2     | schematic  | pending (10.5 at ff_hot) |
| modulation_rail      | field.mod_rail_err_mv   | <= 60 mV     | 45.4     | schematic  | pending (174 at ff_hot) |
| ripple (stretch)     | field.ripple_mv         | <= 10 mV     | 1.0      | schematic  | printed (11.8 at ff_hot) |
| limiter_clamp        | limiter.vrect_10ma_v    | <= 3.5 V     | 2.64     | schematic  | met (2.92 at ss_cold) |
| limiter_leak         | limiter.i_2v0_ua        | <= 5 uA      | 0.34     | schematic  | met (0.59 at ff_hot) |
| test_reference       | testmode.vref_err_mv    | <= 2 mV      | 0.05     | schematic  | pending (1184 at ss_cold, 3.5 V) |
| test_mismatch        | testmode.vref_err_mv    | <= 2 mV      | 1177     | schematic  | pending (two of 20 samples) |
| quiescent            | iq.i_ua                 | < 30 uA      | 17.8     | schematic  | met |
| function_tt          | field.rail_err_mv       | <= 60 mV     | 45.4     | schematic  | met |
| function             | field.rail_err_mv       | <= 60 mV     | 45.4     | schematic  | pending (174 at ff_hot) |
| ldo_stability        | ldo_loop.pm_deg         | >= 45 deg    | 81.1     | schematic  | met (77.7 at ff_hot) |
| bandgap_stability    | bg_loop.pm_deg          | >= 45 deg    | 70.3     | schematic  | met (69.8 at ss_cold) |
| testbuf_stability    | testbuf_loop.pm_deg     | >= 45 deg    | 73.6     | schematic  | met (70.8 at ff_hot) |
| bandgap_startup      | bg_start.t_us           | <= 10 us     | 7.97     | schematic  | pending (18.7 at ss_cold) |
| logic_bench          | logic.failures          | 0            | 0        | Icarus     | met |
| logic_reset          | logic.unknowns          | 0            | 0        | Icarus     | met |
| model_startup        | model.t_err_pct         | <= 15 %      | none     | model      | pending, no model yet |
| flow rows            | flow.*                  | see limits   | none     | flow       | pending, no flow yet |

The field figures at tt come from a sensitivity EMF of 0.284 V, found on the
fine ramp with a lag bound of 1.3 % (`field.sens_lag_pct`), and a burst at
0.568 V. In the same run the field bench took 15.3 minutes at tt, 21.2 at
ss_cold and 14.2 at ff_hot, each on one core beside the rest of the
sign-off, and the whole `.ci/run` took 45 minutes (`signoff run` 44 of them).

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

It is the command `benches/field.py`, which runs three decks at the corner
that sign-off gives: a coarse and a fine falling ramp of the field, which find
the sensitivity EMF and the antenna peak there, and a burst at twice that EMF
with start-up, modulation, a 10 us gap and the field's return. Each deck runs
one transient, because a second analysis in one ngspice session restarts the
co-simulated controller.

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
