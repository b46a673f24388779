Design failures
===============

Each entry gives what failed, the cause and the fix. Entries are grouped by
block and kept in the order in which they were met.

1 Limiter
---------

1.1 Corner window of a direct-drive shunt
   A sense chain of diode-connected NMOS and rppd driving the shunt gate
   directly needed 1.5 to 1.9 V between the 1 uA onset at ff_hot and the
   10 mA clamp at ss_cold. The chain, the resistor and the shunt each take a
   share of every extra volt, so the shunt gate rose slowly. One inverting
   gain stage with a PMOS shunt now takes the shunt from off to 10 mA within
   0.2 V, and the window is 2.08 V to 2.92 V.

1.2 Overshoot on a current step
   A step from 1 mA to 10 mA onto the bridge node alone overshot by 0.6 V at
   tt, because the 1 Mohm nodes of the chain and the gain stage slew slowly.
   A 3 pF capacitor from VBR to the gain-stage input brings it to 0.2 V.

1.3 Shunt held on while modulating
   In the first field burst run with the falling-ramp sensitivity (tt, EMF
   0.577 V), VRECT fell from 2.1 V to 1.35 V during the first MOD periods
   and the rail dropped to 1.131 V, a rail error of 68.5 mV. With the
   blocking switch open, VBR carried the bare rectified wave, and each
   rising edge reached the gain stage through the 3 pF feed-forward
   capacitor. The shunt turned on, and PULL needed about 1 us to recover
   through its 1 Mohm load, so VBR was held near 0.8 V, never led VRECT
   again, and the switch stayed open after MOD fell. A foot switch now cuts
   the gain stage from ground while MODH is high and for about 0.4 us after
   it falls. A hand run of the same burst deck up to 42 us, on the
   schematic at tt, then holds the rail within 13.4 mV while modulating.

1.4 Shunt on the pins with a held drive (first try)
   A limiter with its shunt on LA and LB, a held drive while MODH is high,
   a dV/dt feed-forward behind a 13 kohm and 0.5 pF filter, a blocking
   switch opened only by its comparator and a 600 ohm modulator met the dip
   at every corner (38 to 42 % in the field, 40 to 43 % on the antenna side
   alone) and brought the pins to 0.37 V below ground at 10 mA. On the way a
   sampled hold ratcheted the drive to zero, a 50 ns filter pole left the
   loop in a 3 MHz limit cycle at 10 mA, and the comparator's gate
   capacitance held the switch open. The loop still overshot by 37 to 49 %
   on envelope steps, the bridge gates still saw 3.5 to 4.4 V, and at tt the
   rail error while modulating rose from 45.4 to 96.8 mV. At each rising MOD
   edge the switch stayed closed for 0.15 to 0.2 us while the comparator
   waited for reverse current, and VRECT fell from 1.87 to 1.59 V into the
   modulated tank before it opened, then to 1.34 V over the half-period.
   Arming the comparator with MODH for a 19 mV forward threshold raised the
   error at ff_hot to 300 mV. The limiter and switch of 1.3 stayed in the
   product until 1.5.

1.5 Switch opened by MODH, feed-forward cut while modulating
   The switch gate is now REV or MODH, so MODH opens the switch at its
   rising edge and C_store no longer drains into the tank. With the shunt on
   the pins and its drive held, VBR cannot charge above the held pin peak,
   and the largest carrier-mean VBR at the MOD edges in the 10 mA field is
   2.94, 3.22 and 2.62 V (tt, ss_cold, ff_hot). With that change alone, at
   ff_hot the dip was -5.3 % and VRECT fell to 0.80 V on the antenna bench:
   VBR followed the dip to 0.95 V while the switch was open and jumped back
   when MOD fell, and the feed-forward took the jump for a field step and
   held VLIM at 0.96 V. The feed-forward is now cut from the rising edge of
   MODH to about 0.5 us after it falls. A first cut gated by HOLDB kept it
   off at power-up, since HOLDB rises at only 1.25 V/us, and the field step
   reached 3.51 V at ss_cold. HOLD has the opposite sense and stays low at
   power-up (3.26 V on the same deck). The whole circuit at tt then holds
   the rail within 6.4 mV while modulating, with a 43.2 % dip.

1.6 Limiter loop ringing
   The loop rang at 4 to 5 MHz, where half a carrier period of delay costs
   about 60 degrees. The 0.5 pF filter capacitor bypassed the gain stage's
   degeneration at high frequency (3 pF gave 37 % overshoot), and a 0.5 pF
   capacitor on VLIM put the drive pole near 1 MHz. Without it, with 0.1 pF
   in the filter and 100 kohm in place of 150 kohm, the envelope steps
   overshoot by 12.5 to 13.5 % with a second-peak ratio of 0.165 at most.
   Three slips in the measurement were found on the way: a MOD edge inside
   the window read as a second peak of 0.96, a carrier mean over a whole
   number of samples instead of one period left ripple, and reltol 1e-3
   left noise of 2 % of a 1 mA step.

1.7 Bridge stress at 10 mA (open)
   With the shunt on the pins the bridge gates still see 3.71 to 4.62 V and
   the pins go 0.38 to 0.39 V below ground. At 10 mA C_store pushes about
   12 mA back through the closed switch and the bridge PMOS into the rising
   pin at each crossing, VRECT ripples by 0.18 V at tt, and the pin rises
   0.5 V above VBR. A series shunt pair between LA and LB (4.47 V at
   ss_cold), half the bridge PMOS (4.28 V at tt), four times the VBR
   capacitor (4.12 V at tt) and twice the bridge NMOS (4.07 V at tt) did
   not bring the gates below 3.3 V. An 80 um bridge NMOS holds the pins at
   0.28 V below ground but opens VBR to 0.153 V above VRECT at ff_hot.

1.8 Antenna ringing in the gap (open)
   The antenna is still at 18 % of its amplitude 2 us into the 10 us gap at
   tt. The EMF falls over its 1 us edge, and the tank then rings down with
   only R_Q and the coil loading it, since the rectifier no longer
   conducts. Dampers fed from the feed-forward node and from a slower node
   gave 18.7 and 19.0 %. R_Q of 4.2 kohm meets the row on the antenna side
   (4.1, 5.06 and 2.2 %), but moves the working Q from 10 to about 8, below
   the specification's coil loading, so it was not taken.

2 Rectifier and tank
--------------------

2.1 Larger bridge, lower output
   Doubling the bridge switches lowered the rectified voltage, since their
   capacitance detuned the tank more than their lower resistance helped. The
   first-cut size was kept and the MIM side was set by a transient sweep at a
   fixed EMF (116 um squares, 40.4 pF).

