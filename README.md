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
                        │        tf_rblock (opened by MODH or on reverse current)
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
`bash .ci/run` in a clean clone of commit 65329fd. Its `signoff run
signoff/tagfront.toml` ended SIGNOFF FAIL, because the row `return_peak`
(1.2613 V at ff_hot, limit 1.26 V) was not yet on `signoff/pending`. Later
commits add that row to `signoff/pending` and change this file, and CI has
not been run on them. `signoff/pending` holds every row that is not met,
with its best figures.

| Row                  | Figure                  | Limit        | tt value | From       | State   |
|----------------------|-------------------------|--------------|----------|------------|---------|
| rail_accuracy        | rail.err_mv             | <= 60 mV     | 2.4      | schematic  | met (6.6 at ss_cold, 3.5 V) |
| rail_mismatch        | rail.err_mv, 30 samples | <= 60 mV     | 9.9      | schematic  | met (18.5 worst) |
| sensitivity          | field.vant_sens_v       | <= 2.4 V     | 1.83     | schematic  | met (1.89 worst) |
| startup              | field.t_settle_us       | <= 20 us     | 17.8     | schematic  | pending (25.2 at ff_hot) |
| modulation_depth     | field.dip_pct           | >= 30 %      | 17.9     | schematic  | pending (7.1 at ff_hot) |
| modulation_rail      | field.mod_rail_err_mv   | <= 60 mV     | 27.2     | schematic  | pending (175 at ff_hot) |
| ripple (stretch)     | field.ripple_mv         | <= 10 mV     | 1.9      | schematic  | printed (9.3 at ff_hot) |
| limiter_clamp        | limiter.vrect_10ma_v    | <= 3.5 V     | 2.64     | schematic  | met (2.92 at ss_cold) |
| limiter_leak         | limiter.i_2v0_ua        | <= 5 uA      | 0.34     | schematic  | met (0.59 at ff_hot) |
| test_reference       | testmode.vref_err_mv    | <= 2 mV      | 0.04     | schematic  | pending (6.0 at ss_cold, 2.5 V) |
| test_mismatch        | testmode.vref_err_mv    | <= 2 mV      | 2.1      | schematic  | pending (two of 40 values) |
| quiescent            | iq.i_ua                 | < 30 uA      | 18.2     | schematic  | met |
| function_tt          | field.rail_err_mv       | <= 60 mV     | 27.2     | schematic  | met |
| function             | field.rail_err_mv       | <= 60 mV     | 27.2     | schematic  | pending (175 at ff_hot) |
| ldo_stability        | ldo_loop.pm_deg         | >= 45 deg    | 65.9     | schematic  | met (61.0 at ff_hot) |
| bandgap_stability    | bg_loop.pm_deg          | >= 45 deg    | 70.3     | schematic  | met (69.8 at ss_cold) |
| testbuf_stability    | testbuf_loop.pm_deg     | >= 45 deg    | 87.8     | schematic  | met (70.8 at ff_hot) |
| bandgap_startup      | bg_start.t_us           | <= 10 us     | 7.82     | schematic  | pending (18.7 at ss_cold) |
| logic_bench          | logic.failures          | 0            | 0        | Icarus     | met |
| logic_reset          | logic.unknowns          | 0            | 0        | Icarus     | met |
| model_startup        | model.t_err_pct         | <= 15 %      | none     | model      | pending, no model yet |
| flow rows            | flow.*                  | see limits   | none     | flow       | pending, no flow yet |

The field figures at tt come from a sensitivity EMF of 0.294 V, found on the
fine ramp with a lag bound of 1.2 % (`field.sens_lag_pct`). In the same run
the field bench, with the gear method, took 21.4 minutes at tt, 28.5 at
ss_cold and 22.6 at ff_hot, each on one core beside the rest of the
sign-off, and the whole `.ci/run` took 49 minutes. Both are above the
budgets of 20 and 45 minutes.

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

