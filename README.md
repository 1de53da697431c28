# Letnull

Letnull is the receive slice of a 16-wire die-to-die link on a silicon interposer, built in SKY130. Each single-ended wire runs at 1.6 Gb/s (UI 625 ps) beside a forwarded 800 MHz clock. Two integrating receivers per wire take turns, one per clock half, and three StrongARM samplers on each decide the bit and flag a lost level against ±Vref. The phase of every wire is tracked by an integrating baud-rate Mueller-Muller phase detector built on those samples, so the slice needs no edge samplers and no delay trim set once at test.

This release holds the data path of one wire on transistors, the logic for all 16 wires in SystemVerilog, and a bit-by-bit C++ model that runs two Verilated dies against tables characterised from the transistor blocks at each corner. The receiver half (integrator and three samplers) is drawn by a klayout.db script, passes DRC and LVS, and its extraction stands in both halves of every lane, characterisation and offset run. The logic trains on the model, and the transistor lane then carries PRBS7 on the codes that the logic found there. The OpenROAD flow, the integration model and the datasheet are not built yet (see `signoff/pending`).

```
 far die (letnull_top)            interposer, 3 mm                    near die, one wire of 16
 tx_words ► driver ─► 150 fF ══ RLGC trace, two neighbours ══ 150 fF ─► rxin ─┬─► rxhalf A (drawn) ─► 3 deser (d, ep, en) ─┐
 clk ─────► driver ─► 150 fF ══ RLGC trace ══════════════════ 150 fF ─► clock receiver load      ▲ tp, tn                    │
                                                                            3 trimdac A ─┘                            │
                                                 16 bench phases ─► phasemux ─► clkgen ─┴─► rxhalf B (drawn) ─► 3 deser ────┤ nibbles
                                                                     ▲ Gray code   ▲ sync, slip   ▲ 3 trimdac B             ▼
                                                                     └──────── letnull_top (near die, 16 wires) ◄───────────┘
                                                                              codes, equ, word_swallow, rx_words

 model: far letnull_top ─► driver, trace and rxin pulse response ─► integrator levels by history and offset
        ─► sampler thresholds in use ─► int and smp edges of all 16 codes ─► near letnull_top (both Verilated)
```

## Results

All figures of the Results and Layout tables are from one clean-clone run of `.ci/run` (`signoff run signoff/letnull.toml` and `signoff run signoff/rxhalf.toml`) on dd287f4, and every row was run again there on the current design. The later clean-clone runs on 7fa481a and 99e9dda, whose netlists, benches and scripts are this release's, gave the same figures. "Extracted" figures come from ngspice with the drawn receiver half's extraction (capacitance only) in both halves and every other block from its hand-written netlist with estimated wire loads; "model" figures come from `letnull_model` on the tables that the same bench characterised from those blocks at that corner. `ibias` must take 11.5 µA from a constant reference plus the current of 225 kΩ from the receiver supply, for both halves together (16 µA at 1.8 V), and every figure here was measured so. A constant current is not supported: a held error threshold then leaves its band over supply (codes trained and held anywhere from −40 to 125 °C and 1.71 to 1.89 V lie at 0.695 to 0.923 V0 on a constant 16 µA and at 0.734 to 0.874 V0 on this bias, against the band from 0.75 V0 to the smallest full bit; `make held-vref-grid` by hand at tt, extracted half).

