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
                        │        tf_rblock (opened by MODH or on reverse current,
                        │            │     main part closed 0.2 us after MODH)
   VBYP pad ────────────┼────────── VRECT ── tf_storage (800 pF)
                        │            ├── tf_bandgap ── VREF, VPTAT, bias
                        │            ├── 0.3 kohm ── VREG (300 pF)
                        │            │                 └─ tf_ldo_ea ── GATE ── tf_ldo_pass ── VDD (1.2 V, 150 pF)
                        │            └── tf_por ── BGOKH (releases GATE)
                        │                       ├─ RSTN (rail) ── tf_ctrl
                        │                       └─ RDYH (VRECT) ── every tf_lvlshift
   MOD, TCK, TDI ── tf_inputs ── tf_ctrl ── TEST, FORCE, SEL[3:0]
                        ├──────── tf_lvlshift (MOD) ── tf_moddrv ── MODH
                        └──────── tf_lvlshift (x5) ── tf_testmux ── tf_testbuf ── ATB
```

The top level, `cells/tagfront.spice`, only joins the blocks. Its pins are
listed in the table below.

| Pin    | Direction | Function                                   |
|--------|-----------|--------------------------------------------|
| LA, LB | analog    | antenna coil                               |
| MOD    | input     | reply data, high turns the modulator on    |
| TCK    | input     | test clock                                 |
| TDI    | input     | test data                                  |
| VBYP   | supply    | rectified supply, bypass pad               |
| VDD    | output    | 1.2 V rail                                 |
| ATB    | output    | analog test bus, into 50 pF                |
| VSS    | ground    | ground                                     |

MOD, TCK and TDI each carry a weak pull-down that holds them low once the
rail is up, so they can be left open on a tag.

The test mode is entered and driven through TCK and TDI as the next table
gives. TDI is sampled on the rising edge of TCK, and every field is shifted
in most significant bit first.

| Item     | Value                                                              |
|----------|--------------------------------------------------------------------|
| Key      | 0xB4 (1011 0100), compared only outside test mode                  |
| Commands | 4 bits each, counted from entry                                    |
| Bit 3    | FORCE, turns the modulator on                                      |
| Bit 2    | select enable, puts the chosen node on the test bus                |
| Bits 1:0 | node: 0 VREF, 1 VDD, 2 VPTAT, 3 VLIM (limiter shunt drive)         |
| Exit     | command 0b0011, leaves test mode and clears every output           |
| Test bus | VREF within 2 mV 50 us after selection, 2.5 to 3.5 V on VBYP       |

A command takes effect on the rising edge of TCK that samples its last bit,
and its outputs hold until the next command. Row test_reference of section 2
gives the test-bus figures.

## 2 Results

The figures below come from one `make bench-time` in a clean clone of commit
e83c946, which ran `bash .ci/run` once with an empty HOME (doc/bench_time.rst).
In every bench the bandgap, the error amplifier and the pass device are the
extracted layout (folded, section 4), and the other blocks are schematic. The
antenna-side decks hold none of the drawn cells, so the limiter, antenna_dip
and bridge-stress rows are schematic figures. The run ended SIGNOFF OPEN for
`signoff/tagfront.toml`, with everything that failed on `signoff/pending` and
the three planted faults caught, and SIGNOFF PASS for the three drawn-cell
configurations. The tests gave 315 passed and none failed.

The run took 432.4 CPU minutes and 4066 s (67.8 min) of wall time on 8 cores,
over the 200 core-minute budget. At that CPU time a machine with 2 cores would
need at least 216 minutes, over CI's limit of 120. That is an estimate, not a
run. The strong-field deck adds three long field runs, and this machine is
slower than the one of the earlier records: the `rail` run at tt and 1.6 V
took 25.7 s of CPU alone on it, against 19.7 s alone on the machine that ran
commit 7366eee, before the strong-field repair.

The table gives the main rows at each corner, worst case where a corner has
several supplies or loads.

| Row                | Limit       | tt      | ss_cold | ff_hot  | State                    |
|--------------------|-------------|---------|---------|---------|--------------------------|
| sensitivity        | <= 2.4 V    | 1.927   | 1.861   | 1.989   | met                      |
| startup            | <= 20 us    | 15.5    | 21.6    | 10.5    | pending (ss_cold)        |
| modulation_depth   | >= 30 %     | 42.5    | 38.2    | 43.4    | met                      |
| modulation_rail    | <= 60 mV    | 17.1    | 22.8    | 8.9     | met                      |
| strong_mod_rail    | <= 60 mV    | 30.1    | 33.3    | 20.0    | met                      |
| return_peak        | <= 1.26 V   | 1.213   | 1.220   | 1.215   | met                      |
| gap_ring           | <= 5 %      | 32.7    | 38.9    | 22.1    | pending                  |
| bridge_direction   | >= -0.5 uA  | 0.185   | -8.18   | 14.9    | pending (ss_cold)        |
| rail_accuracy      | <= 60 mV    | 8.26    | 14.10   | 3.85    | met                      |
| rail_mismatch      | <= 60 mV    | 32.43 worst of 180 samples |  |  | met                |
| test_reference     | <= 2 mV     | 0.074   | 0.097   | 0.109   | met                      |
| test_mismatch      | <= 2 mV     | 0.898 worst of 40 samples at tt | | | met             |
| test_rail          | <= 60 mV    | 37.7    | 31.2    | 52.1    | met                      |
| quiescent          | <= 30 uA    | 18.3    |         |         | met                      |
| ldo_stability      | >= 45 deg   | 58.8    | 63.3    | 53.9    | met                      |
| ldo_hf_peak        | <= -6 dB    | -10.7   | -10.0   | -11.5   | met                      |
| bandgap_stability  | >= 45 deg   | 57.7    | 60.7    | 53.4    | pending (no operating point at tt 3.5 V and ff_hot 1.6 V) |
| bandgap_startup    | <= 10 us    | 6.22    | 9.39    | 8.48    | met                      |
| bandgap_peak       | <= 1.26 V   | 1.279   | 1.248   | 1.331   | pending                  |
| bandgap_line       | <= 10 mV    | 24.9    | 22.8    | 26.8    | pending                  |
| bandgap_mismatch   | <= 6.5 mV   | 7.81 to 8.95 sigma at the three corners | | | pending     |
| ldo_line           | <= 40 mV    | 13.6    | 11.5    | 17.6    | met                      |
| ldo_gap            | <= 1.26 V   | 1.234   | 1.2511  | 1.217   | met                      |
| startup_bandgap    | <= 5 us     | 12.6    | 18.6    | 7.85    | pending                  |
| startup_regulator  | <= 6 us     | 5.93    | 8.02    | 3.51    | pending (ss_cold)        |
| limiter_clamp      | <= 3.5 V    | 3.08    | 3.33    | 2.76    | met                      |
| limiter_step       | <= 3.5 V    | 4.07    | 4.32    | 3.72    | pending                  |
| limiter_step_closed| <= 3.5 V    | 3.17    | 3.45    | 2.86    | met                      |
| limiter_mod_edge   | <= 3.5 V    | 3.76    | 4.07    | 3.26    | pending (tt, ss_cold)    |
| limiter_mod_vrect  | >= 1.6 V    | 2.54    | 2.83    | 2.29    | met                      |
| antenna_dip        | >= 35 %     | 43.1    | 39.1    | 42.7    | met                      |
| strong_gate        | <= 3.3 V    | 4.30    | 4.77    | 3.88    | pending                  |
| strong_substrate   | <= 0.3 V    | 0.438   | 0.430   | 0.446   | pending                  |

The limiter rows read instantaneous peaks, and the 10 mA field is the one in
which the shunt draws 10 mA counted from each pin alone (5.34, 5.51 and
5.17 V of EMF). Every other row of the specification that is not on
`signoff/pending` was met in that run. The field bench, with its
antenna-side and strong-field decks beside the burst, took 2139, 2934 and
2191 s of wall time at tt, ss_cold and ff_hot, and all its runs together
170.1 CPU minutes.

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

It is the command `benches/field.py`. Its first deck starts the circuit once
and runs a coarse and a fine falling ramp of the field, which find the
sensitivity EMF and the antenna peak there. The field returns between the
ramps when the rail drops below 1.15 V, and the two points give the rail's
lag behind the field. Two threads then run side by side at twice the
sensitivity EMF of the same run. One is the burst deck, with start-up,
modulation, a 10 us gap and the field's return, which runs until 35 us after
the return so that the rail is back at every corner. The other runs the
antenna-side decks of `benches/antenna.py` one after another: the antenna
side alone (tank, bridge, limiter, blocking switch, storage, modulator, and
MOD through the input buffer, level shifter and driver) modulated, a ramp to
the fields of 1 mA and 10 mA of shunt current, and field and envelope steps
at those fields. Their figures carry the prefix `side_`. As soon as that
ramp has found the 10 mA field, a third thread runs the whole circuit in it
(`benches/field_modstrong.sp`). Once the rail has settled, MOD runs at
423.75 kHz from a 50 ohm source for ten subcarrier periods with 200 uA on
the rail. Its figures carry the prefix `strong_`: the largest rail error over
the modulation (row `strong_mod_rail`), the same over the last three periods,
and the highest and lowest VRECT (row `strong_mod_vrect` holds the highest to
3.5 V). None is printed unless the rail had settled before MOD. Each deck
runs one transient, because a second analysis in one ngspice session
restarts the co-simulated controller. The whole-circuit decks use the trapezoidal method,
because gear damps the tank numerically (failure 6.11).

The bench stops before any deck runs when the compiled controller
(`build/rtl/tf_ctrl.vvp`) is missing, and it fails any deck whose log says
that Icarus could not open it, because ngspice then runs on without the
controller (`tests/test_nocosim.sh` runs the bench in a tree without it). A
figure is printed only when its event happened in the deck's window: the
start-up times need the rail and VREF settled before MOD starts, and the
return figures need the rail back in its band over the last 5 us. Supply and
stress rows read instantaneous peaks: the clamp is the largest VRECT in the
first 0.5 us with 10 mA of shunt current, and the step and MOD-edge rows take
the largest VBR and the lowest VRECT.

`testmode` shifts in the key and then the commands for VREF, VPTAT and VREF
again, and reads the bus 50 us after the last one. Its own row `test_rail`
holds the rail within 60 mV of 1.2 V from the key to the reading, because
charge on the bandgap's emitter node once collapsed the rail there (failure
3.15). `powerup` presets every level shifter's latch on by 0.3 V with VRECT
at zero and prints nothing if the preset is gone after 10 ns. `ldo_loop`
prints the largest loop gain from four times the crossover to 100 MHz, which
row `ldo_hf_peak` holds at -6 dB or less. The currents of single devices are
read with their sign taken from the voltage across the device, because the
kit's MOS model gives `ids` as a magnitude (failure 6.15).

The tests (logic bench, co-simulation check and the known-answer tests of the
bench measurements):

    make test

The whole sign-off, as CI runs it, is `bash .ci/run`.

Four records are made outside CI, because they take long or load the machine:

    make bench-time    # runs .ci/run once, writes doc/bench_time.rst
    make crossings     # short benches at the corner crossings, writes doc/crossings.rst
    make step-check    # rail, testmode and bg_vref against the 10 ns step, writes doc/step_check.rst
    make fold-check    # benches on Magic's and on the folded netlist, writes doc/fold_check.rst

`make bench-time` runs every ngspice run of CI through a small stand-in on
PATH that records each run's CPU time and folder, and writes the CPU time of
each bench, of all ngspice runs and of the whole CI run.

The step check runs `rail`, `testmode` and `bg_vref` at each corner and
supply twice, once with the largest time step of 10 ns and the window that
the decks had before (set back through `--at`), and once as the decks stand,
and fails when a figure moves by more than 0.1 mV, is missing, or a run
fails. The decks run at a largest step of 100 ns, and `testmode` enters its
key at 25 us instead of 35 us. A hand run of `rail` at tt and 1.6 V on the
folded extraction with a 500 ns step also held the figure (8.219 against 8.238 mV) but took 21.2 s
of CPU against 22.6 s, since ngspice's own step control then sets the step,
so the decks keep 100 ns. `testmode` has since switched the bus from VREF to
VPTAT and back before its reading, and `tools/step_check.py --bench testmode`
at commit 9c0591c held both of its figures within 0.014 mV of the 10 ns
reference at the three corners and both supplies (53 to 84 s of CPU a run
against 95 to 147 s). doc/step_check.rst stays the record of commit 76ab96d,
which also holds `rail` and `bg_vref`.

The benches whose figures rest on an operating point run
`benches/op_check.py` after each run. It fails the run when ngspice fell back
to a transient operating point ("Transient op started" in run.log) or when
the log is missing or empty. These are `ldo_loop`, `bg_loop` and
`testbuf_loop` (ac), `pass_drop` (op), `ea_offset` (dc sweep), `limiter`
(dc sweep for the onset), `powerup` (latches preset through .ic), and
`ldo_line`, `ldo_gap` and `ldo_start`, whose transients start from the
operating point of a powered regulator. The other benches start from zero
supply or with uic.

The crossings are corners of `benches/crossings.toml`, which includes the
sign-off configuration, and every status in the table is the one that
`signoff sim` printed. The table in doc/crossings.rst comes from one run of
commit 10e8d31, on the schematic. It lists what failed to run: `bg_loop`
printed no margin at six of the eight crossings, the antenna bench (whose
decks now run inside the field bench) had no sensitivity EMF at a crossing,
and `powerup` stopped on a time step at
sf_cold. The onset row is placed at ff_hot alone, so its misses at the
crossings are not misses of the row.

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

Each rppd unit of the bandgap and each resistor of the pass device is one
kit device folded into stripes, with an odd number of bends at a poly space
of 0.7 um. Its netlist gives the stripe length with b and ps, and the model
adds the stripes and bends up to the length that the unit had when drawn
straight. The reference resistor of the error amplifier stays two straight
segments (failure 7.10 of doc/failures.rst). In the bandgap, GATE runs in
the channel between the VRECT track and a VRECT shield, over Metal2 on
VRECT, with a VSS shield below them. The devices on GATE stand together
where the two upper rows meet, and in the VRECT row their gates join a
Metal3 bus inside the ring. The kick nodes ku and kt have a VSS shield
track between them and STOPB.

Matching is arranged as follows.

| Group                           | Arrangement                                                    |
|---------------------------------|----------------------------------------------------------------|
| npn13G2 groups of the bandgap   | common-centroid array of nine columns, every row the same symmetric pattern, one ring of dummies |
| XMIF and XMIR of tf_ldo_ea      | single fingers in A B B A order, a dummy at each end           |
| bandgap amplifier pair          | single fingers in A B B A order, a dummy at each end, own well on TAIL |
| rppd units of the bandgap       | interleaved along one row, each group spread evenly over it, each unit folded into four stripes |

The layout is built and checked by these targets.

    make layout     # build/gds/tf_bandgap.gds, tf_ldo_ea.gds, tf_ldo_pass.gds
    make rules      # tools/rules.py on each of them, fails on a violation
    make picture    # doc/core.png

Each drawn cell also has a sign-off configuration of its own,
`signoff/CELL.toml` of kind analog, which runs the kit's DRC, LVS and
extraction and one bench on the extracted cell at tt, ss_cold and ff_hot.
The table gives the results of `signoff run` on each in the clean-clone CI
run of commit e0839ce, from the extracted cell (Magic's netlist). The bandgap
figures are those of the hand-written netlist with 72 npn13G2 and 40 rppd
units, which Magic extracts as 40 rppd devices.

| Cell        | Size (um)      | Area (um2) | Wiring (fF) | Row            | Worst              | Limit     |
|-------------|----------------|------------|-------------|----------------|--------------------|-----------|
| tf_ldo_pass | 114.2 x 96.0   | 10963      | 240         | pass_dropout   | 163.3 mV, ff_hot   | <= 350 mV |
| tf_ldo_ea   | 264.1 x 113.3  | 29927      | 383         | ea_offset      | 0.985 mV sigma, ss_cold | <= 1 mV |
| tf_bandgap  | 516.6 x 226.9  | 117233     | 4031        | bandgap_vref   | 14.0 mV, ss_cold   | <= 17 mV  |

The layout fault `tests/faults/layout_missing_tie.patch` drops the guard
ring of every NMOS row, and `make rules` then fails on LU.b.

Every whole-circuit and block bench of `signoff/tagfront.toml` simulates
the three cells extracted. `make fold` has signoff extract each drawn cell
(`signoff extract`) and `tools/fold.py` fold the floating resistor bodies out
of Magic's netlist into build/folded/, which the configuration names with its
`extracted` key, so signoff matches that netlist against the schematic
before every run. A body is found only by the netlist's structure (one
high-value tie to ground and nothing but capacitors besides). Its
capacitance to VSS and to other bodies is dropped, because the rppd model
holds the body's own capacitance, and every other coupling is moved onto VSS.
Every device stays. The fold also sets `selft=0`, which every npn13G2 of the
bandgap's schematic carries and Magic's extraction drops, on each extracted
npn13g2, because with self-heating the extracted npn stopped the whole-circuit
decks on time steps during start-up (failure 6.18). The fold fails on a body that touches anything else and
on a netlist that keeps less than half of Magic's capacitance.
`make fold-check` runs `rail`, `bg_line` and `ldo_line` at tt on Magic's
netlist and on the folded one (`-D fold=extracted` selects Magic's) and
writes doc/fold_check.rst. The last run gave the same figures within 0.03 mV
in 83 CPU seconds against 97.

The extracted bandgap misses two rows that the schematic meets, and both are
on `signoff/pending`. Through the VRECT sawtooth VREF moves 24.9 mV at tt
(bandgap_line, 10 mV allowed, 7.4 mV on the schematic), because GATE's
wiring to nets that do not follow VRECT makes the gate line lag and the kick
node couples to STOPB (failures 7.11 to 7.15). On the 1 us supply ramp at
ff_hot and 3.5 V VREF peaks at 1.331 V (bandgap_peak, 1.26 V allowed),
because the kick node's wiring charge drains into AMP when the kick ends
(failure 7.14). The figures are from the CI run of section 2.

## 5 Files

| Folder      | Contents                                                      |
|-------------|---------------------------------------------------------------|
| cells/      | one SPICE subcircuit per block, and the top level             |
| rtl/        | the controller, its co-simulation wrapper and its benches     |
| benches/    | ngspice decks, one per bench                                  |
| signoff/    | sign-off configuration, locked limits and the pending list    |
| tests/      | tests, stand-ins with known answers, planted faults           |
| layout/     | the script that draws the core, and its picture               |
| tools/      | gm/ID sweeps, the resistor body fold, records, layout rule checks |
| doc/        | design review, design failures, records, gm/ID curves, core picture |
