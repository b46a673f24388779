Design review
=============

1 Findings
----------

The plan was reviewed before design work for faults in normal operation, at
limits, at mode changes and against its budgets. A second reading of the plan
added findings 14 to 17. The table gives each failing case, its severity, the
change that answers it and the bench or row that covers it in this project.
"Not yet" means that the part or run does not exist, and the case stays on
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Field on at 2 E_s: VRECT rises before the rail, unpowered level
       shifters float high, the modulator turns on, every test gate closes and
       start-up hangs.
     - serious
     - ``tf_por`` gives RDYH in the VRECT domain. While it is low, every
       ``tf_lvlshift`` is forced off by a hold inverter on VRECT and a series
       device in its set leg.
     - ``powerup`` (shifters preset wrong by ``.ic``) and ``field`` at tt.
       Runs at every corner and from each preset state one at a time: not yet.
   * - 2
     - With VRECT held up the cross-coupled bridge oscillates or crowbars the
       coil, drains the pad and feeds C_store back into the tank.
     - serious
     - ``tf_rblock`` between VBR and VRECT, opened by a comparator when VBR
       falls behind VRECT and by MODH. The pad joins VRECT behind it.
     - ``iq``; ``field.gap_ring_pct`` (row ``gap_ring``) and
       ``field.bridge_ua`` (row ``bridge_direction``).
   * - 3
     - Modulating at 200 uA: a Miller capacitor on GATE holds it still while
       VRECT falls, and the rail follows VRECT.
     - serious
     - C_store 800 pF, isolated by ``tf_rblock`` while MOD is high. GATE
       tracks VRECT through a cascode compensation node and a GATE-to-VRECT
       capacitor.
     - ``ldo_line`` (own row, 40 mV), ``field.mod_rail_err_mv``.
   * - 4
     - Start-up at ss_cold leaves under 2.5 us of the 20 us row.
     - serious
     - As finding 3. GATE is released by BGOKH, a bandgap-ready flag, not by
       the rail detector.
     - ``field.t_settle_us`` at every corner.
   * - 5
     - Gate oxides see up to 3.5 V at the pad maximum and the clamp.
     - serious
     - Every transient bench prints ``stress_v``. No specification row
       changes.
     - ``stress_v`` in ``field``, ``rail``, ``testmode``, ``iq``,
       ``powerup``, ``limiter`` and ``bg_start``.
   * - 6
     - Limiter onset and clamp do not close across corners.
     - serious
     - Onset placed at 2.05 to 2.15 V at ff_hot, with one gain stage between
       the sense chain and a PMOS shunt.
     - ``limiter`` at every corner and row ``limiter_onset``.
       Crossings: not yet.
   * - 7
     - A limiter on VRECT would draw tens of mA from the pad at 3.5 V.
     - serious
     - The limiter sits on VBR behind ``tf_rblock``.
     - rows ``pad_drop`` and ``test_pad_drop`` (VRECT within 20 mV of the pad).
   * - 8
     - The MIM corners detune the tank, so the dip falls to about 20 %.
     - serious
     - The modulator is sized at the detuned corners.
     - ``field.dip_pct`` at ss_cold and ff_hot. The crossing of the cap
       corners with tt MOS: not yet.
   * - 9
     - The bandgap mismatch exceeds the rail budget.
     - serious
     - 24 separate units in the group weighted by 1 + K, K of 4.4, the
       amplifier offset held small.
     - ``rail_mismatch``. A bandgap-only mismatch run: not yet.
   * - 10
     - The exit code could be formed across the key, two commands or nibble
       boundaries, and exit followed by 0x4 re-entered test mode.
     - minor
     - Register cleared on entry and exit, commands counted from entry, key
       compared only outside test mode, exit command 0b0011.
     - ``logic`` (``rtl/tb/tf_ctrl_tb.sv``), rows ``logic_bench`` and
       ``logic_reset``.
   * - 11
     - The error amplifier's input leaves the tail 20 mV at 1.6 V cold.
     - minor
     - Input pair at gm/ID of about 14.
     - ``rail`` and ``ldo_loop`` at ss_cold and 1.6 V.
   * - 12
     - The zero-load phase margin is lower than planned.
     - minor
     - Unity-gain frequency near 110 kHz, row kept at 45 degrees.
     - ``ldo_loop`` at 0 and 200 uA.
   * - 13
     - The field bench run time is the least certain figure of CI.
     - minor
     - The field bench runs each transient as a deck of its own, with the
       trapezoidal method and the usual trtol beside the co-simulation.
     - Wall time of one field run and of the whole sign-off, recorded in
       the README.
   * - 14
     - With 10 mA in the limiter the bridge carries it, body diodes conduct
       and the bridge gates see about 5 V, which no bench reaches.
     - serious
     - None yet. The case holds in simulation: at tt the bridge gates see
       4.14 V and the antenna pins go 1.12 V below ground once the limiter
       sinks 10 mA.
     - ``field_strong`` (antenna side alone, EMF ramped to 8 V), own rows
       ``strong_gate`` (3.3 V) and ``strong_substrate`` (0.3 V), both
       unmet and listed in ``signoff/pending``.
   * - 15
     - If the rail detector releases the regulator, start-up deadlocks. If the
       bandgap releases the shifters, they are released with an unpowered
       rail.
     - serious
     - Two flags: BGOKH releases GATE once the bandgap is valid, RDYH releases
       the shifters once RSTN is released.
     - ``powerup``, ``field.t_settle_us``, ``bg_start``.
   * - 16
     - After a gap that ends in dropout GATE sits at its floor, and the rail
       overshoots when the field returns.
     - serious
     - A clamp from VDD to GATE limits how far GATE can fall, and a matched
       capacitor on the other cascode cancels the recharge kick.
     - ``ldo_gap`` (own row, 1.26 V) at 0 and 200 uA. The ``field`` burst
       lets the field return after its gap and prints the rail's peak
       (``return_peak_v``) and the time back within 2 % (``return_us``),
       without a row yet.
   * - 17
     - A gain stage in the limiter makes it a feedback loop whose stability is
       never checked.
     - serious
     - A 3 pF feed-forward capacitor from VBR into the gain stage.
     - ``limiter.step_peak_v`` (row ``limiter_step``, 1 to 10 mA step with
       the blocking switch open). An ac loop-gain row from onset to 10 mA with
       the switch open and closed: not yet.