| Figure | Source, bench | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|---|
| PRBS7 errors through the lane, of bits compared | extracted, `lane` | 0 of 256 | 0 of 256 | 0 of 256 | 0, at least 254 bits |
| Eye height at the sampling instant (mV) | extracted, `lane` | 346.0 | 292.0 | 360.5 | at least 80 |
| Energy (pJ/b) | extracted, `lane` | 5.55 | 5.05 | 6.11 | at most 12 at tt |
| Phase-detector updates per bit, data 1.5 steps off (worse run) | extracted, `lane` | **0.197** | **0.173** | 0.488 | at least 0.35 |
| Updates pointing back to the centre (%, worse run) | extracted, `lane` | **92.0** | **86.4** | 100.0 | at least 95 |
| Model against transistors on sampling margin (%) | extracted and model, `lane` | 5.7 | 1.1 | 1.7 | at most 20 |
| Codes trained on the model (phase; da, epa, ena, db, epb, enb) | model, `lane` | 0; −2, 43, −43, 1, 43, −43 | 13; −2, 38, −38, 2, 37, −37 | 1; −3, 49, −49, 1, 51, −50 | |
| Training, reset release to error-free words (word cycles) | model, `model` | 777 | 841 | 841 | at most 2,000 |
| Latency, driver input to word register, worst of 65 trainings (ns) | model, `model` | 19.013 | 19.086 | 18.955 | at most 25 |
| Latency spread over 65 trainings (UI) | model, `model` | 0.0 | 0.0 | 0.0 | at most 2 |
| Offset beyond range, each sign: its wire flagged / others flagged | model, `model` | 1 / 0 | 1 / 0 | 1 / 0 | 1 / 0 |
| Residual sampler offset after trim, worst of 20 samples (mV) | extracted, `offset` | **no figure** (0 of 20 runs) | **no figure** (0 of 20 runs) | **4.4** (3 of 20 runs) | at most 12 |
| Phase step, smallest / largest (ps) | schematic, `phasemux` | 63.7 / 102.7 | 64.1 / 104.9 | 64.1 / 102.6 | 40 / 120 |
| Glitches over every step up and down | schematic, `phasemux` | 0 | 0 | 0 | 0 |
| Select-timing margin of the mux (ps) | schematic, `phasemux` | 158.7 | 79.7 | 74.5 | at least 50 (architecture) |
| Eye height of the drawn half alone (mV) | extracted, `rxhalf` | 330.8 | 298.2 | 350.3 | at least 80 |
| Channel loss at 800 MHz, pads excluded (dB) | schematic, `channel` | 2.000 | | | 1.9 to 2.1 at 25 °C |
| Logic bench around the model: cases, failures | model, `logic` | 10, 0 | | | at least 6, 0 |
| Output bits unknown after reset, of bits checked | Icarus, `reset` | 0 of 1,427 | | | 0, at least 256 |

Figures in bold miss their limit and stand in `signoff/pending` with their cause. Each of the three rows was met on the schematic half before the half was drawn. On the drawn half, bits beside a differing neighbour on the early side keep 0.67 to 0.78 V0 at tt against the hand-over budget's 0.70, and in the run with the data late the error samplers trip at 0.69 to 0.73 V0 against 0.82 to 0.85 V0 for the same codes in the run with the data early, because they decide while the window switches still conduct (inner nodes of the lane at tt by `signoff sim` on this release). The drawn reset gate rises slowly and lets the precharge equaliser bleed the window's start; `doc/failures.rst` names a fix that is not yet drawn. The drawn sampler also regenerates more slowly than the schematic did, and near its trip the offset bench reads it before it has decided, so 57 of its 60 runs stop without a figure. The phase-detector runs use `trtol=1`, as the threshold runs do, and simulate the receiver alone on the main run's recorded pads and selected clock, with the data shifted by 1.5 steps and each trim DAC held at its code. The flow rows are not measured yet. Each block's shortest bench at the crossed corners is recorded in `doc/crossed_corners.rst`; 3 of its rows fail and are listed in `signoff/pending`, and its integrator and sampler rows were run on the schematics before the half was drawn and not again.

A short transistor run proves no low error rate: the lane compares 256 bits per corner, and no error rate is claimed from it. ngspice's devices are silent in transient, so the transistor runs carry no noise. The model adds 1.0 mV rms at the integrator's output and 2.0 ps rms of clock jitter, both stated assumptions (no noise analysis has been run yet), and the sampler offsets it draws are 5 mV rms.

## Blocks

