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