2.2 Blocking switch open in every carrier cycle
   The comparator of ``tf_rblock`` closed the switch only while VBR led
   VRECT by 10 mV, but the forward drop at 220 uA is 9 mV, so the switch
   opened between the current pulses of every carrier cycle. VBR then
   spiked to 2.72 V while VRECT sat at 2.10 V (tt, EMF 0.577 V), and the
   limiter answered the spikes. The input device on VBR is now nine eighths
   of the one on VRECT, so the switch stays closed until a reverse current
   of about 100 uA flows, and VBR peaks at 2.20 V in a hand run of the same
   burst deck.

3 Regulator and test buffer
---------------------------

3.1 Compensation node tied to VRECT
   With CMP in a PMOS cascode under the load, the VRECT sawtooth drove
   current through the Miller capacitor into GATE and the rail swung by
   0.4 V. NMOS cascodes now reference CMP to VSS.

3.2 Inner-loop ringing
   The loop through the Miller capacitor, the cascode and the pass device
   rang near 2.5 MHz at 200 uA, although the phase margin at the first
   crossing was 82 degrees. The 1/gm of the cascode at 1 uA in series with
   the Miller capacitor left it underdamped. An rppd in series with the
   tracking capacitor and a dummy capacitor on the other cascode damp it, and
   ``ldo_loop`` prints ``hf_peak_db``.

3.3 Rail overshoot after a gap that ends in dropout
   The rail peaked at 1.46 V. GATE sat at its floor in dropout, the cascode
   bias shared the tail, and the collapsed cascode recharged the Miller
   capacitor on recovery. A clamp from VDD to GATE, a replica follower from
   VREF for the cascode bias, a larger tracking resistor and a matched
   capacitor on the other cascode bring it to 1.244 V at tt and 1.259 V at
   ss_cold.

3.4 Start-up slew
   With a 2 uA tail into a 20 pF Miller capacitor the rail rose at 0.1 V/us
   once GATE was released, so the rail needed 12 us after the bandgap, and
   the whole start-up came close to 20 us. A 4 uA or 3 uA tail brought the
   rail peak after a dropout gap to 1.30 V and 1.27 V. Halving the Miller
   capacitor and its dummy to 10 pF doubles the slew and keeps the gap peak
   at 1.244 V (tt), with 78 to 101 degrees of phase margin.

3.5 Test buffer overshoot
   A rising step was 9 mV off after 40 us, because the first stage slewed
   faster than the class-A pull-up. The Miller capacitor went from 12 to
   14 pF and the output current from 3 to 3.25 uA.

3.6 Block bench missed the ends of the burst
   The steady sawtooth of ``ldo_line`` showed 5.7 mV while the whole circuit
   overshot by 28 to 45 mV after the last MOD pulse. Replaying the recorded
   VRECT on the regulator alone with an ideal 1.2 V reference gave 9.1 mV at
   tt and 7.7 mV at ff_hot, and with the recorded VREF 44.6 and 156 mV, so
   the overshoot was the reference drifting and wobbling. ``ldo_line`` now
   runs two bursts of ten periods with flat ends and a 0.3 us recharge edge.

3.7 Start-up overshoot from the dummy capacitor
   With FB far below VREF the input device on the feedback side is off and
   CMPA floats to about 1.05 V, charging the dummy capacitor. The tail then
   needed about 2.5 us to discharge it, and the rail peaked at 1.344 V and
   took 10.7 us (tt, 2.0 V, VREF settled 5 us before BGOKH). Equal 0.1 uA
   sinks on CMPA and CMP and a Miller capacitor and dummy halved to 5 pF
   bring ``ldo_start`` to 4.2 to 5.8 us.

3.8 Sinks raised the gap peak
   With the sinks ``ldo_gap`` at ss_cold rose to 1.2656 V. Doubling the
   dropout clamp holds GATE higher in dropout and gives 1.2555 V.

3.9 Filtered reference coupled to the tail
   A 650 kohm and 1.35 pF filter feeding both mirror devices raised the
   ss_cold gap peak to 1.2686 V. Only one device now takes the filtered
   reference, through 115 kohm and 8 pF.

3.10 Test gates conducting during power-up
   Counted by their gate drive, all four transmission gates of the test mux
   conducted for about 3 ns at 0.66 us at tt and ss_cold, while the hold
   cleared the preset shifters. SELB dipped to about -0.02 V while TBIN sat
   near VRECT at 0.61 V, just as VRECT reached the PMOS threshold, so the
   hold acted at the threshold at which the gates begin to conduct. The old
   count, SELH above VRECT/2, did not see it. A 54 fF capacitor from each
   shifter's OUTB to VRECT now carries OUTB up with the ramp before the latch
   has any drive, and ``powerup`` counts no closed gate at tt, ss_cold,
   ff_hot and the six crossings that it was run at.

3.11 Rail peak after the gap at ff_hot (open)
   In the clean-clone CI run of the regulator with the halved Miller
   capacitor and the keep-alive sinks, the rail peaked at 1.2613 V at ff_hot
   when the field returned after its 10 us gap, 1.3 mV over the 1.26 V row.
   The block bench ``ldo_gap`` gave 1.221 V at ff_hot. The cause was not
   analysed.

3.12 Test bus late at ss_cold and 2.5 V
   The bus was 6.0 mV off 50 us after selection at ss_cold with the pad at
   2.5 V. It was not an offset. With 14 pF of Miller capacitance and a
   0.75 uA tail the first stage slewed the capacitor more slowly than the
   3.25 uA pull-up slewed the 50 pF bus, so O1 fell to ground while the bus
   rose, and the bus overshot to 1.52 V until O1 climbed back. A 1.0 uA tail
   and 9.6 pF keep O1 in control, and the error is 0.21 mV at worst at the
   three corners and both pad voltages, with 60 degrees of phase margin.
   The buffer draws 4.5 uA in test mode.