Each block is one hand-written subcircuit in `netlists/`. The leaf blocks and the drawn `letnull_rxhalf` are the sign-off cells, and `letnull_rx` is a parent included by the decks.

| Block | Ports | Function |
|---|---|---|
| `letnull_driver` | `in out vdd vss` | Two input inverters, a predriver of its own for each output device, the output inverter and two `res_high_po` legs, about 70 Ω out at tt. Each predriver turns its output device off before the other device turns on, so ones and zeros leave the far pad within 6 ps of each other at tt, ss_hot and ff_cold and within 9 ps at the crossed corners (pad-edge deck, schematic). Drives data, the forwarded clock and both neighbours. |
| `letnull_rxin` | `pad ref out vdd vss` | Compensated resistive and capacitive divider by five around `ref` (±0.18 V at the pair); the pad sees no termination. |
| `letnull_integrator` | `in ref int rst equ outp outn ibias vdd vss` | Low-threshold NMOS pair against `ref`, its tail mirrored 1:4 from `ibias` by equal 1/0.25 µm units. PMOS switches put its current on the outputs while `int` is high; outside the window the current goes to vdd, so the tail holds its working point, and the drains are shorted. PMOS precharge while `rst` is high. `equ` shorts the outputs for offset calibration. |
| `letnull_sampler` | `inp inn clk tp tn q vdd vss` | StrongARM with a low-threshold input pair and one long trim pair on the tail, whose gates are held by 50 fF MIM capacitors behind 8 kΩ feeds from `tp` and `tn`, and an output latch. 29 devices. |
| `letnull_trimdac` | `t7..t0 tp tn vdd vss` | Two equal 8-bit R-2R ladders of `res_high_po` (80 kΩ legs), one for each trim gate, each leg behind a driver of its own. The logic drives the offset-binary code (+m at 128 + m, −m at 127 − m), so −0 sits one step below +0. Static, one for each sampler, placed beside the drawn half and kept schematic. |
| `letnull_rxhalf` | `in ref int rst equ smp ibias`, `tp tn` of each sampler, `d ep en vdd vss` | The drawn block: one integrator and three samplers (103 devices), drawn by `layout/letnull_rxhalf.py`. Each half takes 5.75 µA and 450 kΩ from the receiver supply at `ibias` (see Results). |
| `letnull_phasemux` | `p0..p15 g3..g0 clk vdd vss` | Four-level transmission-gate tree, Gray bit j at level j. Each bit is synchronised by held latches and changes while both adjacent phases are low. |
| `letnull_clkgen` | `clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vdd vss` | Each half integrates for half a clock period less two gate delays, the input inverter's trip point set for the mux's slow edges so that behind the mux the two halves' windows differ by −2.9, +0.4 and −2.3 ps (half A less half B) on average over the 16 codes at tt, ss_hot and ff_cold (the model bench's clock runs in the clean-clone run, extracted half), sampler clocks as the window closes, and the ÷4 clock `div`, started by `sync` and slowed by one clock cycle for each `slip` pulse. |
| `letnull_deser` | `din clk div q3 q2 q1 q0 vdd vss` | 1:4 deserialiser on transmission gates, six per wire, shifted by the other half's sampler clock and loaded on `div`. `q3` is the oldest bit. |

The channel (`channel/`) is our own model of the interposer: ten RLGC sections over 3 mm per wire with skin-effect and dielectric branches, copper's temperature coefficient, coupling to one neighbour on each side, and 150 fF of pad and ESD capacitance at each end. It is no model of any standard's channel.

## Layout

`layout/letnull_rxhalf.py` draws the receiver half with klayout.db (`make layout` writes `build/layout/letnull_rxhalf.gds`; no GDS is committed). It has its own small functions for the kit's MOS devices, `res_high_po` and `cap_mim_m3_1`, and places every track by coordinates. The integrator's input pair is common-centroid (in, ref, ref, in), its two sides and every sampler's input pair and latch are mirrored about the cell's centre line, and the three samplers sit in a row under the output buses. Each sampler's trim gates run between grounded tracks beside its tail devices, away from the clock and the output latch, with the hold capacitors at the gate risers. Every port and the nets `outp` and `outn` are labelled on metal in the top cell.

