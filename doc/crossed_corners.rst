Crossed corners
===============

This file is written by ``make crossed`` (``python3 scripts/crossed.py``), which runs the shortest
bench of each block once at each crossed corner, on the committed netlists of this release, and
judges the figures against the limits that the blocks' own tests apply at the locked corners.
Every figure comes from a schematic simulation in ngspice at the corner named in its row.
The run took 28.5 CPU minutes of ngspice.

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
     - The pad-edge deck of the driver's test (two bench inverters, data driver, both neighbours' drivers and the channel) and its DC output-resistance deck.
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
     - pad edge 10-90 % 154 to 186 ps [20 to 250 ps]; output resistance 68 / 74 ohm [60 to 95 ohm, judged at tt only]
     - pass
   * - driver
     - ff_hot_low
     - pad edge 10-90 % 167 to 213 ps [20 to 250 ps]; output resistance 81 / 72 ohm [60 to 95 ohm, judged at tt only]
     - pass
   * - driver
     - ff_rc_high
     - pad edge 10-90 % 157 to 182 ps [20 to 250 ps]; output resistance 74 / 76 ohm [60 to 95 ohm, judged at tt only]
     - pass
   * - driver
     - ss_rc_low
     - pad edge 10-90 % 148 to 175 ps [20 to 250 ps]; output resistance 64 / 66 ohm [60 to 95 ohm, judged at tt only]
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
     - window 534 to 565 ps (miss) [545 to 605 ps]; gap 73 to 78 ps [25 to 90 ps]; hold 222 to 246 ps (miss) [150 to 230 ps]; precharge 389 ps (miss) [above 420 ps]; precharge end to window 65 ps [above 30 ps]; sampler clock lag 19.05 to 26.6 ps (miss) [0 to 20 ps]
     - fail: window, hold, precharge, sampler clock lag
   * - clkgen
     - ff_hot_low
     - window 578 to 579 ps [545 to 605 ps]; gap 46 to 47 ps [25 to 90 ps]; hold 121 to 144 ps [110 to 230 ps]; precharge 479 ps [above 420 ps]; precharge end to window 44 ps [above 30 ps]; sampler clock lag -0.05 to 12.8 ps (miss) [0 to 20 ps]
     - fail: sampler clock lag
   * - clkgen
     - ff_rc_high
     - window 581 to 588 ps [545 to 605 ps]; gap 39 to 42 ps [25 to 90 ps]; hold 122 to 139 ps [110 to 230 ps]; precharge 492 ps [above 420 ps]; precharge end to window 39 ps [above 30 ps]; sampler clock lag 1.24 to 13.1 ps [0 to 20 ps]
     - pass
   * - clkgen
     - ss_rc_low
     - window 554 to 567 ps [545 to 605 ps]; gap 63 to 66 ps [25 to 90 ps]; hold 173 to 194 ps [150 to 230 ps]; precharge 444 ps [above 420 ps]; precharge end to window 58 ps [above 30 ps]; sampler clock lag 9.29 to 18.7 ps [0 to 20 ps]
     - pass
   * - deser
     - ss_cold
     - word errors 6 of 12 (miss) [0]; slips seen 1 [1]; launch after div 1394 ps (miss) [below 600 ps]
     - fail: word errors, launch after div
   * - deser
     - ff_hot_low
     - word errors 0 of 12 [0]; slips seen 1 [1]; launch after div 233 ps [below 600 ps]
     - pass
   * - deser
     - ff_rc_high
     - word errors 0 of 12 [0]; slips seen 1 [1]; launch after div 207 ps [below 600 ps]
     - pass
   * - deser
     - ss_rc_low
     - word errors 0 of 12 [0]; slips seen 1 [1]; launch after div 324 ps [below 600 ps]
     - pass
   * - integrator
     - ss_cold
     - V0 188 mV [at least 120 mV]; centred 0.915 [at least 0.90]; lost 0.724 (miss) [at most 0.70]; full, offset 0.996 [at least 0.90]; hand-over misses 2 (miss) [0]; memory 0.004 [at most 0.05]; centring +0.0 ps [within 2 ps]; window 533 to 565 ps (miss) [545 to 605 ps]; common-mode drop 0.151 V [at most 0.30 V]; equalised 5.5 mV (miss) [at most 5 mV]
     - fail: lost, hand-over misses, window, equalised
   * - integrator
     - ff_hot_low
     - V0 139 mV [at least 120 mV]; centred 0.899 (miss) [at least 0.90]; lost 0.687 [at most 0.70]; full, offset 0.991 [at least 0.90]; hand-over misses 1 (miss) [0]; memory 0.014 [at most 0.05]; centring -0.2 ps [within 2 ps]; window 577 to 578 ps [545 to 605 ps]; common-mode drop 0.099 V [at most 0.30 V]; equalised 1.8 mV [at most 5 mV]
     - fail: centred, hand-over misses
   * - integrator
     - ff_rc_high
     - V0 181 mV [at least 120 mV]; centred 0.898 (miss) [at least 0.90]; lost 0.683 [at most 0.70]; full, offset 0.995 [at least 0.90]; hand-over misses 1 (miss) [0]; memory 0.005 [at most 0.05]; centring -0.2 ps [within 2 ps]; window 580 to 587 ps [545 to 605 ps]; common-mode drop 0.109 V [at most 0.30 V]; equalised 1.9 mV [at most 5 mV]
     - fail: centred, hand-over misses
   * - integrator
     - ss_rc_low
     - V0 203 mV [at least 120 mV]; centred 0.911 [at least 0.90]; lost 0.703 (miss) [at most 0.70]; full, offset 0.995 [at least 0.90]; hand-over misses 1 (miss) [0]; memory 0.010 [at most 0.05]; centring +0.1 ps [within 2 ps]; window 553 to 566 ps [545 to 605 ps]; common-mode drop 0.145 V [at most 0.30 V]; equalised 3.9 mV [at most 5 mV]
     - fail: lost, hand-over misses
   * - sampler
     - ss_cold
     - thresholds reached -158.5 / 82.5 / 162.8 mV [all codes within reach]; step 4.02 mV [at most 4 mV, judged at tt only]; step sign positive [positive]; range -508 to 512 mV [beyond -271 to 331 mV (1.25 V0)]; linearity 0.00 codes [at most 3 codes]; resolve 5 mV 320 ps (miss) [below the hold, 222 ps]; clock to q 499 ps (miss) [below 400 ps]
     - fail: resolve 5 mV, clock to q
   * - sampler
     - ff_hot_low
     - thresholds reached -102.1 / 53.5 / 99.7 mV [all codes within reach]; step 2.54 mV [at most 4 mV, judged at tt only]; step sign positive [positive]; range -322 to 323 mV [beyond -228 to 250 mV (1.25 V0)]; linearity 1.04 codes [at most 3 codes]; resolve 5 mV 140 ps (miss) [below the hold, 121 ps]; clock to q 237 ps [below 400 ps]
     - fail: resolve 5 mV
   * - sampler
     - ff_rc_high
     - thresholds reached -118.3 / 63.5 / 118.5 mV [all codes within reach]; step 2.98 mV [at most 4 mV, judged at tt only]; step sign positive [positive]; range -377 to 379 mV [beyond -268 to 297 mV (1.25 V0)]; linearity 0.87 codes [at most 3 codes]; resolve 5 mV 114 ps [below the hold, 122 ps]; clock to q 211 ps [below 400 ps]
     - pass
   * - sampler
     - ss_rc_low
     - thresholds reached -161.2 / 85.0 / 163.1 mV [all codes within reach]; step 4.07 mV [at most 4 mV, judged at tt only]; step sign positive [positive]; range -515 to 518 mV [beyond -310 to 355 mV (1.25 V0)]; linearity 0.45 codes [at most 3 codes]; resolve 5 mV 212 ps (miss) [below the hold, 173 ps]; clock to q 361 ps [below 400 ps]
     - fail: resolve 5 mV
   * - phasemux
     - ss_cold
     - steps 59 to 119 ps [40 to 120 ps]; glitches 0 [0]; select margin -44 ps (miss) [at least 50 ps]
     - fail: select margin
   * - phasemux
     - ff_hot_low
     - steps 63 to 102 ps [40 to 120 ps]; glitches 0 [0]; select margin 86 ps [at least 50 ps]
     - pass
   * - phasemux
     - ff_rc_high
     - steps 62 to 105 ps [40 to 120 ps]; glitches 0 [0]; select margin 70 ps [at least 50 ps]
     - pass
   * - phasemux
     - ss_rc_low
     - steps 63 to 110 ps [40 to 120 ps]; glitches 0 [0]; select margin 97 ps [at least 50 ps]
     - pass


Rows that failed: clkgen at ss_cold, clkgen at ff_hot_low, deser at ss_cold, integrator at ss_cold, integrator at ff_hot_low, integrator at ff_rc_high, integrator at ss_rc_low, sampler at ss_cold, sampler at ff_hot_low, sampler at ss_rc_low, phasemux at ss_cold.