3.13 Test buffer offset twice its budget
   Twenty mismatch samples at tt put the bus up to 2.15 mV off (sample 18),
   with a sigma near 0.96 mV against the 0.5 mV budget. Thirty samples of
   the buffer alone split it into 0.84 mV from the NMOS mirror, which ran
   at W/L 1 in moderate inversion with a gm close to the input pair's, and
   0.48 mV from the pair. Three changes were tried.

   - Rhigh degeneration of the mirror made it worse (1.03 mV), through the
     resistors' own mismatch.
   - A pair of four times the area and a mirror of W/L 0.2 gave 0.48 mV,
     but the larger gates, parked near VRECT while no node is selected,
     kicked VREF down to 0.96 V at selection at ss_cold and 3.5 V, and the
     controller left test mode.
   - A pair of 1.4 times the area and a mirror of W/L 1/8 gave 0.48 mV, but
     the slower mirror left the bus 2.7 mV off at ss_cold and 2.5 V.

   The pair is unchanged and the mirror is W/L 1/5 (8/40 um), which gives
   0.63 mV, 56 degrees of phase margin at ff_hot, and 0.42 mV at ss_cold
   and 2.5 V. The sigma stays above the 0.5 mV budget.

3.14 Gap peak at ss_cold with the extracted regulator
   With the drawn error amplifier and pass device extracted, ``ldo_gap``
   peaked at 1.26001 V at no load at ss_cold, 10 uV over the 1.26 V row
   (1.207 V at 200 uA). The cause was not analysed.
   With the resistors of the pass device folded (7.10) the row is met at
   1.25977 V, 0.23 mV inside it (clean-clone CI of commit cbc6edc), against
   1.2555 V on the schematic. The margin is thin and its cause is still not
   analysed.

3.15 Test bus switched to VPTAT and back
   ``testmode`` now selects VREF, then VPTAT, then VREF again before it
   reads the bus. With VPTAT fed straight through its gate, the buffer's
   input (about 1 pF, sitting at VREF) lifted the emitter node of the
   second diode group from 0.11 V to 0.62 V within the 0.4 us of the
   selection. The core then slid away over about 10 us, VREF fell to
   0.81 V and the rail below 0.9 V, and the power-on reset cleared the
   controller, so test mode was lost (tt, 2.5 V). Going to VLIM and back
   pulled VREF down by 130 mV and recovered within 1 us, so the emitter
   node is the sensitive one. The tries, each a ``testmode`` run through
   signoff sim with the drawn core extracted (folded) and the mux and
   buffer as schematic, and the start-up figures from burst decks of the
   same netlist:

   - A series rppd of 1 Mohm and of 4 Mohm on the VPTAT side of the gate
     (VPTAT to 0.37 and 0.18 V, the same reset at tt).
   - An rhigh of 24 Mohm there. Test mode held, but the rail strayed by
     171 to 311 mV (row ``test_rail``), and the resistor's body capacitance
     on the emitter node slowed the bandgap's start-up in the field at
     ff_hot from 7.9 to 12.7 us and lifted the return peak to 1.287 V.
   - The same resistor behind the gate, on the bus side. Its body charged to
     the bus level and dumped that into VPTAT, and test mode was lost at
     ss_cold and at tt and 3.5 V.
   - The resistor between two gates, so that it touches neither node while
     deselected: 54 to 101 mV. The bus input had rested at VRECT, and
     holding it low while test mode is off brought this to 36 to 60.3 mV.
     Parking it at the rail instead gave 41 to 64 mV.
   - The resistor at 48, 12 and 6 Mohm, between the gates, with the bus input
     held low: 143, 49.9 and 157 mV at ff_hot and 2.5 V.

   The mux keeps 12 Mohm between two gates and the buffer holds its input low
   while disabled. The rail then strays by 28 to 50 mV and the bus is within
   0.07 to 0.11 mV of VREF at the reading, at the three corners and both
   supplies. The figure does not fall steadily with the resistance, because
   the core's slow response to a small charge on its emitter node, which
   decides it, is left as it is.

3.16 Rail swing while modulating in the 10 mA field
   With MOD at 423.75 kHz in the 10 mA field (5.34, 5.51 and 5.17 V of EMF)
   and 200 uA on the rail, the rail left its 60 mV band in every subcarrier
   period: 126, 120 and 138 mV at tt, ss_cold and ff_hot. These and the
   figures below are hand runs of ``field_modstrong.sp`` with the drawn core
   folded, unless they say otherwise. VRECT swung by about 1 V in each
   period. When MODH fell the blocking switch closed at once, while the held
   shunt still loaded the tank, and C_store drained back through the bridge
   by 0.2 to 0.25 V within 0.1 us. The shunt then let go, VRECT rose by
   about 0.7 V in 0.2 us, and GATE lagged it by 60 to 70 mV, since the
   tracking capacitor sits behind 170 kohm. The recorded VRECT replayed on
   the regulator alone with an ideal reference gave 124 mV at tt, and the
   regulator's supply rejection peaked at -5 dB near 4.5 MHz. The tries:

   - The regulator alone, on the replay: the tracking resistor down to
     50 kohm, a second 100 pF on the rail and a 16 uA bleeder, singly and
     together. The replay fell to 14 to 60 mV, but every version under
     about 40 mV left 33 to 49 degrees of phase margin at no load at ff_hot.
   - A 0.3 kohm filter in front of the regulator with 300 pF of new MIM
     behind it: 63, 59 and 65 mV.
   - The same filter fed by two or four of the eight C_store units instead:
     48 to 57 mV, but VRECT then reached 3.57 and 3.60 V at ss_cold.
   - The switch held open for 0.3 us after MODH fell (ideal switch on its
     gate): VRECT then charged through the switch's drain diode.
   - The switch split into 20 um that close with GATE and 280 um that close
     about 0.2 us after MODH falls. With the filter, the rail strays by
     30.1, 33.3 and 20.0 mV and VRECT peaks at 3.11, 3.36 and 2.78 V.

   ``tf_rblock`` now closes in two steps after MOD, the regulator runs from
   VREG behind the filter (``tf_storage``, 305 ohm and 300 pF), and the rail
   capacitor is 150 pF. The filter's lag alone had moved the ``ldo_gap``
   peak at ss_cold from 1.2598 to 1.2601 V, and with 150 pF it is 1.2511 V
   (signoff sim), so the thin margin of 3.14 is gone. The field bench runs
   the whole circuit modulated in the 10 mA field, row ``strong_mod_rail``.

4 Bandgap and power-on reset
----------------------------

4.1 Zero-TC point below 1.2 V
   VBE + K dVBE set to 1.20 V drifted by about +0.4 mV/K, because the HBT's
   zero-TC point is near 1.05 V. A 5:33 divider gives VBE a gain of 1.15.

4.2 Unstable loop
   The node above the 192 diodes of group B and a long-L load mirror made
   poles at 200 to 450 kHz, and the phase margin was -12 degrees. A
   capacitor across R2, a shorter load and 5 pF of Miller capacitance give 54
   to 60 degrees.