![The drawn receiver half](doc/layout_rxhalf.png)

The drawn wiring carries 22.3 and 24.4 fF on `outp` and `outn` and about 9 fF on each of the integrator's drains, far more than the 13 fF that the schematic had estimated, so the integration capacitors are now about 7.5 and 5.5 fF and the estimates are gone from the schematics. `signoff/rxhalf.toml` (kind analog) holds the half to zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match, and `rxhalf_eye` from the `rxhalf` bench (PRBS7 through a bench inverter, 200 Ω, 150 fF and `letnull_rxin`, bench clocks through inverters, schematic trim DACs, 254 compared bits). The layout fault `rxhalf_inn_drain_on_xp` (one sampler device's drain on the wrong shared track) is caught by LVS.

| Drawn half | tt | ss_hot | ff_cold |
|---|---|---|---|
| Eye height, `rxhalf` bench, extracted (mV) | 330.8 | 298.2 | 350.3 |
| Data sampler errors, of 127 compared bits | 0 | 0 | 0 |

Area 3,903 µm², wiring capacitance 353.0 fF (`signoff run signoff/rxhalf.toml`, same clean-clone run). The drawn samplers regenerate more slowly than the schematic did, since their `op` and `on` carry 7.6 to 7.7 fF of wiring and `xp` and `xn` 5.2 fF (same extraction): a 1 to 20 mV input resolves 266 to 292 ps after `smp` at ss_hot, against the architecture's 150 ps hold (measured before the integrator's mirror changed and not run again; the samplers' drawing has not changed since). The deserialisers read a decision a UI later and no bench has seen an error from it, but the trim-coupling test cannot close its bisection near the trip (a listed test miss), and the item stands in `signoff/pending`.

## Logic

`rtl/` holds one module a file, and `letnull_top` serves either die: the transmit side sends PRBS7 words with a marker word (eight ones, eight zeros) every 64 words, and the receive side trains and tracks 16 wires on the 100 MHz word clock with a 200 MHz capture clock.

| Module | Function |
|---|---|
| `letnull_capture` | Captures each wire's nibbles, frames on the marker (slip pulses, half swap, nibble pairing) and finishes 2:1 into 16-bit words |
| `letnull_word_align` | Aligns the near word-clock divider to the marker on the lowest wire whose fail bit is clear |
| `letnull_pd` | Integrating Mueller-Muller phase detector, 16 bits a word |
| `letnull_vote` | Averaging of four, then blanking for the loop latency |
| `letnull_phase_counter` | Gray-coded 4-bit counter that walks one step per blanking interval to a target |
| `letnull_search` | Per-sampler SAR, verify toward the other decision, and level searches |
| `letnull_wire` | Per-wire top: Vref from V0 by the register ratio, clamped to [0.75·V0, Vmin − 1 LSB], data sampler centred |
| `letnull_sequencer` | Training with a time-out on every state and a fail bit per wire |
| `letnull_prbs7` | Generator with the marker, checker with per-wire error counters |
| `letnull_regs` | Registers |

Training runs by itself after reset and on a retrain: `sync`, the offset search of all six samplers with the outputs equalised and its verify, phase acquisition on the first training (a retrain walks back to that code meanwhile), word-clock alignment, `sync` again with two centring slips, phase acquisition, the V0 and Vmin searches of the four error samplers, relock, framing and confirmation.

