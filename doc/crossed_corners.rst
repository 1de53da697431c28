Crossed corners
===============

This file is written by ``make crossed`` (``python3 scripts/crossed.py``), which runs the shortest
bench of each block once at each crossed corner, on the netlists of this release, and judges the
figures against the limits that the blocks' own tests apply at the locked corners.
Every figure below comes from a schematic block run in ngspice at the corner named in its row,
none from the model. The rows of each block were written by the run named for it below, whose decks and
waveforms stay in ``build/crossed``. The CPU minutes of ngspice are those of the whole run.

.. list-table::
   :header-rows: 1

   * - Blocks
     - Run
     - CPU minutes
   * - channel, clkgen, deser, integrator, sampler, phasemux
     - ``python3 scripts/crossed.py --jobs 2``
     - 39.1
   * - driver
     - ``python3 scripts/crossed.py --blocks driver --update --jobs 2``
     - 1.5

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
   * - ff_hot_low
     - ff
     - 1.71 V
     - 125 C
   * - ff_rc_high
     - ff
     - 1.8 V
     - 25 C, res and cap high
   * - ss_rc_low
     - ss
     - 1.8 V
     - 25 C, res and cap low

Benches
-------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Bench
   * - driver
     - The pad-edge deck of the driver's test (two bench inverters, data driver, both neighbours' drivers, the channel and a receiver input at each far pad), once with a single pulse for the edges and once with 52 bits, a pattern and its complement, for the widths of ones and zeros at the far pad's mid-supply crossings, and its DC output-resistance deck.
   * - channel
     - The trace with 50 ohm ports, AC at 700, 800 and 900 MHz. The loss is judged at 25 C only, because the limit is the channel's loss at 25 C.
   * - clkgen
     - The clock generator's test bench, 46 ns with sync and two slips, its own loads.
   * - deser
     - The deserialiser's test bench (clock generator and two deserialisers, 40 ns, one slip) after a 6 ns run that places the sampler clock.
   * - integrator
     - The hand-over bench of ``scripts/integrator_char.py`` with the clock generator in place, the receiver input and both integrators. A short run first sets the data delay that centres the windows.
   * - sampler
     - Thresholds in use for codes -40, 20 and 40 on a receiver half with its clock generator (``scripts/thresholds.py``), and the resolve bench of ``scripts/sampler_char.py`` with the hold measured on the clock generator's bench at the same corner.
   * - phasemux
     - ``benches/phasemux.sp`` (16 bench phases, the phase mux and the clock generator, every step up and down) and ``scripts/phasemux_post.py``.

