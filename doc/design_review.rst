Design review of MUSTH
======================

The plan was reviewed before design work by reading and hand calculation against the specification and the limits. Each finding below changed the plan. The table keeps the failing case, its severity, the fix, and the test or run that covers it with its result. Results name the run that gave them. The results of the first two tables come from the first cut's whole run, ``signoff run signoff/musth.toml`` on the schematic netlists. The later tables quote the whole run of the README, in which every bench simulates the extracted core, and whose figures are in ``build/signoff/musth/spec/table.md`` after the run.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - 1
     - Track bandwidth cannot be seen at the outputs, because in track S2 holds the follower gates at vrst. A track .noise run at the outputs would also read only part of the kT/C term.
     - serious
     - The trackbw bench measures held samples of nine coherent tones up to 1.59 GHz against a 3.75 MHz tone and interpolates the -3 dB frequency. The track noise run reads the hold capacitors' charge variable.
     - trackbw bench at every corner, 615.5 MHz at ss_hot and 1345.4 MHz at the fastest corner. ``tests/test_bandwidth.py`` checks the interpolation against one-pole answers.
   * - 2
     - S3's thermal noise reaches the outputs through the followers' band and was under-counted. With the current source and the DAC the total reached 200 to 205 uV at ff, 85 C.
     - serious
     - R(S3) at most 25 ohm at 85 C (W = 60). Output capacitor on each follower, raised from the planned 0.25 pF to 0.5 pF after the first noise runs. The noise bench runs the whole macro with the DAC at mid code.
     - noise bench at every corner at 85 C with contributions by block printed. Worst 191.1 uV at ff_cold and ff_hot, S3 about 32 uV of it.
   * - 3
     - As trk falls at ff, -40 C, 1.9 V with 0.8 V at the input, the bootstrap's top-plate devices can see over 1.95 V.
     - serious
     - Top plate minus gate held below 1.95 V by sizing the pull-downs with M12. The stress bench then found four more faults at the trk edges, fixed as the design notes describe.
     - stress bench at every corner with a full-scale input on each side at falling edges, worst device and instant printed. Worst 1.948 V at ff_cold. The crossing at ss, -40 C, 1.9 V gives 1.952 V and is listed in signoff/pending.
   * - 4
     - A sign-only trim search stops up to one LSB away, and the offset budget had no margin.
     - serious
     - The search ends with a neighbour check. Untrimmed sigma at most 1.5 mV (follower W L = 120 um2). Budget 0.45 + 0.55 + 0.2 mV plus 0.3 mV margin.
     - trim bench, ten mismatch samples at ss_cold, tt and ff_hot: worst 0.532 mV after trim. ``tests/test_trim.py`` runs the search on known monotonic tables of both senses.
   * - 5
     - The trim row could take most of CI's 30 minutes.
     - serious
     - One ngspice process per sample, three clock cycles a step from the operating point, 15 transient runs a sample.
     - 26 to 38 s of CPU per trim sample in the CI run, which took 3 min 58 s on 8 cores (README).
   * - 6
     - The held common mode is not vrst, and the low side could reach 0 V at ff, 85 C, where S2 leaks.
     - moderate
     - vrst 0.45 V, and the lowest held right plate is a row of its own (right_plate, at least 0.15 V).
     - hold bench at every corner: lowest right plate 0.312 V at ss_cold. The held common mode sits about 0.09 V above vrst, not below it, because S3's channel charge moves it up.
   * - 7
     - The 3 ohm budget on S1's total change cannot be met at 60 ohm and names the wrong quantity.
     - moderate
     - Even part at most 3 ohm, total change at most 15 ohm.
     - bootswitch block bench (design notes): even part under 0.1 ohm and change 1.3 to 6.5 ohm at four corners.
   * - 8
     - The .noise operating points are not the circuit's states: the bootstrapped gate and the held plates have no DC path.
     - moderate
     - Gates (in track) and plates (in hold) are set by sources through 1 kH. The bench fails unless the operating point's gate voltage and R(S1) agree with a transient of the same bench within 2%.
     - noise bench: gate 2.123 V and R(S1) 51.21 ohm in both at typical, 85 C. ``tests/test_noise.py`` checks that a 2.5% disagreement fails.
   * - 9
     - The model's SFDR would be compared with a different measurement.
     - moderate
     - The model is compared under the transistor bench's conditions, with a floor run at -20 dBFS.
     - model bench at tt, which runs the sfdr bench's deck beside its block runs. Model 88.44 dBc against 87.63 dBc on the transistors, 0.81 dB apart (row model_sfdr). The run at -20 dBFS puts the transistors' largest spur 36.8 dB under the third harmonic compared at -1 dBFS (design notes, Model).