The alignment makes the latency independent of the two-way outcome of `sync`. `letnull_capture` takes the data nibbles again on the falling edge of the 200 MHz clock and flags whether they match, and over two readings, one slip apart, the lead wire's flags place the newest nibble load in one of the four cycles before the capture edge. The sum of that count and the marker's position is the marker's age at the capture edge, which follows only the far-to-near timing, and the word clock is swallowed to bring that age to 2 bits, the earliest that leaves every load at least 1.5 ns clear of the capture edge on every table. Every training aligns at the first training's phase code, so a retrain, with or without a far-die reset, lands on the same word boundary.

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL | bit 0 retrain (pulse), bit 1 send `tx_user`, bits 3:2 mode (0 tracking, 1 frozen codes, 2 loopback), bit 4 clear counters (pulse) |
| 0x01 | STATUS | bit 0 trained, bit 1 busy, bits 7:4 sequencer state, bits 31:16 fail bits |
| 0x02 | VREF_RATIO | bits 7:0 ratio × 256, 205 (0.80) after reset |
| 0x03 | WIRE_SEL | bits 3:0 wire shown below; a change of wire clears its counters |
| 0x04 | PHASE | binary phase index; a write in frozen mode sets the target |
| 0x05 | LEVELS | bits 6:0 V0 and 14:8 Vmin of the wire's +error sampler, from its offset code |
| 0x08 to 0x0D | CODE_DA to CODE_ENB | sampler codes {s, m6..m0}, writable in frozen mode; `sampler_codes` carries them to the ladders in offset binary |
| 0x0E | ERRORS | words with a mismatch once trained |
| 0x0F | UPDATES | bits 15:0 early and 31:16 late phase steps |
| 0x10 | TRAIN_CYCLES | word cycles from reset release or retrain to trained |

The logic synthesises to about 35,000 cells with Yosys on the sky130hd library, over the 15,000-cell budget of the flow, which is not built yet.

## Model

`model/` is a bit-by-bit C++ simulator around two Verilated `letnull_top` instances, the far die's and the near die's, with their own resets and divider phases. The far die's words are serialised at 1.6 Gb/s. Each half's window is placed from the measured `int` and `smp` edges of the wire's phase code, the level of a bit is the integrator's measured level for its 3-bit history at the window's offset, and each sampler compares that level with its measured threshold in use for its code plus its own offset. The deserialisers load on each wire's `div`, which follows `sync` and `slip`, and the near word clock follows `word_swallow`. The tables come from `scripts/characterise.py`, which runs the transistor blocks at the corner.

| Command | Use |
|---|---|
| `letnull_model train` | trains 16 wires and writes wire 0's codes for the transistor lane |
| `letnull_model bench` | training time, the worst latency and its spread over the first training and 64 seeded retrains (drift within ±120 ps, random `sync` outcomes, a far-die reset at a random divider phase before every fourth), the calibration failure at both signs, speed and memory |
| `letnull_model stamps` | the latency of one word on wire 0, stage by stage, from the model's time stamps |
| `letnull_model replay` | the model's sampling margin on a transistor run's bits, corner and codes |
| `letnull_model logic` | the self-checking logic bench (10 cases; the retrain case runs the same 65-training sweep on its nominal table) |

The latency of the first bit of a word, stage by stage, from the model's time stamps (`letnull_model stamps`, run by hand on the tables that the clean-clone run's `model` bench characterised from the extracted half):

| Stage | tt (ns) | ss_hot (ns) | Architecture's budget (ns) |
|---|---|---|---|
| driver, trace and receiver input | 0.272 | 0.345 | 0.2 |
| the 16 bits of the word, integration of the last | 9.991 | 9.968 | 10.0 |
| integration end to the sampler clock | 0.032 | 0.036 | 0.3 |
| sampler clock to the nibble load that closes the word | 1.400 | 1.400 | at most 1.25 |
| nibble load to the 200 MHz capture edge | 2.319 | 2.337 | at most 5 |
| capture edge to the 100 MHz word register | 5.000 | 5.000 | at most 5 |
| total | 19.013 | 19.086 | at most 21.75, against 25 |

Two stages exceed their rows of the architecture's budget. The input path takes 0.27 to 0.35 ns against 0.2, and the load that closes a word waits a whole clock cycle and the 150 ps hold after its sampler clock when half A closes it, so it takes 1.40 ns against 1.25. The total stays under the budget because the alignment leaves the load 2.3 ns before the capture edge.