2 Second round
--------------

The first landing was reviewed by reading every netlist and running the
benches at tt and at further corners, and the plan was revised. The table
gives the findings of that round in the same form. Figures are from field
and block runs of the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - One field run took 47 minutes at tt, any XSPICE instance doubles the
       time points, the bandgap's 216 npn add a third, and a second
       analysis in one deck voids the co-simulated run.
     - serious
     - ``field`` is a command bench of two decks, both ramps in one and the
       burst in the other, each one transient, with ``xtrtol`` 7, the
       trapezoidal method and gmin 1e-11 (failures 6.11 to 6.13). The
       bandgap is hand-written with 72 npn and 40 rppd (failure 4.12).
     - ``make bench-time`` (doc/bench_time.rst) with the wall time of each
       field run and the CPU time of each bench and of CI.
   * - 19
     - The bandgap starts in 18.7 us at ss_cold, VREF peaks at 1.5 to 1.64 V
       at 3.5 V cold at crossings, and BGOKH, a fixed sink against a pull-up
       that grows with VRECT, rises 40 us late at ss_cold from 3.5 V.
     - serious
     - BGOKH is now a ratio of two bandgap currents. The start-up
       precharges AMP and GATE from a flattened kick and ends on the
       gate-line current (failure 4.12).
     - ``bg_start`` rows ``bandgap_startup``, ``bandgap_peak`` and
       ``bandgap_ready`` at 1.6 and 3.5 V; ``rail_accuracy`` and
       ``test_reference`` at ss_cold 3.5 V.
   * - 20
     - The dip was 24 % at tt and 4 % at ss_cold because the limiter gave
       back the current that the modulator took.
     - serious
     - The shunt sits on the pins with its drive held while MODH is high,
       and the modulator is 600 ohm (failures 1.4 and 1.5).
     - ``field.dip_pct`` (row ``modulation_depth``); ``field.side_dip_pct``
       (row ``antenna_dip``, 35 %) at three corners.
   * - 21
     - ``tf_rblock`` opened in most carrier cycles at 2 E_s and VBR spiked
       to 2.58 V over 1.93 V on VRECT.
     - serious
     - The comparator needs about 100 uA of reverse current (failure 2.2).
     - rows ``bridge_overshoot`` (``field.vbr_over_v``, 0.15 V) and
       ``rblock_steady`` (``field.side_sep_v``) at three corners.
   * - 22
     - The rail overshot by 28 to 46 mV after the last MOD pulse while
       ``ldo_line`` showed 5.7 mV.
     - serious
     - ``ldo_line`` runs two ten-period bursts with their ends. Replays show
       the overshoot is VREF (failure 3.6), and the regulator filters its
       reference.
     - ``ldo_line`` (40 mV) at three corners; ``field.mod_rail_err_mv``.
   * - 23
     - The silicided straps existed only for benches, and the one in
       ``tf_rblock`` passed jmax in every start-up.
     - minor
     - The straps are gone, and the benches read the channel currents of the
       switch and the shunt as device vectors.
     - ``limiter``, ``field_strong``, the antenna-side decks of ``field`` and ``field.bridge_ua``.
   * - 24
     - Releasing GATE on RDYH would deadlock, since RDYH needs the rail.
     - serious
     - BGOKH releases GATE, RDYH only the level shifters.
     - ``field`` rows ``startup``, ``startup_flag`` and
       ``startup_regulator``; ``ldo_start`` (6 us) at three corners.
   * - 25
     - A slow release cannot hold the shunt through a 1.18 us dip, since it
       runs in weak or moderate inversion.
     - serious
     - A switch holds the shunt's drive from the rising edge of MODH to
       about 0.5 us after it falls (failures 1.4 and 1.5).
     - ``field.side_hold_mv`` (printed) and ``field.dip_pct``.
   * - 26
     - Opened directly by MOD, ``tf_rblock`` would leave VBR to charge to
       the pin peak at the MOD edges in a strong field.
     - serious
     - Departure from the plan: MODH opens the switch. Opening by the
       comparator alone let C_store drain into the tank at each MOD edge
       (failure 1.4). With the shunt on the pins VBR cannot charge above the
       held pin peak, and it stays at 2.62 to 3.22 V (failure 1.5).
     - row ``limiter_mod_edge`` (``field.side_edge_peak_v``, 3.5 V) at three
       corners.
   * - 27
     - A field step to the 10 mA field charges C_store at 13 V/us and VBR
       reaches 3.9 to 4.3 V.
     - serious
     - A 3 pF feed-forward capacitor from VBR into the gain stage.
     - rows ``limiter_step`` and ``limiter_step_closed``, now a field step
       from zero to the 10 mA field on the antenna bench (3.00 to 3.40 V).
   * - 28
     - The limiter loop has no ac operating point and its margin can be 3 to
       21 degrees.
     - serious
     - Envelope steps of +/-10 % at the 1 mA and 10 mA fields with MOD low.
       The loop was damped (failure 1.6) and overshoots by 12.5 to 13.5 %.
     - rows ``limiter_overshoot`` (23 %) and ``limiter_ringing`` (0.23),
       the values of a second-order loop with 45 degrees of margin.
   * - 29
     - Fewer npn and a current ratio from unit resistors need more care with
       mismatch.
     - minor
     - The hand-written bandgap with 72 npn gives a sigma of 6.4 to 7.5 mV on
       the schematic and 7.8 to 9.0 mV extracted, over the budget (failure
       4.13, open).
     - row ``bandgap_mismatch`` (sigma 6.5 mV, 30 samples, three corners) on
       ``bg_vref``.
   * - 30
     - A falling ramp slow enough for 1 % of lag error takes about 200 us.
     - minor
     - Two falling ramps in one deck give the lag, and the fine one decays
       with 120 us.
     - ``field.sens_lag_pct`` (printed, 1.1 to 1.3 %) and the recorded run
       times.