4.3 Slow settling tail
   1.26 pF across R2 over-compensated the divider and left a 2.5 us tail. It
   is now 0.73 pF.

4.4 Slow start-up
   The amplifier tail is copied from the core, so it has no bias during
   start-up and its output charged at 4 mV/us. An NMOS follower precharges
   the amplifier output while the start-up kick is active.

4.5 Low-current state on a slow ramp
   On a 1 ms ramp the kick ended too early and the core stayed in a
   low-current state until VRECT reached 1.66 V. The kick now ends on a copy
   of the core current near half its nominal value.

4.6 Flags on a fast ramp
   BGOKH and RDYH rose briefly on a 1 us ramp, because their weak pull-ups
   lagged VRECT. Capacitors from those nodes to VRECT hold them low.

4.7 Reference overshoot at start-up
   VREF reached 1.96 V at tt and 3.4 V at ff_hot, and the regulator would
   have taken the rail with it. The follower kick charged the amplifier
   output to KICK minus one threshold with KICK at VRECT, 0.3 to 0.4 V above
   its final level. KICK is now clamped by copies of the follower and the
   second-stage device, and its pull-up is fed from a node held near 1.5 V,
   so the kick no longer grows with VRECT.

4.8 Loop overshoot after the kick
   With the clamp alone VREF still reached 1.85 V at tt. The amplifier drove
   its output past the final level while the core lagged by about 2 us. A
   0.9 pF capacitor from VREF to the load-diode node damps the rise and raised
   the phase margin from 54 to 72 degrees. VREF now peaks at 1.209 V at most.
   The price is a slower start at ss_cold (18.7 us against 10 us), which is
   still open.

4.9 Late ready flag at ss_cold and 3.5 V
   From the bypass pad at 3.5 V and ss_cold, BGOKH rose only about 40 us
   after the pad, so the rail was still at zero when the rail bench measured
   it, and the test bus was off by 1.18 V. The 1 pF capacitor from BGOKB to
   VRECT had to be discharged by the difference between a fixed sink and a
   pull-up current that grows with VRECT. The pull-up is now a PMOS mirror
   of the bandgap's IBPOR (0.125 uA) against a 0.25 uA IBPOR sink switched
   by VREF, so the decision is a ratio of two bandgap currents at every
   VRECT.

4.10 Late ready flag in a mismatch sample at tt
   In sample 12 of the test-mode mismatch run at tt with the pad at 3.5 V,
   BGOKH passed half of VRECT at 22.1 us instead of near 10 us, the rail
   was within 2 % at 29.8 us and RSTN was released at 38.0 us. The key on
   TDI, shifted from 35 us, came while the controller was still in reset,
   so test mode was never entered and the bus was 1.18 V off. The cause was
   that of 4.9.

4.11 Hand-written bandgap within 72 npn (first try)
   A hand-written bandgap with 72 active npn13G2 (24 in group A, 48 in
   group B) and 36 rppd, a current ratio of 32 from interleaved equal units,
   met its loop (56 degrees), line (5.4 to 8.2 mV through the sawtooth) and
   mismatch rows (sigma 5.2 to 6.1 mV over 30 samples) on its own benches.
   Its start-up took 11.6 to 12.6 us at every corner, because the 48-diode
   node at about 1.5 Mohm and its compensation form a doublet of 2 to 4 us,
   and on 1 us ramps to 3.5 V VREF followed VRECT to 3.4 V, since every
   clamped precharge and tail boost tried (about fifteen variants) scaled
   with VRECT. The generated bandgap stayed in the product until 4.12.

4.12 Hand-written bandgap with a flattened kick
   The bandgap is now hand-written with 72 npn13G2 and 40 equal rppd
   units, and the generator is gone. Its start-up failed in five ways.

   - The amplifier tail is copied from the gate line, so GATE (about 1 pF)
     had to fall 0.9 V on 20 to 100 nA. AMP and GATE are now precharged
     through replicas to near their final levels.
   - A kick from a PMOS stack grew 8:1 from 1.6 to 3.5 V and VREF peaked at
     1.5 to 2.8 V. The kick now comes from one rppd unit less a PMOS-stack
     copy, and changes by less than 2:1.
   - An NMOS switch on GATE never conducted at 3.5 V, since body effect
     lifted its threshold above its drive. The extra gate-line diodes are
     switched at their sources by PMOS.
   - AMP was kicked at the hand-over by whichever of source and sink opened
     first. Both now follow one START edge in order.
   - On a 1 ms ramp at tt and at ff 1.6 V the core stayed at a VREF of 0.06
     to 0.17 V after an early end of the start. A re-arm from a gate-line
     copy against VCORE restarts the kick.

   The R2 node at about 1.6 Mohm formed a doublet with its capacitor, which
   was swept from 0.06 to 1.4 pF (0.43 pF and a 1.5 pF Miller capacitor give
   no slow tail and 53 to 61 degrees). The loop has no gain left at
   423.75 kHz, so VREF moved 12.9 to 15.1 mV through the sawtooth, and an RC
   filter outside the loop brings it to 6.9 to 7.8 mV. ``bg_loop`` needed
   nodesets, because a start-up that turns fully off leaves an all-off
   solution. On its own benches the bandgap starts in 4.96 to 7.22 us and
   peaks at 1.244 V at most.

4.13 Bandgap mismatch over its budget (open)
   Thirty samples of the hand-written bandgap give a VREF sigma of 6.90,
   6.42 and 7.45 mV at tt, ss_cold and ff_hot, against 6.5 mV. A pair of
   twice the area (200 by 4 um) gave 6.44, 5.89 and 7.05 mV. A pair of four
   times the area with a load mirror of four times the area gave 25.1 mV at
   ff_hot, because the second stage is a copy of the load and no longer
   matched it. The product keeps the first sizes, which the drawn core
   holds, and the row stays open with 6.42 mV at ss_cold as its best.

4.14 Loop bench on a transient operating point at ff_hot (open)
   At ff_hot and 1.6 V the operating point of ``bg_loop`` fails, and ngspice
   falls back to a transient one with VREF at 0.555 V, the 1e9 H loop break
   left open. The guard on VREF kept the margin from printing. The bench now
   also runs ``benches/op_check.py``, which voids the run on "Transient op
   started". At 3.5 V the same corner runs with VREF at 1.2016 V and 53.4
   degrees. The cause in the cell is not found yet. With the bandgap
   extracted the same happens at tt and 3.5 V (VREF 0.581 V, clean-clone CI
   of commit cbc6edc), while the other four cases run at 53.4 to 61.0
   degrees.