Cases from the second review
----------------------------

Three more cases were found by reading the plan and the specification. Each held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Case
     - Fix
     - Test or run and result
   * - 1
     - SFDR, track bandwidth and noise are bound to the extracted core, but the plan judged them only in a configuration of kind models with a schematic core.
     - A configuration of kind analog for musth_core that runs the sfdr, trackbw and noise benches with the extracted core inside the macro, at every corner.
     - Every bench of signoff/musth.toml simulates the extracted core inside the macro (the core's [[cell]] entry with capacitance extraction), and signoff/musth_core.toml judges the drawn core alone with DRC, LVS and its held gain.
   * - 2
     - Nothing checked that the followers' current sources stay saturated at 1.7 V, ss, -40 C, at full scale with the trim at its ends.
     - The hold bench measures each source's Vsd minus Vdsat in track and hold, with full-scale inputs of both signs at codes 0, 32 and 63. Row source_margin holds it at 100 mV at every corner.
     - 152 mV at ss_cold, the worst corner.
   * - 3
     - Offset after trim was checked only on typical-process parts.
     - Row offset_trimmed_process runs the ten samples at ss_cold, tt and ff_hot, each trimmed at 1.8 V and 27 C and then held over 1.7 to 1.9 V and -40 to 85 C.
     - worst 0.532 mV, at ss_cold.

Repairs from the review of the first cut
----------------------------------------

The first cut met every transistor row on schematics at the five corners. A review of it, before the core was drawn, found the cases below, each measured on that design.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - 1
     - Device voltage at the crossing ss, -40 C, 1.9 V: 1.9524 V on M1 and M2 of both clock doublers at the trk rising edge and on the clock generator's trke_late inverter. The doubler's pumped nodes swung a whole supply above vdd, and 36 to 40 ps trk edges kicked the small nodes.
     - serious
     - A 12.5 fF divider on each pumped node brings the pump step to 0.75 vdd. The trk and hld output stages of the clock generator drive slower, set edges (trk 48 to 67 ps, hld 82 to 96 ps at ff), with the gaps re-budgeted. On the extracted core the bootstrap's tracks were reordered against clock coupling, p got a short track beside a vss shield, Cp grew to 35 fF, and a weaker trkb pull-down keeps the S1 gate held while p falls. The patch capacitors on trkb, release and p could not be dropped (design notes). Row stress_crossing holds the stress bench at 1.7 and 1.9 V at every corner.
     - Rows stress and stress_crossing are met on the extracted core, worst 1.9457 V at ff_cold and 1.9459 V at ss, -40 C, 1.9 V, in the sign-off run of the README. The aim of 30 mV of margin (1.92 V) was not reached. About a dozen clock-generator devices sit at 1.940 to 1.947 V, from the overlap charge of each stage as its input switches, and the gap budget leaves room to slow the stages by about 10%, not the factor of two that halving it would need (design notes, "Margin at the supply crossings").
   * - 2
     - Nothing showed that the bias block's two loops (the flipped voltage follower on vrst and the servo on its gate) are stable. A hand estimate gave about 40 degrees of phase margin in hold.
     - serious
     - The stability bench steps the load current of vrst by 1 uA and the servo's output by 0.2 uA, with the clock held in track and in hold, and ``musth/stability.py`` reads the overshoot. No change to the loops was needed.
     - Row stability (at most 20%) at every corner: worst 11.3% on the schematic core and 12.5% on the extracted core, at ff_cold in track. ``tests/test_stability.py`` checks damped sines of known ratio of both signs, an overdamped step and garbled records.
   * - 3
     - Eight kit MIM capacitors in musth_core and bootswitch stood for wiring. Against a drawn core LVS fails by eight capacitors, or the extraction counts the wiring twice.
     - serious
     - Removed from the core's cells. The extraction supplies the wiring. The cells that stay schematic keep their wire loads.
     - ``signoff run signoff/musth_core.toml``: LVS match.
   * - 4
     - The noise and hold benches reached into the core by schematic names, which do not exist in a flat extracted netlist. An inductor on the missing node ``xs1p.gate`` forced a new node, and the 2% gate check passed on it.
     - serious
     - The S1 gate is a port of the bootstrap, so the core names it gatep and gaten, and the layout labels both gates and the four plates. The noise bench reads R(S1) from a probe current of 100 uA into one left plate and out of the other, in the transient and in an operating point of its own. The hold bench reads the current sources' saturation voltage from bench replicas at the same terminal voltages. The stress scan counts the core's devices and fails when it finds none.
     - The noise bench with its inductor moved back to ``xdut.xcore.xs1p.gate`` fails (gate_p_op 1.592 V against gate_p_tran 2.162 V at tt, 85 C). On the schematic the transient and operating point give 56.18 ohm for R(S1). ``tests/test_noise.py`` and ``tests/test_stress.py`` check the failures.
   * - 5
     - Trim range was 20.47 mV at ss_cold against 20 mV, and the noise 191.1 uV against 200 uV at ff, 85 C.
     - moderate
     - Trim DAC unit raised from 1.6 to 1.8 uA, a full scale of 113.4 uA. Its sinks became 0.9/3 um per unit, which halves their gm and their noise. The reset servo was sized for mismatch, since the trim rows' samples and the hold bench's margin rest on vrst.
     - In the sign-off run of the README: trim range 24.11 mV at ss_cold, 23.48 mV on ten mismatch samples there (row trim_range_mismatch), noise 173.4 uV at ff_cold, 85 C on the extracted core, offset after trim at most 0.70 mV, current-source margin on ten samples at least 129.5 mV (row source_margin_mismatch).

Review of the core's layout plan
--------------------------------

Before drawing, the layout plan (doc/layout.md) was read against the specification and the as-built circuits by a reviewer with no part in the design, who reported only faults shown with a failing case. Each was fixed in the plan before the script was written.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - 1
     - vdd only along the top edge and vss only along the bottom: the n-side current source would draw 430 uA through about 6 ohm of strap, 2.7 mV of source-gate voltage, about 4 mV of systematic offset and 0.8 mV of drift after trim, which a C-only extraction cannot see. The plan's shared vdd n-well for both current sources could not be drawn.
     - moderate
     - Mirrored supplies: a vdd rail against each half's current source, vss along the axis between the followers, one n-well for each current source.
     - doc/layout.md, as drawn. Not measurable in sign-off, which extracts C only.
   * - 2
     - The right node had no margin against its 60 fF budget: about 43 fF in the schematic and about 17 fF of planned wiring.
     - minor
     - rightp on metal4 over its own leftp bus, S2 and the follower gate at the row's end.
     - The extraction gives rightp 88 fF to leftp (in parallel with the hold capacitor), 13.8 fF to voutn and 30 fF to other nets, 13 fF over the budget. SFDR on the extracted core is 75.6 dBc at ss_cold. Open in the design notes.
   * - 3
     - The plate buses of the two halves differed by one capacitor pitch.
     - minor
     - The halves are one drawn cell placed twice, mirrored, and the shorter buses carry stubs.
     - layout/musth_core.tcl
   * - 4
     - The schematic had one hold capacitor per side against four drawn units, 1.5% less capacitance.
     - minor
     - Four units per side in musth_core.spice.
     - LVS match.
   * - 5
     - The end dummies' vss connection had to cross a plate bus.
     - minor
     - Both dummies reach vss along the axis.
     - LVS match.

Review of the blocks' layout plans
----------------------------------

Before the clock generator, trim DAC and bias block were drawn, their layout plans were read against the as-built circuits, the specification and the drawn core by a reviewer with no part in the design, who reported only faults shown with a failing case, worked by hand, in short ngspice runs of the schematics or in small netgen runs. Each finding was taken into the plan before its block was drawn, except the first, which did not hold.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - 1
     - Clock generator: eight MIM loads are 1.3 to 1.9 um a side, and the kit's capacitor generator draws nothing under 2 um by default, so LVS would fail on eight devices. With the loads at 2 um the gap from hld falling to trk rising grew from 0.552 to 0.650 ns at ss, -40 C, 1.7 V.
     - serious
     - The finding does not hold as stated. The generator takes ``wmin`` and ``lmin``, and the design rules allow 1 um, so the script draws the small loads at their sizes.
     - ``signoff run signoff/clkgen.toml``: DRC clean and LVS match with MIM loads from 1.5 um.
   * - 2
     - Clock generator: the coupling rule named only six resting nodes and four edges. It left out trke_drive, the worst device of the stress row at three corners, where 3.5 fF from hld gives 1.953 V at ff, -40 C, 1.9 V. 2 fF from trk_stage2 lifts hold_return1 to 1.970 V.
     - serious
     - The rule holds for every node. No two nets of the channel run side by side, each lane has a vss shield or an empty lane on each side, and trke_drive reaches the trk NAND without passing the hld driver. The coupling terms of the extraction are read, not the node totals.
     - Extraction: the largest coupling between nets of different stages is 0.81 fF (clk to clock3), and trke_drive takes 0.24 fF from hld. The stress rows on the drawn block: 1.9482 V at ss, -40 C, 1.9 V (doc/layout.md).
   * - 3
     - Clock generator: the plan listed 15 MIM loads against 12 in the schematic, and two multi-finger devices against four. A one-finger drawing of a 10 um device would pass LVS and simulate another bin.
     - minor
     - The device list comes from circuits/clkgen.spice, with every multi-finger device at its nf.
     - LVS match, 48 devices and 6 ports.
   * - 4
     - Trim DAC: the plan gave each column its own foot, while the schematic repeated each instance on one foot per bit, which netgen merges into one device. A two-segment test gave 4 devices against 2.
     - moderate
     - The schematic names each column's foot (foot5a to foot5d and so on).
     - ``signoff run signoff/trimdac.toml``: LVS match.
   * - 5
     - Trim DAC: the end dummies were not in the schematic, and netgen counts them. A dummy gate on vbn would also add about 45 fF to vbn, whose charging sets the start-up.
     - minor
     - Both dummies have every terminal on vss and are written into the schematic.
     - LVS match. Start-up is 4 cycles at ss_hot and ff_hot with the DAC drawn, as before.
   * - 6
     - Bias block: the divider's end-dummy resistors were not in the schematic.
     - minor
     - Both dummy segments are written into the schematic at their drawn length of 21.5 um, with both ends and the body on vss. The divider is 9 and 11 segments of 21.5 um, a tap of 0.550 against 0.5512.
     - ``signoff run signoff/bias.toml``: LVS match (signoff drops shorted dummies in its own compare, so the listing changes nothing there), and vrst 0.436 to 0.464 V over the corners against 0.40 to 0.50 V.

Cases found on the drawn macro
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run and result
   * - 1
     - The 50 ps step missed a 7.5 ps kick. Mtrk2n saw 1.9533 V at ss, -40 C, 1.9 V.
     - serious
     - 17 fF on trk_stage2, Chold_stack 2.6 um.
     - stress_resolved rows at 2.5 ps, 1.9493 V worst.
   * - 2
     - Pin tables gave clk's edge as a bench condition and the output common mode as 1.0 V at all corners.
     - minor
     - 100 ps edges made a condition of use, common mode 1.07 V typical with its corner trend.
     - Documents only.