The circuits that depart from the revised plan were then given to a reviewer
who had no part in them, with only the specification, the plan and the
changed netlists (tf_rblock, tf_limiter, tf_modulator, tf_rect, tf_tank,
tf_storage, tf_testbuf, tf_lvlshift and the top level). The reviewer built
block decks of the antenna side with a 3.2 uH coil, the real level shifter
on MOD and a 220 uA sink on VRECT, and compared the switch with a copy that
only the comparator opens. The table gives what that round showed. Figures
are from the reviewer's own decks, not from the project's benches.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Switch opened by MODH (finding 26). At EMF 4 V (about 11 mA of shunt
       current) with MOD running, the bare rectified wave on VBR peaks at
       3.94 V at ss -20 C against 3.57 V with the comparator-only switch,
       and the bridge PMOS sees 4.25 V from source to gate. At ff 85 C the
       held shunt takes 16.8 mA for 0.5 us after each falling MOD edge and
       VRECT falls to 1.39 V in every MOD period (1.71 V with the
       comparator-only switch). At 2 E_s the departure holds the rail within
       6 to 14 mV while modulating, where the comparator-only switch let
       C_store drain into the tank (96.8 mV at tt).
     - serious
     - Open. The switch stays opened by MODH, because the specification's
       rows are met with it.
     - row ``limiter_mod_vrect`` (``field.side_edge_vrect_min_v``, at least
       1.6 V, the lowest instantaneous VRECT) at three corners;
       ``strong_gate``. The largest instantaneous VBR in the same field is
       row ``limiter_mod_edge``.
   * - 32
     - On a field step from zero to EMF 4 V at ss -20 C with MOD low, the
       comparator opens and closes the switch in every carrier cycle for
       about 3 us, and VBR rides at 4.3 V instantaneous.
     - serious
     - Open.
     - row ``limiter_step`` reads the instantaneous VBR (pending, failure
       8.6) and ``limiter_step_closed`` the largest VRECT, at three
       corners.
   * - 33
     - Feed-forward cut while MODH is high (second departure). The cut is
       released at power-up as claimed. A field that returns from a 10 us
       gap during MOD high at ss -20 C takes VRECT to 3.486 V, 14 mV under
       3.5 V; a step from EMF 0.6 to 4 V in a MOD-high phase gives 3.459 V.
     - minor
     - None.
     - ``limiter_step_closed`` covers the step with MOD low only.
   * - 34
     - Test buffer offset (third departure). Forty samples give 0.60 mV of
       sigma at three corners (budget 0.5 mV), and 50 us after selection the
       bus settles within 0.12 mV. With the bias current 20 % low the
       settling error is 0.52 mV, and 30 % low 8.2 mV.
     - minor
     - None. The bias comes from the bandgap, whose mismatch is in the
       whole-circuit samples.
     - rows ``test_mismatch`` (20 samples at tt, worst 1.10 mV) and
       ``test_reference`` at three corners and 2.5 and 3.5 V.
   * - 35
     - Capacitor from OUTB to VRECT in the level shifter (fourth departure).
       On VRECT ramps of 0.27 us to 100 us at five corners MODH stays under
       10.5 mV and OUTB lags VRECT by 0.12 V at most (0.68 V without it).
       The falling edge of OUTB takes 16 to 18 ns instead of 9 to 10 ns.
     - none
     - None.
     - row ``powerup_gates`` at three corners and six crossings.
   * - 36
     - In a 10 us field gap with MOD low and 20 uA of load, VRECT falls from
       2.5 to 1.09 V at ff 85 C, about 110 uA back through the closed
       switch and the bridge, since the comparator opens only near 100 uA of
       reverse current.
     - minor
     - None. At 200 uA of load the rail leaves regulation in the gap in any
       case, and the recovery is timed.
     - ``field.return_us`` and row ``return_peak``.
   * - 37
     - The 10 mA field differs by a factor of four between the mean
       magnitude of each shunt device's current and the net current in the
       limiter's ground.
     - minor
     - None. The antenna bench sums the forward channel current of both
       shunt devices and averages it over 0.5 us windows, which is the
       plan's mean magnitude.
     - ``field.side_emf_10ma_v`` (printed).