A crossed corner takes the bench settings and the hold floor of the locked corner with the same
process (ss_hot for ss, ff_cold for ff): the deserialiser bench's sampler-output launch and the
clock generator's shortest hold (150 ps for ss, 110 ps for ff). The integrator's V0 floor of
120 mV, set at ss_hot, is applied at every crossed corner. The driver's output resistance and the
sampler's 4 mV step are judged at tt by the blocks' tests, so they are stated here and not judged.
A bench that fails to run is recorded as a failed row.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 12 12 64 12

   * - Block
     - Corner
     - Figures [limits]
     - Result
   * - driver
     - ss_cold
     - pad edge 10-90 % 158 to 193 ps [20 to 250 ps]; ones less zeros at the far pad -8.2 ps [within 15 ps]; output resistance 68 / 74 ohm [60 to 95 ohm, judged at tt only]
     - pass
   * - driver
     - ff_hot_low
     - pad edge 10-90 % 172 to 216 ps [20 to 250 ps]; ones less zeros at the far pad +4.7 ps [within 15 ps]; output resistance 81 / 72 ohm [60 to 95 ohm, judged at tt only]
     - pass
   * - driver
     - ff_rc_high
     - pad edge 10-90 % 163 to 189 ps [20 to 250 ps]; ones less zeros at the far pad -2.6 ps [within 15 ps]; output resistance 74 / 76 ohm [60 to 95 ohm, judged at tt only]
     - pass
   * - driver
     - ss_rc_low
     - pad edge 10-90 % 153 to 180 ps [20 to 250 ps]; ones less zeros at the far pad -5.0 ps [within 15 ps]; output resistance 64 / 66 ohm [60 to 95 ohm, judged at tt only]
     - pass
   * - channel
     - ss_cold
     - loss at 800 MHz 1.53 dB [1.9 to 2.1 dB at 25 C]
     - not judged
   * - channel
     - ff_hot_low
     - loss at 800 MHz 2.67 dB [1.9 to 2.1 dB at 25 C]
     - not judged
   * - channel
     - ff_rc_high
     - loss at 800 MHz 2.00 dB [1.9 to 2.1 dB at 25 C]
     - pass
   * - channel
     - ss_rc_low
     - loss at 800 MHz 2.00 dB [1.9 to 2.1 dB at 25 C]
     - pass
   * - clkgen
     - ss_cold
     - window 552 to 554 ps [545 to 605 ps]; gap 66 to 78 ps [25 to 90 ps]; hold 220 to 223 ps [150 to 230 ps]; precharge 405 ps (miss) [above 420 ps]; precharge end to window 67 ps [above 30 ps]; sampler clock lag 17.24 to 18.7 ps [0 to 20 ps]
     - fail: precharge
   * - clkgen
     - ff_hot_low
     - window 573 to 589 ps [545 to 605 ps]; gap 41 to 46 ps [25 to 90 ps]; hold 121 to 129 ps [110 to 230 ps]; precharge 480 ps [above 420 ps]; precharge end to window 41 ps [above 30 ps]; sampler clock lag 1.16 to 6.0 ps [0 to 20 ps]
     - pass
   * - clkgen
     - ff_rc_high
     - window 582 to 592 ps [545 to 605 ps]; gap 36 to 40 ps [25 to 90 ps]; hold 121 to 126 ps [110 to 230 ps]; precharge 491 ps [above 420 ps]; precharge end to window 37 ps [above 30 ps]; sampler clock lag 2.12 to 6.7 ps [0 to 20 ps]
     - pass
   * - clkgen
     - ss_rc_low
     - window 556 to 569 ps [545 to 605 ps]; gap 58 to 67 ps [25 to 90 ps]; hold 171 to 175 ps [150 to 230 ps]; precharge 444 ps [above 420 ps]; precharge end to window 57 ps [above 30 ps]; sampler clock lag 9.38 to 12.6 ps [0 to 20 ps]
     - pass
   * - deser
     - ss_cold
     - word errors 0 of 12 [0]; slips seen 1 [1]; launch after div 370 ps [below 600 ps]
     - pass
   * - deser
     - ff_hot_low
     - word errors 0 of 12 [0]; slips seen 1 [1]; launch after div 241 ps [below 600 ps]
     - pass
   * - deser
     - ff_rc_high
     - word errors 0 of 12 [0]; slips seen 1 [1]; launch after div 211 ps [below 600 ps]
     - pass
   * - deser
     - ss_rc_low
     - word errors 0 of 12 [0]; slips seen 1 [1]; launch after div 340 ps [below 600 ps]
     - pass
   * - integrator
     - ss_cold
     - V0 215 mV [at least 120 mV]; centred 0.930 [at least 0.90]; lost 0.677 [at most 0.70]; full, offset 0.994 [at least 0.90]; hand-over misses 0 [0]; memory 0.009 [at most 0.05]; centring -0.0 ps [within 2 ps]; window 553 to 554 ps [545 to 605 ps]; common-mode drop 0.220 V [at most 0.30 V]; equalised 4.6 mV [at most 5 mV]
     - pass
   * - integrator
     - ff_hot_low
     - V0 138 mV [at least 120 mV]; centred 0.895 (miss) [at least 0.90]; lost 0.679 [at most 0.70]; full, offset 0.985 [at least 0.90]; hand-over misses 1 (miss) [0]; memory 0.023 [at most 0.05]; centring -0.6 ps [within 2 ps]; window 572 to 588 ps [545 to 605 ps]; common-mode drop 0.103 V [at most 0.30 V]; equalised 1.9 mV [at most 5 mV]
     - fail: centred, hand-over misses
   * - integrator
     - ff_rc_high
     - V0 170 mV [at least 120 mV]; centred 0.903 [at least 0.90]; lost 0.665 [at most 0.70]; full, offset 0.993 [at least 0.90]; hand-over misses 0 [0]; memory 0.007 [at most 0.05]; centring -0.6 ps [within 2 ps]; window 581 to 591 ps [545 to 605 ps]; common-mode drop 0.106 V [at most 0.30 V]; equalised 1.9 mV [at most 5 mV]
     - pass
   * - integrator
     - ss_rc_low
     - V0 229 mV [at least 120 mV]; centred 0.917 [at least 0.90]; lost 0.685 [at most 0.70]; full, offset 0.992 [at least 0.90]; hand-over misses 0 [0]; memory 0.015 [at most 0.05]; centring -0.0 ps [within 2 ps]; window 555 to 568 ps [545 to 605 ps]; common-mode drop 0.171 V [at most 0.30 V]; equalised 3.5 mV [at most 5 mV]
     - pass
   * - sampler
     - ss_cold
     - thresholds reached -179.7 / 96.6 / 187.3 mV [all codes within reach]; step 4.59 mV [at most 4 mV, judged at tt only]; step sign positive [positive]; range -579 to 587 mV [beyond -271 to 319 mV (1.25 V0)]; linearity 0.14 codes [at most 3 codes]; resolve 5 mV 209 ps [below the hold, 220 ps]; clock to q 391 ps [below 400 ps]
     - pass
   * - sampler
     - ff_hot_low
     - bench failed: resolve: ngspice run timing reported a failure, see build/crossed/sampler/ff_hot_low/resolve/timing.log
     - fail: bench
   * - sampler
     - ff_rc_high
     - thresholds reached -114.7 / 62.7 / 119.2 mV [all codes within reach]; step 2.93 mV [at most 4 mV, judged at tt only]; step sign positive [positive]; range -369 to 375 mV [beyond -218 to 249 mV (1.25 V0)]; linearity 0.43 codes [at most 3 codes]; resolve 5 mV 107 ps [below the hold, 121 ps]; clock to q 206 ps [below 400 ps]
     - pass
   * - sampler
     - ss_rc_low
     - thresholds reached -164.2 / 89.1 / 170.9 mV [all codes within reach]; step 4.20 mV [at most 4 mV, judged at tt only]; step sign positive [positive]; range -529 to 537 mV [beyond -304 to 346 mV (1.25 V0)]; linearity 0.28 codes [at most 3 codes]; resolve 5 mV 157 ps [below the hold, 171 ps]; clock to q 313 ps [below 400 ps]
     - pass
   * - phasemux
     - ss_cold
     - steps 59 to 116 ps [40 to 120 ps]; glitches 0 [0]; select margin 89 ps [at least 50 ps]
     - pass
   * - phasemux
     - ff_hot_low
     - steps 64 to 99 ps [40 to 120 ps]; glitches 0 [0]; select margin 126 ps [at least 50 ps]
     - pass
   * - phasemux
     - ff_rc_high
     - steps 64 to 102 ps [40 to 120 ps]; glitches 0 [0]; select margin 102 ps [at least 50 ps]
     - pass
   * - phasemux
     - ss_rc_low
     - steps 63 to 107 ps [40 to 120 ps]; glitches 0 [0]; select margin 125 ps [at least 50 ps]
     - pass


Rows that failed: clkgen at ss_cold, integrator at ff_hot_low, sampler at ff_hot_low.