5 Controller and co-simulation
------------------------------

5.1 Reset low from time zero
   Icarus takes the input values at time zero before its processes run, so a
   reset that is low from the start is never seen as an edge, and the key was
   ignored. The co-simulation wrapper holds its reset input high for the first
   nanosecond, which turns such a reset into a real falling edge.

5.2 ``$isunknown`` on a concatenation
   Icarus returned 1 for a concatenation of known bits. The benches test for
   unknowns with an XOR reduction.

6 Benches
---------

6.1 Field bench run time
   The first field deck, with a 90 us ramp and a 75 us main run, ran at about
   13 s of CPU time per microsecond of carrier. The 216 npn13G2 instances of
   the bandgap and the co-simulated controller each cost about as much as the
   rest of the circuit. The ramp was cut to 45 us, starting at a quarter of
   the full EMF, and the main run to 58 us.

6.2 Sensitivity read during start-up
   A ramp of the EMF from zero gave a sensitivity of 2.57 V at tt, because
   the rail could only enter regulation once the bandgap and the regulator
   had started, by which time the EMF had risen further. The ramp now holds a
   third of the full EMF for 20 us, so that the circuit starts in dropout,
   and then ramps through the sensitivity point.

6.3 Measurements caught by their own tests
   The known-answer tests in ``tests/measures.py`` found four faults in the
   field deck: ``max()`` of two scalars is not a maximum in ngspice, vectors
   of the first run are gone after the second ``tran``, MOD was modulating
   during the sensitivity ramp, and the switch current read with ``@`` was a
   scalar, because OSDI devices do not save their currents. The stress figure
   now compares values one by one and carries the first run's value in a
   variable. MOD starts only in the second run. The switch current is read
   from the drop across a silicided strap in ``tf_rblock``.

6.4 Second field run voided
   The field deck ran two transients, the sensitivity ramp and the main run
   at twice the sensitivity EMF. Any second analysis in one ngspice session,
   with or without ``reset``, restarts the Icarus co-simulation with no
   ports, and sign-off voided every such run. The field bench is now the
   command ``benches/field.py``, which runs each transient as a deck of its
   own through the corner header and netlist that sign-off supplies.

6.5 Simulator traps
   A step on BGOKH from a behavioural source stopped with "timestep too
   small", so block benches ramp it. A current-sink load drove the rail below
   ground before start-up, so the loads switch on after start-up. The
   bandgap start-up transient needs ``reltol`` of 1e-3.