3 Drawn core in the whole circuit
---------------------------------

The landing of the drawn core was reviewed by a clean-clone CI run and by
timing one bench on variants of the extracted bandgap. The table gives the
findings that this project answers, in the numbering of that review. Figures
are from the extracted layout unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 38
     - The extracted bandgap made ``rail`` about ten times slower than the
       schematic, so the whole-circuit benches ran the drawn cells as
       schematic. Magic gave each of the 160 rppd segments a floating body
       node, which held 2114 of the cell's 4113 fF.
     - serious
     - Each rppd unit is one folded device (40 in the bandgap), and every
       bench simulates the netlist that ``tools/fold.py`` makes of signoff's
       extraction, with the bodies folded out. The three drawn cells carry
       their layout key in ``signoff/tagfront.toml``.
     - ``make fold-check`` (``doc/fold_check.rst``: ``rail``, ``bg_line``
       and ``ldo_line`` at tt on Magic's netlist and on the folded one), and
       every whole-circuit bench of CI on the folded netlist.
   * - 40
     - ``return_peak_v`` was read from 65 to 80 us and printed whatever
       happened, but at ss_cold the rail came back only after about 86 us.
     - serious
     - The burst runs until 35 us after the field's return, and
       ``return_peak_v`` and ``return_us`` are printed only when the rail
       is in its 2 % band over the last 5 us. The start-up times likewise
       need the rail and VREF settled before MOD starts.
     - row ``return_peak`` at three corners (1.213, 1.221 and 1.223 V at
       tt, ss_cold and ff_hot in the clean-clone CI of commit c3aa6db); a stand-in
       whose rail comes back after the window prints neither figure
       (``tests/measures.py``).
   * - 42
     - MODH came from a level shifter sized for the test gates into about
       1 pF, an edge of 0.2 to 0.4 us, and the antenna decks drove MODH
       from an ideal source.
     - serious
     - ``tf_moddrv``, a NAND with RDYH and an inverter on VRECT, drives
       MODH behind the shifter: 19 ns rising and 2 ns falling at 1.6 V
       ss_cold (failure 8.1, a schematic hand deck; the antenna side holds
       no drawn cell, so its rows are schematic figures). The antenna decks drive the MOD pin through
       ``tf_inputs``, the shifter and the driver, and run inside the field
       bench at the corner's own sensitivity EMF. ``bridge_ua`` is read
       from the MOD pin's edge, with its sign. The limiter's hold now
       releases about 0.13 us after MODH falls instead of the plan's 0.5 us
       (failure 8.5), a departure. Open:
       ``bridge_direction`` at ss_cold, ``limiter_mod_edge`` at tt and
       ss_cold (failures 8.3 and 8.4).
     - rows ``antenna_dip``, ``limiter_mod_edge``, ``limiter_mod_vrect``,
       ``bridge_direction`` and ``modulation_depth`` at three corners, and
       ``powerup_modulator`` with the driver.
   * - 43
     - The clamp row read the mean of VRECT over 0.5 us and the VBR stress
       rows read carrier means.
     - serious
     - ``limiter.vrect_10ma_v`` is the largest VRECT in the first 0.5 us
       window with 10 mA of shunt current, and ``limiter_step`` and
       ``limiter_mod_edge`` read the largest instantaneous VBR. The shunt
       current itself is now counted from each pin alone (failure 6.15),
       which moves the 10 mA field from 3.5 to 4.0 V of EMF to 5.2 to
       5.5 V. Open: ``limiter_step`` at three corners (failure 8.6).
     - rows ``limiter_clamp``, ``limiter_step``, ``limiter_step_closed``
       and ``limiter_mod_edge`` at three corners; stand-ins in
       ``tests/measures.py`` whose mean and peak differ, and one whose
       shunt current is only a return.
   * - 44
     - Extracted, VREF moved 46 mV through the VRECT sawtooth against 7.5 mV
       on the schematic, so ``bandgap_line`` fails once the benches run the
       drawn core.
     - serious
     - VRECT and GATE tracks shielded, the GATE devices grouped and the kick
       nodes shielded from STOPB. The remaining cause is GATE's wiring to
       nets that do not follow VRECT (17 fF to VSS) and the kick node's
       couplings, which together make the whole difference (failures 7.11
       to 7.15). Not fixed: 22.8 to 26.8 mV at the three corners.
     - row ``bandgap_line`` at three corners, listed on ``signoff/pending``.
   * - 46
     - A co-simulated deck whose compiled controller was missing ran to
       its end with exit code 0, and about 5 % of such runs hung.
     - serious
     - The field bench stops before any deck when the compiled controller
       is missing, and fails a deck whose log says that Icarus could not
       open it. The co-simulation test takes the kit from ``$PDK_ROOT``.
     - ``tests/test_nocosim.sh`` runs the field bench in a source tree
       without ``build/rtl`` and fails unless the bench fails before any
       deck; ``tests/measures.py`` feeds the log line to the parser.
   * - 50
     - CI could close the work while missing its hard limit: ``rail`` ran
       186 times at 43 to 61 s on reduced extractions.
     - serious
     - ``rail``, ``testmode`` and ``bg_vref`` run at a 100 ns largest step
       (``testmode`` with its key at 25 us), each checked against the 10 ns
       figure at three corners, and the field bench runs both sensitivity
       ramps in one deck with the trapezoidal method.
     - ``make step-check`` (``doc/step_check.rst``) and ``make bench-time``
       (``doc/bench_time.rst``: the clean-clone CI of commit e0839ce took
       162.7 CPU minutes and 27.3 minutes on 8 cores, ``rail`` 56.1 of
       them).
   * - 52
     - A fold that matched resistor bodies to segments by fragments of their
       names moved the rail's error from 8.22 to 5.82 mV, and no check saw
       it.
     - serious
     - ``tools/fold.py`` finds a body only by structure (one high-value tie
       to ground and nothing but capacitors besides), fails on any other
       body, keeps every device and fails below half of Magic's
       capacitance.
     - ``tests/fold.py`` (a small netlist with a known answer, renamed
       bodies, and netlists that must fail), ``make fold-check``, and
       signoff's own match of the folded netlist against the schematic.
   * - 53
     - MOD in the 10 mA field at 200 uA: the rail strayed 120 to 138 mV.
     - serious
     - Blocking switch closes softly after MOD, regulator behind a 0.3 kohm,
       300 pF filter, 150 pF rail (failure 3.16).
     - row ``strong_mod_rail`` at three corners.

The same review noted four lesser faults, each now answered. The antenna-side
decks took the sensitivity EMF of each corner from constants of an older
circuit, and now run inside the field bench at twice the EMF that its own
ramp deck found. ``ldo_loop`` printed a high-frequency peak that no row read,
and row ``ldo_hf_peak`` now holds it at -6 dB or less at both loads and
supplies. ``powerup`` preset its latches at 1 V with VRECT at zero, where the
PMOS drain junctions bled them away, and now presets them at 0.3 V, prints
nothing unless the preset still stands after 10 ns, and tests that case with
a stand-in. No bench switched the test bus, and ``testmode`` now goes from
VREF to VPTAT and back before its reading, which showed the bandgap core
collapsing after the charge of the buffer gate reached its emitter node
(failure 3.15, row ``test_rail``).
