# Letnull

Letnull is the receive slice of a 16-wire die-to-die link on a silicon interposer, built in SKY130. Each single-ended wire runs at 1.6 Gb/s (UI 625 ps) beside a forwarded 800 MHz clock. Two integrating receivers per wire take turns, one per clock half, and three StrongARM samplers on each decide the bit and flag a lost level against ±Vref. The phase of every wire is tracked by an integrating baud-rate Mueller-Muller phase detector built on those samples, so the slice needs no edge samplers and no delay trim set once at test.

This release holds the data path of one wire on transistors (about 1,000 of them), carrying PRBS7 through the driver, pads and a 3 mm channel into the deserialisers without error at the typical, slow-hot and fast-cold corners. The logic, the model, the layout and the integration model are not built yet (see `signoff/pending`).

```
 far die                          interposer, 3 mm                    near die, one wire
 bits ──► driver ─► 150 fF ══ RLGC trace, two neighbours ══ 150 fF ─► rxin ─┬─► rxhalf A ─► 3 deser (d, ep, en)
 clk  ──► driver ─► 150 fF ══ RLGC trace ══════════════════ 150 fF ─► clock receiver load
                                                16 bench phases ─► phasemux ─► clkgen ─┴─► rxhalf B ─► 3 deser
                                                                  ▲ Gray code     int, rst, smp for each half, div
```

## Results

| Figure | tt | ss_hot | ff_cold | Limit |
|---|---|---|---|---|
| PRBS7 errors through the lane, of bits compared | 0 of 264 | 0 of 264 | 0 of 264 | 0, at least 254 bits |
| Eye height at the sampling instant (mV) | 461.6 | 358.1 | 584.1 | at least 80 |
| Full-bit level, one / zero (mV, half A) | 276 / −249 | 228 / −191 | 336 / −310 | |
| Energy (pJ/b) | 3.73 | 3.46 | 4.02 | at most 12 at tt |
| Phase-detector updates per bit, data 1.5 steps off | 0.362 | 0.087 | 0.269 | at least 0.35 |
| Updates pointing back to the centre (%) | 89.7 | 64.3 | 79.1 | at least 95 |
| Phase step, smallest / largest (ps) | 68.4 / 92.3 | 66.8 / 93.3 | 70.4 / 88.7 | 40 / 120 |
| Glitches over every step up and down | 0 | 0 | 0 | 0 |
| Channel loss at 800 MHz, pads excluded (dB) | 2.000 | 2.67 | 1.53 | 1.9 to 2.1 at 25 °C |

All lane, phase and energy figures are from the schematic, made by `signoff run signoff/letnull.toml` (benches `lane` and `phasemux`) in a clean clone of this release; the channel's loss at ss_hot and ff_cold comes from `signoff sim signoff/letnull.toml channel` at those corners, since the row binds at 25 °C only. The phase-detector rows are not met and stand in `signoff/pending` with their cause. The logic's, the model's and the layout's rows are not measured yet.

A short transistor run proves no low error rate: the lane compares a few hundred bits per corner, and no error rate is claimed from it. ngspice's devices are silent in transient, so these runs carry no noise.

Until the logic and the model exist, the lane bench chooses its own codes at each corner, and prints them. The phase code comes from the measured delays of the clock path (mux and clock generator to the `int` edges, for the codes around the predicted one) and of the data path. The samplers' thresholds are measured in use, on a receiver half with its clock generator and a stepped input, because the integrator's floating outputs take back about half of a code's offset. The data samplers sit at the code that nulls their offset. In the main run the error samplers sit near 0.80 of a nominal 250 mV, and in the two phase-detector runs at 0.80 of each half's full-bit level measured in the main run.

## Blocks

Each block is one hand-written subcircuit in `netlists/`. The leaf blocks are the sign-off cells; `letnull_rxhalf` and `letnull_rx` are parents included by the decks.

| Block | Ports | Function |
|---|---|---|
| `letnull_driver` | `in out vdd vss` | Four inverters and two `res_high_po` legs, about 70 Ω out at tt. Drives data, the forwarded clock and both neighbours. |
| `letnull_rxin` | `pad ref out vdd vss` | Compensated resistive and capacitive divider by three around `ref`; the pad sees no termination. |
| `letnull_integrator` | `in ref int rst equ outp outn ibias vdd vss` | Low-threshold NMOS pair against `ref`, switched onto the outputs while `int` is high, PMOS precharge while `rst` is high, tail reset between windows. `equ` (the architecture's `eq`, renamed since ngspice reads `eq` as an operator) shorts the outputs for offset calibration. |
| `letnull_sampler` | `inp inn clk s m6..m0 q vdd vss` | StrongARM with a low-threshold input pair and a trim pair set by two R-2R ladders from the signed code. `q` = 1 when `inp - inn` exceeds `+m·LSB` (`s` = 1) or `-m·LSB` (`s` = 0). |
| `letnull_phasemux` | `p0..p15 g3..g0 clk vdd vss` | Four-level transmission-gate tree, Gray bit j at level j, so a step moves one level between two adjacent phases. Each bit is synchronised by a flop and a latch and changes only while both adjacent phases are low, which keeps every step free of runts. |
| `letnull_clkgen` | `clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vdd vss` | Windows, hold and precharge for both halves, sampler clocks, and the ÷4 clock `div`, started by `sync` and slowed by one clock cycle for each `slip` pulse. |
| `letnull_deser` | `din clk div q3 q2 q1 q0 vdd vss` | 1:4 deserialiser, six per wire, shifted by the other half's sampler clock and loaded on `div`. `q3` is the oldest bit. |

The channel (`channel/`) is our own model of the interposer: ten RLGC sections over 3 mm per wire with skin-effect and dielectric branches, copper's temperature coefficient, coupling to one neighbour on each side, and 150 fF of pad and ESD capacitance at each end. It is no model of any standard's channel.

## Use

Run the typical lane and print its figures (about a quarter of an hour, in up to three ngspice processes):

    make lane CORNER=tt

Run the tests:

    make test

Sign-off needs the `signoff` command of this machine, which judges every row against `signoff/letnull.limits.toml`, a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything failing stands in `signoff/pending`.

    signoff run signoff/letnull.toml

The Python packages are in `requirements.txt`; ngspice 45 and the SKY130 kit under `$PDK_ROOT` come with the machine. CI (`.ci/run`) installs the packages, runs the tests, runs `signoff run` on each configuration and prints `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review findings, their fixes and the tests that cover them.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/channel_loss.png` and `doc/eye_tt.png`: the channel's loss and the typical eye at the sampling instant, generated by `scripts/plot_channel.py` and `scripts/plot_eye.py`.