The model runs 4.4 to 4.6 million wire-bits per CPU second in 36 to 39 MB (model bench of the clean-clone run). It refuses a missing or garbled parameter file, a corner with no table and a code out of range.

## Use

Run the typical lane on the codes that the logic trains on the model, with the drawn half extracted by `signoff` in both halves (11 to 14 CPU minutes at tt in the clean-clone runs, in up to two ngspice processes):

    make layout
    signoff sim signoff/letnull.toml lane --corner tt

Other targets: `make test` (the tests, in parallel), `make lane CORNER=tt` (the lane by hand, on the schematic half unless the cells file holds a drawn one), `make plots`, `make model` (builds `build/model/letnull_model`), `make char CORNER=tt` (the model's tables), `make model-bench CORNER=tt`, `make logic-bench`, `make reset-test`, `make rtl-units`, `make crossed` (each block's shortest bench at the crossed corners, written to `doc/crossed_corners.rst`), `make held-vref` (codes trained at one temperature and supply and held at another, `TRAIN=-40,1.89 HOLD=125,1.71` by default) and `make held-vref-grid` (a code's threshold against the full bits over the temperature and supply range).

Sign-off needs the `signoff` command of this machine, which judges every row against `signoff/letnull.limits.toml` and the drawn half against `signoff/rxhalf.limits.toml`, copies of the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

    make layout
    signoff run signoff/letnull.toml
    signoff run signoff/rxhalf.toml

The Python packages are in `requirements.txt`; ngspice 45, Icarus Verilog, Verilator, Yosys, KLayout's Python module, Magic, Netgen and the SKY130 kit under `$PDK_ROOT` come with the machine. CI (`.ci/run`) builds the model and the layout, runs the tests, runs `signoff run` on both configurations side by side, prints `signoff/pending` and the known test misses, and reports its wall and CPU minutes. The last clean-clone run, on 99e9dda (this release less its documents and the reasons in `signoff/pending`), took 32 wall and 131.7 CPU minutes on 8 cores: 478 tests passed with 8 known misses, `rxhalf` ended SIGNOFF PASS with its layout fault caught, and `letnull` ended SIGNOFF OPEN with every fault caught. Against the architecture's CI table, by their own counters, the tests took 17.4 CPU minutes against 15 (the held-code test 6.7 of them), the lane 44.8 over three corners against 50, and the model bench's characterisations alone 16.2 against the model row's 12. The offset bench, the phase mux and channel, the faults' reruns, the drawn half and the logic bench and reset test took the other 53 together, against 65 for their rows, and are not counted apart. So the tests and the model bench are over their rows, while the total stays inside the 150 CPU minutes allowed before the flow. The same benches took 104.3 and 121.7 CPU minutes in the clean-clone runs on dd287f4 and 7fa481a on the same machine, and 246 and 253 for the release before (on 31d5ca8 and 8be91f7, without the held-code test), so at the costliest a 2-core machine would need over 120 minutes. The characterisation is the largest lever: it runs nine times (in each lane and model bench and in the trim fault's three reruns), and its level run carries the six trim DACs' 192 transistors.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/crossed_corners.rst`: each block at the crossed corners, written by `make crossed`.
- `doc/channel_loss.png`, `doc/eye_tt.png` and `doc/training_tt.png`: the channel's loss, the typical eye at the sampling instant from the lane bench on the extracted half (`signoff sim` at tt on this release's netlists), and the model's training of 16 wires on the tt tables with the wires skewed over about ±1 UI (`--skew-ps 600`), so the loops walk in and then hold, generated by `scripts/plot_channel.py`, `scripts/plot_eye.py` and `scripts/plot_training.py`.
- `doc/layout_rxhalf.png`: the drawn receiver half, rendered from `build/layout/letnull_rxhalf.gds` by `scripts/plot_layout.py` with KLayout in batch, drawn layers in colour and port labels on top.