6.6 Time points doubled by the co-simulation
   ngspice lowers trtol from 7 to 1 as soon as a deck holds any XSPICE
   instance, and says so in its log ("Reducing trtol to 1 for xspice 'A'
   devices"). On the first 4 us of a field-on run at tt,
   with the trapezoidal method, the options tried gave the following
   times. They ran two to six at a time on the 8-core machine, so the
   times are rough, while the counts of time points do not depend on the
   load. The co-simulated controller stays, and every field deck sets
   ``xtrtol`` to 7, because the controller's events are breakpoints of
   their own.

   ======================================================  =======  ========  ========
   Controller                                              Time     Points    Rejected
   ======================================================  =======  ========  ========
   co-simulated, gear, trtol 1                             46.1 s   not read  not read
   co-simulated, trap, trtol 1                             26.4 s   3545      992
   synthesised netlist on kit cells (680 transistors)      32.8 s   1474      268
   outputs tied low, no XSPICE (reference only)            9.7 s    1386      218
   co-simulated, trap, ``set xtrtol=7``                    13.9 s   1447      244
   ======================================================  =======  ========  ========

   The synthesised netlist keeps the time points but costs 6.8 ms for each
   Newton iteration against 2.1 ms without it. ``.option trtol=7`` has no
   effect, since ngspice overrides it.

6.7 Sensitivity on a rising ramp
   A rising ramp reads the EMF at which the rail enters regulation, which
   includes the start-up of the bandgap and the regulator and lags the
   field. The bench now finds the point on two falling ramps, started
   after the rail has settled at 0.6 V of EMF. Each ramp decays
   exponentially, so that its relative rate is the same at every corner. The
   coarse ramp (25 us) places the fine one (120 us), which starts 15 %
   above the coarse point. A first attempt measured the lag from VRECT
   relaxing at the top of the fine ramp, but VRECT had settled within 4 us
   at ss_cold and ff_hot, and the three samples gave no exponential. An
   earlier hold of 14 us at 0.6 V ended before the rail had started. The
   lag is now taken from the points of the two ramps, which read low by
   the lag over the ramp's time constant, and the bench prints that bound.

6.8 Time step failure with the trapezoidal method
   After the regulator and ready-flag changes, the coarse field ramp at tt
   stopped with "timestep too small" in a group A npn13G2 of the bandgap at
   8.08 us. The same deck ran through with the gear method, and also with
   either of two unrelated small changes to the circuit, so the failure was
   a marginal step and not a fault of the circuit. The field decks now use
   gear, which took 46.1 s against 26.4 s for trap on the timing run of
   6.6 (both with trtol 1), so the field run is slower.


6.9 Time step failure in the burst with the hand-written bandgap
   In the clean-clone CI run of commit 10e8d31 the burst deck stopped at
   5.8 us at tt with "timestep too small" in a group A npn13G2 of the
   bandgap, and the field run was voided. The same deck cut at 9 us ran
   through with gmin at 1e-11 or with the trapezoidal method, and failed
   again with maxord 2. The burst deck now sets gmin to 1e-11. Like 6.8, this
   is a marginal step, and the deck was not run at every corner with it.

6.10 Rail read before it had settled
   With the load step of ``rail`` moved from 40 to 25 us, the rail read
   1.2024 V over 20 to 25 us at tt and 1.6 V against 1.2082 V over 35 to
   40 us, and err_mv fell from 8.22 to 7.65 mV. The rail still rises by
   several millivolts after 20 us. The window stays as it was, and only the
   largest time step is raised to 100 ns, which gives the 10 ns figures.

6.11 Tank damped by the gear method
   Gear damps an LC oscillation numerically, and the field decks run the
   13.56 MHz tank at a 2 ns or 4 ns step. On the antenna side alone at 0.3 V
   of EMF (tt, 7 kohm on VRECT), the antenna peak with gear was 1.845 V at
   a 4 ns step and 1.872 V at 2 ns, against 1.883 V at 0.5 ns, where the
   trapezoidal method gives 1.883 V from 2 ns down and 1.876 V at 4 ns. The
   coarse ramp with gear therefore read the sensitivity EMF 2.1 % high at
   tt (0.2834 V against 0.2776 V with trap), the fine one 2.2 % high, while
   the antenna peak at the point moved by 0.3 % only. Both field decks now
   use the trapezoidal method, which also cuts their time by 30 to 40 %.
   The ring in the field gap is no longer damped by gear either, and
   ``gap_ring_pct`` at tt rose from 18.0 to 22 to 24 %. At ss_cold the
   burst at the same EMF gave 46.3 % with trap against 29.5 % with gear.

6.12 Trapezoidal method stalled in the ramp deck at ss_cold
   With the trapezoidal method the ramp deck stopped at ss_cold with
   "timestep too small" in group A npn13G2 XQA1 of the bandgap at 8.08 us,
   during start-up, as in 6.8. The same deck with gmin at 1e-11, as in the
   burst deck since 6.9, ran through, and the ramp deck now sets it too.

6.13 Two ramp decks for one lag
   The coarse and the fine ramp each ran in a deck of its own, and each
   started the circuit at 0.6 V of EMF for 26 us before its ramp, so half
   of the ramp time went into two identical start-ups. Both ramps now run
   in one deck. A latch in the bench (CLK) trips when the rail is below
   1.15 V on the coarse ramp, brings the field back to 0.6 V for 3 us,
   drops it to 1.22 times the EMF at the trip and starts the fine ramp from
   there, so that the fine ramp starts about 9 % above the point, as
   before. At tt with gear in both versions, the point moved from 0.29829 V
   to 0.29839 V and the lag from 1.557 us to 1.574 us.

6.14 Truncation tolerance in the pad-fed benches
   ngspice lowers the truncation tolerance to 1 for the controller's XSPICE
   instances, and ``set xtrtol=7`` puts it back, which cut ``rail`` from
   17.5 to 13.1 s of CPU at tt with the same figures. In ``testmode`` at
   ff_hot and 2.5 V the same setting stopped on a time step in a group A
   npn of the extracted bandgap at 7.9 us, during start-up, and in ``rail``
   22 of the 180 mismatch samples stopped the same way. Two of those samples
   ran through with the lowered tolerance, with self-heating switched off in
   the extracted npn or not, so both decks keep ngspice's own value. Magic's
   extraction does not carry the schematic's ``selft=0``, which the fold
   now restores (6.18).

6.15 Device currents read as magnitudes
   The PSP model's ``ids`` is the magnitude of the channel current, whichever
   way it flows (a transient of one device with its drain swept through its
   source gives +95 uA and +103 uA either side, where the source current
   changes sign). Two kinds of figure rested on its sign. The bridge current
   of ``field_burst`` (row ``bridge_direction``) could never go negative,
   and the shunt current of ``limiter``, ``field_strong`` and the
   antenna-side decks, meant as each device's current from its own pin,
   also counted the return through the other device, about twice the shunt
   current. Each reading now takes its sign from the voltage across the
   device (the pin for the shunt, VBR against VRECT for the switch), and
   the stand-ins of the tests carry a reverse current that must not count.

6.16 Step check voided by another row's miss
   ``tools/step_check.py`` treated every non-zero exit of signoff sim as a
   failed run. Once ``testmode`` carried ``test_rail``, which then missed,
   every run exited 1 and the check compared nothing. It now reads the
   figures of a run that exits 1 unless signoff says a run gave no value,
   and its tests cover both cases.

6.17 Comparison read as a redirection
   In a ``.control`` block ``let ok = a > b`` writes the vector to a file
   named after the rest of the line, so the preset check of ``powerup``
   printed its figure with the preset gone. The deck uses ``gt``, and a
   stand-in with a lost preset must print nothing.

6.18 Extracted npn simulated with self-heating
   With the changes of 3.16, the modulated strong-field deck stopped on
   "timestep too small" in a group A npn13G2 of the extracted bandgap, at
   4.66 us at tt and 2.43 us at ff_hot, during start-up, after a NaN in
   the model's temperature limiting. Magic's extraction drops the
   schematic's ``selft=0`` (6.14), so every extracted npn ran with
   self-heating at currents below 0.1 uA. ``tools/fold.py`` now sets the
   option that every npn13G2 of the schematic carries on each extracted
   npn13g2, and the deck then runs through at the three corners.
   In the clean-clone CI of commit 8a3f107 one ``rail`` mismatch sample
   (ss_cold, 3.5 V, sample 20) still stopped in the same group at 27.6 us,
   and a signoff sim of the field bench had stopped the ramp deck at ff_hot
   at 2.8 us. Such a stop moves
   with small changes of the tolerances, so each fix was settled by runs at
   every corner. ``rail`` now takes an abstol of 0.1 pA, which runs all 186
   cases through with unchanged figures, where xtrtol 7 stopped 14 of them.
   The ramp deck keeps ngspice's own abstol instead of 0.1 nA and steps at
   most 3 ns instead of 4 ns (1.927, 1.861 and 1.989 V of sensitivity at tt,
   ss_cold and ff_hot, against 1.926 and 1.862 V at 4 ns at tt and
   ss_cold). An rshunt of 1 Tohm got the ramp deck through as well, but it
   moved the rail of a pad-fed run by 3 mV.

7 Drawn core
------------

7.1 Shorted single-segment resistor
   Both wires of a one-segment resistor landed at the same x, which joined
   CZ and CMP in tf_ldo_pass. The first end is now brought out to the left.

7.2 Resistor segments not merged in LVS
   The Metal1 joints started at the bottom end, so the first segment was
   shorted. The joints now start at the top end.

7.3 Well and thick-oxide spacing
   DRC NW.e1 failed where the well was drawn 0.5 um around the well ties
   inside thick oxide, which needs 0.62 um (now 0.7 um). TGO.e failed
   between rows, which are now 5 um apart.

7.4 Flattened npn refused
   The kit's npn13G2 cell failed nSDB.e once flattened, because KLayout's
   DRC finds the transistor by the cell's texts. The cell is now placed
   whole, by reference.

7.5 Resistor ring and pitch
   The resistor ring came too close to the heads of the longest segments
   (Sal.e, CntB.e, pSD.b) and left an LVS open, so it is now placed from the
   longest segment. Metal2 and Metal3 minimum area failed on single via
   pads, which were grown. pSD.b and EXTB.b failed for 1 um units at a
   1.4 um pitch, and the pitch is now the width plus 0.9 um.

7.6 Offset bench on a transient operating point
   In ``ea_offset`` a closed loop at ss_cold fell back to a transient
   operating point in 27 of 90 runs. A sweep of FB to the working gate
   level replaced it.

7.7 Track coupling in the regulator
   Extraction doubled the ``ldo_line`` error (15.5 to 32.6 mV at tt),
   through VCN beside VPB and GATE beside VSS and VDD. Shorter resistor
   segments and a new track order, with GATE beside VRECT and the cascode
   bias beside VSS, bring it to 26.3 mV.

7.8 VRECT coupling in the bandgap
   On a draft of the bandgap, the extracted VREF moved 247 mV through the
   VRECT sawtooth, because the VRECT track lay beside VREF and the start-up
   nets. A new track order, short contacts on long gates and rows standing
   at the channel side of their band bring it to 46 mV, against 7.5 mV on
   the schematic. About 31 fF remains between VRECT and a start-up node.

7.9 Extracted bandgap too slow for the whole-circuit benches
   With the three drawn cells extracted in every bench, one ``rail`` run at
   tt and 1.6 V took 6.4 minutes against 41 s on the schematic, on one
   core beside other runs. With only the bandgap extracted it took 4.3
   minutes, and with only the regulator cells 50 s. The extracted bandgap
   holds 160 rppd instances (each of the 40 units drawn as four series
   segments), 110 npn13G2 (the 38 dummies of the array are extracted as
   devices) and 1802 capacitors. A whole sign-off run with the rail's 180
   mismatch runs would take hours, so the whole-circuit benches stay on the
   schematic and the drawn cells are judged in their own configurations.
   Drawing each rppd unit as one segment and leaving the dummies out of the
   extraction were the next steps. Each unit is now one folded device
   (7.10), and the benches simulate the netlist that ``tools/fold.py`` makes
   from signoff's extraction, with the floating resistor bodies folded out.
   The dummies stay. ``make fold-check`` compares it with Magic's netlist
   (``doc/fold_check.rst``).

7.10 Folded reference resistor of the error amplifier
   Drawn as one rhigh with one bend, the reference resistor of ``tf_ldo_ea``
   made ``ea_offset`` read 1.032 mV sigma at ss_cold (30 samples), against
   0.985 mV with two straight segments. The bench is a DC sweep and no
   current flows in that resistor, so only the order in which the extracted
   cell draws its mismatch samples changed. The amplifier has no margin on
   this row, and the resistor stays two straight segments. The rppd units of
   the bandgap and the three resistors of the pass device are folded, and the
   bandgap now extracts as 40 rppd instead of 160.

7.11 VREF moved by the VRECT sawtooth through GATE (first try)
   With the units folded, ``bg_line`` on the extracted bandgap still gave
   44.0 mV at tt against 7.4 mV on the schematic. Removing groups of Magic's
   coupling capacitors from the netlist showed the cause. Without every
   capacitor from GATE to a net other than VRECT (39.7 fF, of which 23 fF to
   VSS) the excursion was 7.9 mV, without those from VRECT to other nets it
   hardly moved, and each femtofarad from GATE to a net that does not follow
   VRECT cost about 0.6 mV. GATE must follow VRECT, and such a capacitor draws
   a current that the loop must make up. A VRECT shield below the GATE track
   and a VSS shield below that removed 11 fF from GATE to VREFB and brought
   the excursion to 30.5 mV (direct ngspice run of signoff's tt deck).

7.12 GATE bus in the VRECT row (second try)
   The gates on GATE in the upper VRECT row were joined by a Metal3 bus inside
   the ring instead of one strap each to the channel, and the GATE track got
   Metal2 on VRECT below it. The excursion fell only to 27.4 mV at tt. Magic
   gives every metal edge over the well a share of its fringe to the
   substrate (about 0.02 fF per um of a Metal3 line, 0.01 on Metal1), and
   the 35 devices on GATE, each with its strap and via pads, still carried
   about 10 fF to VSS. Metal1 on VRECT under the bus took nothing off.

7.13 GATE devices grouped (third try, open)
   The devices on GATE were placed together where the two upper rows meet,
   which cut the GATE track from 481 to 34 um. Extracted, ``bg_line`` gave
   26.9, 24.5 and 29.2 mV at tt, ss_cold and ff_hot, against a limit of
   10 mV. GATE still holds 17 fF to VSS and 11 fF to other nets, and the
   wiring alone cannot bring that below the 3.5 fF that the row needs. The
   remedy lies in the circuit, where GATE must take such a load with a far
   smaller error, and the extracted bandgap misses bandgap_line until then.

7.14 Kick node discharging into AMP
   Extracted, ``bg_start`` peaked at 1.346 V at ff_hot and 3.5 V, against
   1.26 V allowed and 1.244 V at worst on the schematic. Removing groups of
   Magic's capacitors from signoff's ff_hot deck and running it directly
   pointed at the kick node ku. Without its capacitors the peak was
   1.270 V, and without those of GATE alone 1.344 V. ku runs from the kick
   switch in the upper band to its rppd unit in the lower band, about 45 fF
   of wire that sits near VRECT while the kick runs. When the kick ends the
   switch opens and that charge drains through the unit into AMP. Three
   tries:

   - A VSS shield track between STOPB and ku took its 18.8 fF to STOPB off
     and gave 1.331 V (kept, and ``bg_line`` fell from 26.8 to 24.9 mV at
     tt).
   - The unit placed on the VRECT side with the switch at AMP, as a PMOS on
     STOPB or an NMOS on START, let too little kick through. The reference
     was not settled 39 us after the ramp at ff_hot and 3.5 V or at ss_cold
     and 1.6 V.
   - More capacitance from GATE to VRECT raised the peak, to 1.39 V with
     1 pF added.

   The row stays open at 1.331 V. The kick must end without leaving its
   node's charge to AMP, which is a change to the start-up circuit.

7.15 GATE tracking by a larger capacitor (open)
   Two circuit changes were tried for 7.13, each on the extracted cell at tt.
   XCG grown from 0.3 to 1.35 pF gave 17.8 mV (4.3 mV on the schematic), but
   ``bg_start`` then took 18.6 us at ss_cold and peaked at 1.39 V at
   ff_hot, because the kick must pull the larger capacitor down. Grown to
   2.9 pF the plate covered core nets (VRECT to VCORE 7.5 fF, to STOPB
   14.5 fF) and the excursion rose to 30.0 mV. A PMOS capacitor of about
   0.9 pF from GATE to VRECT, which holds little charge until GATE is a
   threshold below VRECT, gave 18.6 mV and 13.7 us at ss_cold. With the
   capacitors from GATE to nets other than VRECT and those on STOPB both
   removed from the netlist the excursion is 4.7 mV, the schematic's figure,
   so these two couplings are the whole difference. The extracted bandgap
   misses ``bandgap_line`` at 24.9 mV (tt) with the shield of 7.14.


8 Modulator driver
------------------

The antenna side holds no drawn cell, so every figure of this section comes
from schematic netlists: the antenna-side decks through signoff sim, and the
MODH edges from a hand deck of the input buffer, shifter and driver into the
real modulator, limiter and blocking-switch loads at a fixed VRECT.

8.1 MODH edge from the test-gate shifter
   MODH was driven by XLSMOD, whose 0.5/2 um output pull-up is sized for
   the 0.3 pF of a test transmission gate. Within 20 ns of a rising edge
   MODH takes 0.68 pF at 1.6 V ss_cold and 0.96 pF at 3.5 V ff_hot, most of
   it the limiter's 1 pF feed-forward cut charged through XKD. With that load
   the shifter's output rose (10 to 90 %) in 423 ns at 1.6 V ss_cold, 323 ns
   at 2.0 V tt and 194 ns at 3.5 V ff_hot. ``tf_moddrv`` now drives MODH
   from the shifter's output, a NAND with RDYH and an inverter on VRECT,
   and the edges take 19.0 ns rising and 2.1 ns falling at 1.6 V ss_cold
   and 9.0 and 1.3 ns at 3.5 V ff_hot.

8.2 Switch current read without its sign
   The antenna deck averaged the ``ids`` of the blocking switch as the
   current from VBR into VRECT. The PSP model gives ``ids`` as the
   magnitude of the channel current whichever way it flows (54 and 57 uA
   for 50 mV either way on a lone device), so a reverse current read as a
   forward one. With the window opened at the MOD pin's rising edge the
   deck printed +12.4 uA at tt where the current was -12.4 uA. The deck now
   takes the sign from VBR minus VRECT. The field burst deck reads
   ``bridge_ua`` the same way, and the step deck's shunt current also takes
   ``ids`` as signed.

8.3 Reverse current before the switch opens (open)
   ``bridge_ua`` is -12.9, -12.6 and -15.2 uA at tt, ss_cold and ff_hot
   against -0.5 uA (with the hold of 8.5). The whole charge (-14.6 pC at tt
   before 8.5) flows in the first 10 ns after the MOD pin's edge, before
   the input buffer, the shifter, the driver and the gate logic of
   ``tf_rblock`` have opened the switch. It is the reverse part of the
   carrier cycle in progress, which the closed switch carries in every
   cycle, and the switch carries nothing once open. Two tries:

   - A driver with XOP of 4 um and its first stage doubled gave -11.75 uA.
   - A 60 ns RC delay on MODH inside ``tf_rblock`` kept the switch closed
     while the pins dipped and gave -52 uA.

   - A comparator ratio of 17/16 instead of 9/8 in ``tf_rblock`` gave
     -12.9 uA at tt (-13.2 uA before).

   A record of the switch current at tt (antenna side at 2 E_s, MOD low)
   shows why. In steady conduction the closed switch carries pulses of
   about +3.5 mA and -2 mA in every carrier cycle, 43 pC forward and 26 pC
   back, 232 uA net. The window from the MOD pin's edge takes the last 10 ns
   of such a reverse pulse, 15.6 pC, and the switch carries 0.0004 pC for
   the rest of the half-period. The figure therefore depends on the carrier
   phase at the MOD edge: in the whole circuit (clean-clone CI of commit
   c3aa6db) it is +1.59 uA at tt, +14.7 uA at ff_hot and -8.82 uA at
   ss_cold, the last a miss of row ``bridge_direction``. The reverse half of each cycle is a loss of the
   bridge in steady conduction, not of modulation, and is left open.

8.4 VBR peak at the rising MOD edge (open)
   In the 10 mA field the instantaneous VBR peaks at 3.86 V at ss_cold
   (3.64 V with the ideal MODH source), 3.49 V at tt (3.28 V) and 3.13 V at
   ff_hot (2.90 V). MODH opens the switch within about 10 ns, before the
   modulator has dipped the next pin peak, and the open VBR follows that
   peak for one half-period. Even before the edge, with the switch closed,
   VBR peaks at 3.51 V at ss_cold. The 60 ns delay of 8.3 gave 3.52 V at
   ss_cold but reverses the bridge current, the stronger driver gave
   3.83 V, and the shorter hold of 8.5 gives 3.79 V (3.42 V at tt, 3.07 V at
   ff_hot). The row is open at ss_cold.
   With the shunt current counted from each pin alone (6.15) the 10 mA field
   is 5.34, 5.51 and 5.17 V of EMF instead of 3.46 to 3.97 V, and the peak is
   3.59, 3.94 and 3.26 V at tt, ss_cold and ff_hot. Two further tries at
   ss_cold, a blocking switch of twice the width and a feed-forward device
   of three times the width, gave 3.96 and 3.95 V. The row is open at tt
   and ss_cold.

8.5 VRECT drained after the falling MOD edge
   At ff_hot in the 10 mA field VRECT fell to 1.33 V (1.36 V as a carrier
   mean, 1.54 V with the ideal MODH source). When MOD fell the switch
   closed while the pins were still dipped, the gain stage raised the held
   drive as VBR jumped back, and the shunt then sank C_store through the
   closed switch for the 0.5 us of the hold release. The release is now
   about 0.13 us (XHC 0.1 pF instead of 0.4 pF), and the lowest VRECT is
   2.20, 2.54 and 1.82 V at tt, ss_cold and ff_hot. The plan gives the
   release as about 0.5 us, so the shorter one is a change to the plan.

8.6 Field step peak read instantaneously (open)
   Read as an instantaneous peak instead of a carrier mean, VBR on the
   field step to the 10 mA field reaches 3.99, 4.26 and 3.60 V at tt,
   ss_cold and ff_hot, against 3.5 V. The same figures come with the ideal
   MODH source, since MOD is low during the step, so the cause lies in the
   limiter's response to the step.
   In the true 10 mA field (6.15) the peaks are 4.09, 4.32 and 3.75 V, while
   VRECT stays at 3.16, 3.47 and 2.87 V. VBR follows the pin peak through the
   bridge before the shunt has taken the step. Three tries at ss_cold: a
   blocking switch of twice the width (4.23 V), a feed-forward device of
   three times the width (4.33 V) and both (4.25 V). The row is open at the
   three corners, and a faster shunt response to the first cycles of a step
   is the remaining fix.
