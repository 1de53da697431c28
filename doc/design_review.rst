Design review
=============

The plan was reviewed before any design work, by reading it against the specification and the locked table, a second reading added one case (R13), a second round after the first lane (R14 to R18) reviewed framing on two dies, the front end in use, the training table and the cost of CI, and a third round before the drawn block (R19 to R24) took the project's clean-clone measurements and 64 random retrains of the model with a reading of the changed plan. Each finding is kept here with its failing case, its severity, the fix, and the test or run that covers it. A finding whose part is not built yet says so, and its row or part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run, and status
   * - R1
     - high
     - Without the clock path in the model, the delay from a bench phase through the mux and the clock generator (several steps, and different at each corner) puts the lane at the model's code 2 to 6 steps off centre.
     - The model places every window from a table of the 16 codes' ``int`` and ``smp`` edges, measured at the corner with the whole receiver as load.
     - The characterisation's clock run (``scripts/characterise.py``) measures the table at the corner for the ``model`` and ``lane`` benches, and ``model_agreement`` compares the model's margin with the lane's. The ±2-code sweep is not built yet (a make target with the datasheet).
   * - R2
     - high
     - PRBS7's period of 127 shares no factor with 16, so a self-synchronising checker passes at every slip and training would pass misframed.
     - Framing compares each wire's words with the sent words at a fixed word delay and searches only the bit slip.
     - Logic bench case ``far-bit-offsets``: the far generator at each of 16 bit offsets, delivered words against sent words bit for bit.
   * - R3
     - high
     - Latency jumped by a word across retrains when the sync outcome or the acquired code moved the last bit across a nibble boundary (26.1 ns against 25 ns).
     - Slip is done in ``letnull_clkgen``, whose divider swallows one selected-clock cycle (2 UI) per ``slip`` pulse; the word-clock divider is never reset by a retrain.
     - ``tests/test_clkgen.py`` checks that a pulse swallows one cycle. The ``model`` bench prints ``latency_spread_ui`` over 16 retrains across drift, both sync outcomes and far-die resets at each divider phase, and the logic bench has a retrain case.
   * - R4
     - high
     - Searches counted decisions made under the previous code, since a decision reaches the word register 2 to 3 words after a code change.
     - Every search step waits 4 words before it counts, which cover the loop latency and the trim gates' settling; the searches run in parallel.
     - Logic bench case ``offsets`` (−37, 0, +4 and +37 LSB, every code within 1 LSB), and the search unit bench in ``tb/``.
   * - R5
     - high
     - A floating integrator tail keeps charge from a one, and the next zero loses about 0.23 V0 at ss_hot, so full zeros get flagged.
     - The tail current now flows all the time and is dumped to vdd outside the window, so the tail keeps its working point; the drains are shorted outside the window.
     - ``tests/test_integrator.py`` runs all eight 3-bit histories in both halves, with transitions just before and after the window, at the three corners, against the hand-over budget.
   * - R6
     - high
     - An update-rate run offset from a trained code that rests anywhere in the dead zone leaves a third of cases with no updates.
     - The two phase-detector runs place the data 1.5 steps late and 1.5 steps early of the window centre measured in the main run.
     - ``pd_update_rate`` and ``pd_direction`` at every corner, in the lane bench, with the phase-detector runs at ``trtol=1`` on the receiver alone, replaying the main run's pads and selected clock. Met on the schematic half at every corner; on the drawn half both rows miss at tt and ss_hot in the clean-clone run on dd287f4 (0.197, 0.173 and 0.488 updates a bit, 92.0, 86.4 and 100 % right at tt, ss_hot and ff_cold; ``signoff/pending``).
   * - R7
     - medium
     - A 63-step DAC cannot hold an LSB of 8 mV and a range of ±360 mV over the spread of gm with temperature, and a cold-trained Vref sits near 1.12 V0 when hot.
     - Sign and 7-bit magnitude, LSB at most 4 mV at tt and range at least ±1.25·V0 in use; a held code keeps its ratio to V0 within ±10 % over temperature.
     - ``tests/test_thresholds.py`` measures step and range in use (at most 4 mV a code at tt, range at least 1.25·V0 at every corner). On the held-code bench (the receiver on a driven pad, V0 from its full bits, tt) a code's threshold stays within 4.5 % of its mean from −40 to 125 °C and 1.71 to 1.89 V, and ``tests/test_heldvref.py`` holds codes trained at −40 °C and 1.89 V at 125 °C and 1.71 V. The model's cold-trained, hot-run target is not built yet.
   * - R8
     - medium
     - A 7-step SAR always ends in time, so an offset beyond the trim range could never time out.
     - A verify step holds the final code and waits for toggling against one LSB beyond, toward the other decision; a sampler beyond range never toggles and times out.
     - ``cal_fail_flagged`` and ``cal_fail_others`` from the ``model`` bench (1 and 0 at every corner), the logic bench's calibration case at 1.2 and 0.98 of the range, and the search unit bench's cases at ±0 and ±127.
   * - R9
     - medium
     - Loading the phase counter changed several Gray bits at once, so the mux could jump and make a runt that the divider counts.
     - A load sets a target that the counter walks one Gray step per blanking interval, and the mux changes a select bit only while both adjacent phases are low.
     - The ``phasemux`` bench steps through every code both ways with both wraps and counts runts and missing or extra edges. The logic bench's frozen case checks that every successive code differs in one bit, and the Gray counter unit bench checks the wrap.
   * - R10
     - medium
     - Calibrating with the input tied to the reference trims the integrator's own offset into the samplers, and copied codes carry one sampler's residual to the others.
     - Offset calibration integrates with the outputs equalised (``equ``); each error sampler gets its own level search, and the data sampler is centred between the one and zero levels.
     - The ``offset`` bench trims a receiver half over 20 mismatch samples with the outputs equalised, by the logic's own search and verify, and measures each sampler in use (met at the three corners on the schematic half, at most 5.8 mV, since the sign and magnitude became one offset-binary code and the bench runs at ``trtol=1``; the earlier ff_cold miss at 19.2 mV was the bench's step control). On the drawn half only 3 of 60 runs give a figure in the clean-clone run on dd287f4, because the drawn sampler resolves after the deck reads it (``signoff/pending``). The model case at ss_hot with +12 mV residuals is not built yet.
   * - R11
     - medium
     - The flow's cell count was about 19,000, which would take CI past its 30-minute aim.
     - Slip in the divider removes three barrel shifters; budget 15,000 cells and up to 25 minutes, started first.
     - The logic synthesises to about 35,000 cells today (Yosys, sky130hd), over budget; the ``flow`` bench is not built yet.
   * - R12
     - low
     - With a window shorter than the UI, Vref = 0.75·V0 leaves a dead zone of ±1.24 steps, so two codes can rest in it.
     - Vref is set from V0 by a register ratio, 0.80 by default, clamped to [0.75·V0, Vmin − 1 LSB].
     - The logic sets Vref so. The model's replay sweep of the dead zone is not built yet (a make target with the datasheet).
   * - R13
     - high
     - On a real link each die has its own logic. A far die leaving reset three words late puts the near reference 48 bits away, and the near word-clock divider can start on any of eight cycles, which can put its edge on the capture point. One logic instance feeding both ends hides both.
     - The far die sends a marker word (eight ones, eight zeros) every 64 words during training; the near word-clock divider is aligned to it and each wire frames on it. The model runs two dies with independent resets and divider phases.
     - Logic bench case ``two-dies`` (far die 3 words late, each of the 8 divider starts), and the Icarus two-die bench in ``tb/``.
   * - R14
     - high
     - Alignment on wire 0's marker came before ``sync``, but the clock generator holds ``div`` low until ``sync``, so no words arrived and every training timed out.
     - ``sync`` first, then the offset search and verify, then alignment, then ``sync`` again at a fixed point of the aligned word clock.
     - Logic bench case ``silent-until-sync``, whose deserialiser model delivers nothing until ``sync``.
   * - R15
     - high
     - With an offset beyond range on wire 0's data sampler the marker never reads on wire 0, alignment there times out and all 16 wires fail.
     - Alignment runs after verify on the lowest wire whose fail bit is clear and moves to the next clear wire on a time-out.
     - The ``model`` bench's calibration runs place the offset on wire 0's half-A data sampler, once at each sign, so that a trim range pushed off centre either way clears the flag: ``cal_fail_flagged`` 1 and ``cal_fail_others`` 0 at every corner.
   * - R16
     - high
     - A far-die reset during operation moves the far word boundary by 2k UI; with alignment only after the first reset some k leave no wire able to frame and others move latency by 6 to 10 UI.
     - Alignment runs at every training, retrains included, and retries on a time-out.
     - The ``model`` bench resets the far die at each of its 8 divider phases and retrains, and ``latency_spread_ui`` covers those runs: 2.0 UI at every corner, on the limit. Two centring slips after each ``sync`` keep both sync outcomes in one capture window; without them the spread was 6 UI.
   * - R17
     - medium
     - One code sets both trim and Vref; with a range of exactly ±V0 a sampler with −25 mV of offset at ff_cold tops out below 0.75·V0 and the clamp cannot see it.
     - Range in use at least ±1.25·V0 at every corner, and a level search that ends at full scale fails its wire.
     - ``tests/test_thresholds.py`` measures the range in use at the three corners (1.49·V0 at ff_cold, the narrowest, on the offset-binary trim). The model case with ±25 mV offsets at ff_cold is not built yet.
   * - R18
     - medium
     - The CI cost table left out the drawn block's configuration and the model-moving fault.
     - CI is budgeted in CPU minutes, at most 180, and the README records each clean-clone run's wall and CPU minutes.
     - ``.ci/run`` prints its wall and CPU minutes, and the README records them.
   * - R19
     - high
     - Latency was judged on the first training only. Every training restarts ``div`` with a two-way ``sync`` outcome, the alignment read the marker through it, and the later outcome took one swallow less, so 64 random retrains gave two latencies 2 UI apart at tt (22.79 and 24.04 ns) and three on the logic bench's nominal table (21.51, 22.76 and 24.01 ns).
     - The alignment adds the marker's position to the whole cycles between the newest nibble load and the capture edge, which ``letnull_capture`` reads with a second capture on the falling edge, so their sum, the marker's age at the capture edge, follows only the far-to-near timing. Every training aligns at the phase code of the first, and the target age is the earliest that keeps the loads clear of the capture edge (2 bits, at least 1.57 ns of capture margin on every table).
     - The ``model`` bench runs the first training and 64 seeded retrains (drift within ±120 ps, random sync outcomes, a far-die reset at a random divider phase before every fourth) at every corner and prints the worst latency and the spread over all 65. The logic bench's retrain case runs the same sweep on the nominal table and fails on a spread over 2 UI. Clean-clone run on the extracted half: 19.01, 19.09 and 18.95 ns at tt, ss_hot and ff_cold, 0 UI at every corner; 17.76 ns and 0 UI on the nominal table.
   * - R20
     - high
     - CI cost 279 CPU minutes before the drawn block and the flow, so a 2-core machine could not finish inside 120 minutes.
     - Each part has a CPU budget. The offset bench replays the logic's search on a threshold curve taken from a few codes and measures the residual on transistors at the final codes; the characterisation takes both halves' thresholds at three codes in one run; the lane's main run and the tests take larger time steps where edge times moved by under a picosecond; the phase mux bench drops its breakpoints.
     - ``.ci/run`` prints its wall and CPU minutes, and the README records them: 32 wall and 131.7 CPU minutes in the last clean-clone run, on 99e9dda, with the tests and the model bench over their rows, and 246 to 253 CPU minutes for the release before. The characterisation, which runs nine times, took 4.5 to 6.3 CPU minutes in that run (7 to 16 in the release before) against about 3; it stands in ``signoff/pending`` under ``ci-cost``.
   * - R21
     - medium
     - Ones left the far pad 37 to 51 ps wider than zeros, which the phase detector read as a timing offset, and one tuned width met 15 ps at the three corners only by a picosecond.
     - Separate predrivers for the output PMOS and NMOS, each turning its device off before the other turns on, and a 1.4 times wider input stage and taper: −5.9, −2.8 and +0.8 ps at tt, ss_hot and ff_cold, −8.2 to +4.7 ps at the crossed corners.
     - ``tests/test_driver.py`` at tt, ss_hot and ff_cold on the pad-edge deck (24 bits and their complement), and the driver's rows in ``doc/crossed_corners.rst``.
   * - R22
     - high
     - Once the half is drawn its extraction stands in for the integrator and samplers, so the model-moving fault in the sampler's schematic would be lost, and scripts that included the schematic half would never reach the drawn block.
     - The ladders moved into ``letnull_trimdac``, which stays schematic, and the fault is an unequal pull-up on one of its ladders (``trim_pullup_high``). The characterisation, lane and offset benches include the schematic half only where the sign-off netlist lacks one, and ``signoff/letnull.toml`` lists the drawn half with its layout and ``parasitics = "c"``.
     - The fault rows of ``signoff/letnull.toml`` (``trim_pullup_high`` caught at every corner in the clean-clone run); ``model_agreement`` on the extracted half, 5.7, 1.1 and 1.7 % at tt, ss_hot and ff_cold in the clean-clone run on dd287f4; ``tests/test_sampler.py`` held the thresholds in use within one step of those recorded before the ladders moved, and is a listed test miss on the extracted half, whose V0 differs from that record's.
   * - R23
     - medium
     - The trim gates sit behind 16 kΩ, and about 1 fF from a sampler's own output along a shared route would leave about 5 mV on a gate at the next decision, moving the threshold by about 6 mV with the sign of the last decision.
     - In the drawn sampler the trim gates run between grounded tracks beside the tail devices, away from the output latch and the clock, with the hold capacitors at the gate risers; the extracted coupling from ``qb`` to ``gp`` and from ``q`` to ``gn`` is 0.002 fF.
     - ``tests/test_rxhalf.py`` measures the data sampler's threshold on the extracted half after a one and after a zero decision at ss_hot. It is a listed test miss: the two thresholds lie within 0.4 mV of each other, but near its threshold the drawn sampler resolves after the test reads it, so its bisection does not close.
   * - R24
     - low
     - The training trace at tt showed every wire flat at code 0, because the centre sits at the start code there.
     - The trace is drawn from a model run whose wires are skewed over about ±1 UI (``--skew-ps 600``), with the phase unwrapped and the first acquisition drawn at a finer scale.
     - ``doc/training_tt.png`` from ``scripts/plot_training.py`` on the tt tables.
   * - R25
     - high
     - Codes trained cold at 1.89 V held Vref at 1.11 V0 at 125 °C and 1.71 V, silencing the phase detector.
     - Equal mirror units, and a bias partly from the supply.
     - ``tests/test_heldvref.py``: 0.82 V0, 0.51 restoring updates a bit.
