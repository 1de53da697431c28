Design review
=============

The plan was reviewed before any design work, by reading it against the specification and the locked table, a second reading added one case (R13), and a second round after the first lane (R14 to R18) reviewed framing on two dies, the front end in use, the training table and the cost of CI. Each finding is kept here with its failing case, its severity, the fix, and the test or run that covers it. A finding whose part is not built yet says so, and its row or part stands in ``signoff/pending``.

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
     - ``pd_update_rate`` and ``pd_direction`` at every corner, in the lane bench, with the phase-detector runs at ``trtol=1`` on the receiver alone, replaying the main run's pads and selected clock. Met at tt and ff_cold; at ss_hot ``pd_direction`` misses at 91.8 % in the clean-clone sign-off run: with the window 1.5 steps early a one after a zero keeps level at the +error threshold, through the driver's wider ones and the pad's slow upper edge (``signoff/pending``).
   * - R7
     - medium
     - A 63-step DAC cannot hold an LSB of 8 mV and a range of ±360 mV over the spread of gm with temperature, and a cold-trained Vref sits near 1.12 V0 when hot.
     - Sign and 7-bit magnitude, LSB at most 4 mV at tt and range at least ±1.25·V0 in use; a held code keeps its ratio to V0 within ±10 % over temperature.
     - ``tests/test_thresholds.py`` measures step, range and the ratio over temperature in use: 3.4 to 3.6 mV a code, range at least 1.5·V0 at every corner, and a held ratio within 4.7 % at tt. The model's cold-trained, hot-run target is not built yet.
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
     - The ``offset`` bench trims a receiver half over 20 mismatch samples with the outputs equalised, by the logic's own search and verify, and measures each sampler in use (met at the three corners in the clean-clone sign-off run, at most 5.8 mV, since the sign and magnitude became one offset-binary code and the bench runs at ``trtol=1``; the earlier ff_cold miss at 19.2 mV was the bench's step control). The model case at ss_hot with +12 mV residuals is not built yet.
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
