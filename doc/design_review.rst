Design review
=============

The plan was reviewed before any design work, by reading it against the specification and the locked table, and a second reading added one case (R13). Each finding is kept here with its failing case, its severity, the fix, and the test or run that covers it. A finding whose part is not built yet says so, and its row or part stands in ``signoff/pending``.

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
     - The model places every window from a table of the 16 codes' ``int`` and ``smp`` edges, measured at the corner with the real loads.
     - The lane bench already measures all 16 codes at its corner with the whole receiver as load and picks its own code from them. ``model_agreement`` and the ±2-code margin target wait for the model (not built yet).
   * - R2
     - high
     - PRBS7's period of 127 shares no factor with 16, so a self-synchronising checker passes at every slip and training would pass misframed.
     - Framing compares each wire's words with the sent words at a fixed word delay and searches only the bit slip.
     - Logic bench case over the 16 bit offsets: not built yet (logic).
   * - R3
     - high
     - Latency jumped by a word across retrains when the sync outcome or the acquired code moved the last bit across a nibble boundary (26.1 ns against 25 ns).
     - Slip is done in ``letnull_clkgen``, whose divider swallows one selected-clock cycle (2 UI) per ``slip`` pulse; the word-clock divider is never reset by a retrain.
     - The ``slip`` port is built and ``tests/test_clkgen.py`` checks that a pulse swallows exactly one cycle. The latency sweep needs the model (not built yet).
   * - R4
     - high
     - Searches counted decisions made under the previous code, since a decision reaches the word register 2 to 3 words after a code change.
     - Every search step waits the loop latency (5 words) before it counts; the searches run in parallel.
     - Logic bench case with offsets of −37, 0, +4 and +37 LSB: not built yet (logic).
   * - R5
     - high
     - A floating integrator tail keeps charge from a one, and the next zero loses about 0.23 V0 at ss_hot, so full zeros get flagged.
     - The tail node is reset with the outputs during precharge.
     - ``tests/test_integrator.py`` runs all eight 3-bit histories at ss_hot (within 0.05 V0). The lane's phase-detector rows at ss_hot run in sign-off.
   * - R6
     - high
     - An update-rate run offset from a trained code that rests anywhere in the dead zone leaves a third of cases with no updates.
     - The two phase-detector runs place the data 1.5 steps late and 1.5 steps early of the window centre measured in the main run, from the early-side and late-side transition-bit levels.
     - ``pd_update_rate`` and ``pd_direction`` at every corner, in the lane bench.
   * - R7
     - medium
     - A 63-step DAC cannot hold an LSB of 8 mV and a range of ±360 mV over the spread of gm with temperature, and a cold-trained Vref sits near 1.12 V0 when hot.
     - Sign and 7-bit magnitude, LSB at most 4 mV at tt and range at least ±360 mV at every corner; the unit current from a replica.
     - The DAC is built as a trim pair whose gates come from two R-2R ladders, with no replica: its step follows resistor ratios and the trim-to-input width ratio, and at tt process it moved +1 % and +10 % at −40 and 125 °C (block runs). ``tests/test_sampler.py`` checks the step at tt and the ±360 mV range at ss_hot from a 1 kΩ source. On the integrator the same codes give about half that offset, so the lane bench measures every threshold in use. The model's cold-trained, hot-run target is not built yet.
   * - R8
     - medium
     - A 7-step SAR always ends in time, so an offset beyond the trim range could never time out.
     - A verify step holds the final code and waits for toggling; a sampler beyond range never toggles and times out.
     - ``cal_fail_flagged`` and ``cal_fail_others``: not built yet (logic and model).
   * - R9
     - medium
     - Loading the phase counter changed several Gray bits at once, so the mux could jump and make a runt that the divider counts.
     - A load sets a target that the counter walks one Gray step per blanking interval, and the mux steps glitch-free. The mux built here changes a select bit only while both adjacent phases are low, in both directions, which needs no OR of two phases.
     - The ``phasemux`` bench steps through every code both ways with both wraps and counts runts and missing or extra edges at the mux output and at ``div``. The logic case is not built yet.
   * - R10
     - medium
     - Calibrating with the input tied to the reference trims the integrator's own offset into the samplers, and copied codes carry one sampler's residual to the others.
     - Offset calibration integrates with the outputs equalised (``equ``) at the working common mode; each error sampler gets its own level search.
     - The ``equ`` switch is built and checked in ``tests/test_integrator.py``. The lane bench measures each sampler's threshold in use on a receiver half (integrator, three samplers, clock generator) at its corner. The mismatch run and the model case are not built yet.
   * - R11
     - medium
     - The flow's cell count was about 19,000, which would take CI past its 30-minute aim.
     - Slip in the divider removes three barrel shifters; budget 15,000 cells and up to 25 minutes, started first.
     - ``flow`` bench: not built yet.
   * - R12
     - low
     - With a window shorter than the UI, Vref = 0.75·V0 leaves a dead zone of ±1.24 steps, so two codes can rest in it.
     - Vref is set from V0 by a register ratio, 0.80 by default, clamped to [0.75·V0, Vmin − 1 LSB].
     - The lane bench sets each error sampler at 0.80 of its measured full-bit level. The model's replay sweep is not built yet.
   * - R13
     - high
     - On a real link each die has its own logic. If the far die leaves reset three words after the near die, the near reference is 48 bits away and a 16-slip search never matches, so every wire times out. The near word-clock divider can also start on any of eight forwarded-clock cycles, which can put its edge on the fixed capture point and tear nibbles. One logic instance feeding both ends in the model hides both.
     - The far die sends a unique word marker during training; the near word-clock divider is aligned to it once after reset, and each wire frames on it. The model runs the two dies with independent resets and divider phases.
     - Not built yet (logic and model); listed in ``signoff/pending`` as ``framing-two-dies``.
