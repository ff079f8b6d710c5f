Design review of MUSTH
======================

The plan was reviewed before design work by reading and hand calculation against the specification and the limits. Each finding below changed the plan. The table keeps the failing case, its severity, the fix, and the test or run that covers it with its result. Results name the run that gave them: the whole run is ``signoff run signoff/musth.toml`` on the schematic netlists, whose figures are in ``build/signoff/musth/spec/table.md`` after the run.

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
     - not built yet. The model bench is open in signoff/pending. A run at a 5 ps step and reltol = 1e-5 showed that the transistor spurs are not the integration's (design notes).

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
     - not built yet, because the core is not drawn. Open in signoff/pending.
   * - 2
     - Nothing checked that the followers' current sources stay saturated at 1.7 V, ss, -40 C, at full scale with the trim at its ends.
     - The hold bench measures each source's Vsd minus Vdsat in track and hold, with full-scale inputs of both signs at codes 0, 32 and 63. Row source_margin holds it at 100 mV at every corner.
     - 152 mV at ss_cold, the worst corner.
   * - 3
     - Offset after trim was checked only on typical-process parts.
     - Row offset_trimmed_process runs the ten samples at ss_cold, tt and ff_hot, each trimmed at 1.8 V and 27 C and then held over 1.7 to 1.9 V and -40 to 85 C.
     - worst 0.532 mV, at ss_cold.