Two records are made outside CI, because they take long or load the machine:

    make bench-time    # runs .ci/run once, writes doc/bench_time.rst
    make crossings     # short benches at the corner crossings, writes doc/crossings.rst

The crossings are corners of `benches/crossings.toml`, which includes the
sign-off configuration, and every status in the table is the one that
`signoff sim` printed.

`tools/rules.py GDS` measures two of the kit's rules on a drawn layout: every
part of N+ Activ outside NWell within 20 um of a substrate tie (LU.b), and
the space beside wide lines on Metal1 to Metal5 and TopMetal2. It runs under
the Python that has the klayout module.

## 4 Drawn core

The bandgap, the error amplifier and the pass device are drawn by
`layout/draw_core.py`, a gdstk script run under the Python that has the
klayout module. MOS devices, resistors and MIM capacitors are the kit's
PCells, made one at a time, and every npn13G2 is the kit's own cell from
`sg13g2_pr.gds`. Devices stand in rows, each row in its own guard ring
(substrate ties for NMOS and resistors, a well ring for PMOS), and every
terminal is taken on Metal2 to a horizontal Metal3 track of its net in one
channel above the rows. Capacitors sit above the channel and reach their
tracks on Metal4. The bandgap has a second band of rows drawn upside down
above the channel, whose straps cross into it on Metal4. The bandgap is drawn
from its netlist as it stands, so a change of its units needs no change of
the script.

Matching is arranged as follows.

| Group                           | Arrangement                                                    |
|---------------------------------|----------------------------------------------------------------|
| npn13G2 groups of the bandgap   | common-centroid array of nine columns, every row the same symmetric pattern, one ring of dummies |
| XMIF and XMIR of tf_ldo_ea      | single fingers in A B B A order, a dummy at each end           |
| bandgap amplifier pair          | single fingers in A B B A order, a dummy at each end, own well on TAIL |
| rppd units of the bandgap       | interleaved along one row, each group spread evenly over it   |

The layout is built and checked by these targets.

    make layout     # build/gds/tf_bandgap.gds, tf_ldo_ea.gds, tf_ldo_pass.gds
    make rules      # tools/rules.py on each of them, fails on a violation
    make picture    # doc/core.png

Each drawn cell also has a sign-off configuration of its own,
`signoff/CELL.toml` of kind analog, which runs the kit's DRC, LVS and
extraction and one bench on the extracted cell at tt, ss_cold and ff_hot.
The table gives the results of `signoff run` on each. The bandgap figures
are those of the hand-written netlist with 72 npn13G2 and 40 rppd units.

| Cell        | Size (um)      | Area (um2) | Wiring (fF) | Row            | Worst              | Limit     |
|-------------|----------------|------------|-------------|----------------|--------------------|-----------|
| tf_ldo_pass | 114.2 x 96.0   | 10963      | 259         | pass_dropout   | 163.2 mV, ff_hot   | <= 350 mV |
| tf_ldo_ea   | 264.1 x 113.3  | 29927      | 383         | ea_offset      | 0.985 mV sigma, ss_cold | <= 1 mV |
| tf_bandgap  | 516.6 x 225.5  | 116476     | 4113        | bandgap_vref   | 14.0 mV, ss_cold   | <= 17 mV  |

The layout fault `tests/faults/layout_missing_tie.patch` drops the guard
ring of every NMOS row, and `make rules` then fails on LU.b.

## 5 Files

| Folder      | Contents                                                      |
|-------------|---------------------------------------------------------------|
| cells/      | one SPICE subcircuit per block, and the top level             |
| rtl/        | the controller, its co-simulation wrapper and its benches     |
| benches/    | ngspice decks, one per bench                                  |
| signoff/    | sign-off configuration, locked limits and the pending list    |
| tests/      | tests, stand-ins with known answers, planted faults           |
| layout/     | the script that draws the core, and its picture               |
| tools/      | gm/ID sweeps, records, layout rule checks                     |
| doc/        | design review, design failures, records, gm/ID curves, core picture |
