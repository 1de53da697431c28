Design failures
===============

Each failure met while building the lane, with its cause and the fix. Where no fix was made, the entry says so.

Driver and channel
------------------

- **Pad edge too slow at ss_hot.** The first driver (leg about 50 Ω, NMOS 30 µm) gave a 257 ps near-end fall at ss_hot against 250 ps. Fixed with a 40 µm NMOS, a 160 µm PMOS and a larger third stage: 225 ps, with 70 to 71 Ω at tt.
- **Trace inductance too high.** The skin branches add about 0.09 nH/mm of internal inductance, so 0.36 nH/mm external gave 1.35 nH in all. Fixed with 0.31 nH/mm external and the DC resistance retuned.
- **Ones wider than zeros at the pad.** On a bench of the lane's data path (two bench inverters, driver, channel with still neighbours, receiver divider; schematic, 51 bits a corner), ones left the far pad 38.8, 37.4 and 51.4 ps wider than zeros at ss_hot, tt and ff_cold (43.7 ps in a lane run at ss_hot), which the phase detector read as a timing offset. One predriver node drove both output devices, and the output inverter is sized 4:1 for equal on-resistance, so its trip point sits well above mid-supply: a falling pad edge waited for a slow, PMOS-limited rise of ``n3`` to reach it, while a rising edge began early in ``n3``'s fall. The narrow first stage also gave slow ``n1`` and ``n2`` edges, whose timing against trip points that move with the corner shifted the excess by about ±25 ps, so no single width suited every corner (``XMP2`` at 4.9 µm gave −13.0, −7.7 and +14.3 ps). The output PMOS and NMOS now have predrivers of their own, each sized so that the device switching off turns off before the other turns on, and the first two stages are 1.4 times wider: −5.9, −2.8 and +0.8 ps at tt, ss_hot and ff_cold, and −8.2 to +4.7 ps at the crossed corners (pad-edge deck, 24 bits and their complement). With the predrivers split alone the locked corners were within ±8 ps, but ss_cold gave −22.9 ps and ff_hot_low +25.8 ps.
- **ngspice has no ``pi``.** Expressions that used it stopped the run. The constant is written out.
- **Braces in ``meas`` inside ``.control`` are not evaluated.** Such measures printed nothing; they are ``.meas`` lines in the netlist now.

Receiver input and integrator
-----------------------------

- **Windows 48 ps late in the block bench.** The bench assumed 45 ps of buffer delay where the buffers took about 110 ps, and the late windows looked like memory. The bench now measures its buffer delay, and the test checks that the windows are centred.
- **Memory through the mirror gate.** The tail swings from ground to its working point every window and kicks the mirror gate, which recovered over about one period: a one left 0.09 to 0.12 V0 on the next bit at ss_hot. Fixed with a smaller mirror and 400 fF on ``ibias`` (at most 0.02 V0 now).
- **Amplitude drift through the input divider.** The resistors' body capacitance delayed the resistive path, and the amplitude at the output moved ±7 % over nanoseconds. Fixed with a MIM capacitor from the pad to the joint of the upper resistors (±3 %).
- **Slow hand-over in the pair.** With a 4 µm pair, a one 1.5 steps late kept 0.87 of its level at ss_hot, since the tail capacitance must slew between the one and zero operating points. A 2 µm pair brought it to 0.79 at ss_hot and 0.75 at tt. Replaced by the rebuild below.
- **Ones kept level that zeros lost.** With the divider at one third (±0.3 V at the pair) the tail followed the larger of ``in`` and ``ref``: 0.44 V during a one and 0.19 V during a zero at tt. A rising edge dumped the tail's charge into the one side, and after a falling edge neither device conducted until the tail current had slewed the tail down (data 1.5 steps late at tt: a one after a zero kept 0.89 V0, a zero after a one 0.70). The divider is one sixth now (±0.16 V at the pair), so the tail moves 0.13 V between a one and a zero, and the pair shares its source diffusion to cut the tail's capacitance.
- **Tail collapse between windows.** With the NMOS window switches open the tail source pulled the tail and both drains to ground, and each window began by recharging the tail through whichever device the bit then present turned on (ss_hot: ones +189 mV against zeros −158 mV). The tail current now flows all the time and is dumped to vdd through hvt PMOS devices outside the window, so the tail keeps its working point, and the tail reset to ground is gone.
- **Equaliser released 150 ps into the window.** The wide equaliser's gate was released by ``rst`` through two 0.84 µm PMOS in series and reached 1.48 V only 220 ps after ``int`` rose, so the outputs stayed partly shorted. The wide equaliser follows ``equ`` alone now, and a small one is released with the precharge.
- **NMOS window switches shortened the window.** With their sources near 0.85 V they conducted only once ``int`` passed about 1.6 V, which cut 24 ps from the start and 19 ps from the end of a 575 ps window. They are PMOS switches on ``intb`` now.
- **Drain memory.** While the current was dumped, the drain of the side that had conducted sat about 60 mV lower and cost 0.04 V0 on a differing next bit. The drains are shorted outside the window.
- **Switches still open while the samplers decided.** With a 1 µm ``intb`` inverter PMOS, ``intb`` was still at 0.71 V 45 ps after ``int`` fell at ff_cold, after the samplers had fired. The PMOS is 2 µm now.
- **Hand-over short of its budget.** With the real clock generator's windows, at ss_hot a one after a zero kept up to 0.718 V0 with the data 1.5 steps late (budget at most 0.70), and at ff_cold isolated bits of half A kept 0.885 V0 centred (budget at least 0.90). The tail follows the larger of ``in`` and ``ref`` (0.30 V for a one, 0.175 V for a zero at ss_hot), where the mirror gives 25.0 against 22.9 µA, so a zero next to a one took less off it than the reverse; longer or wider mirrors still moved 3.5 to 7 % and added tail charge, which also favours ones. At ±0.15 V the pair steered over most of the received edge, so half A's 595 ps window at ff_cold took in both neighbours' edges, and moving the window 8 ps changed nothing. The divider is one fifth now, the pair 4 µm, ``outn`` carries 8 % more capacitance than ``outp`` so both signs ramp alike, and weaker dumps start the integration on the drains earlier: 0.694 and 0.909 V0 in the block runs, and the integrator's test passes at all three corners. A rectangular window with step data keeps 0.708 V0 at ss_hot's 552 ps, so the margin is about 5 ps of window length.
- **Held error threshold above V0 when hot.** Codes trained at −40 °C and 1.89 V put the held +error threshold at 1.106 V0 and the −error threshold at 1.056 V0 at 125 °C and 1.71 V (held-code bench, typical process, extracted half), above every full bit, and the phase detector gave 0.088 updates a bit with 58 % right. On the threshold bench with the integrator's input stepped to the level that the input divider passes from a full-swing pad, one code's threshold against V0 varied by a factor of 1.35 over −40 to 125 °C and 1.71 to 1.89 V at tt (1.29 at ss, 1.50 at ff). The inner nodes showed three causes. The mirror's 1 µm diode against 2 µm tail fingers differed in threshold by their widths, which counts for more at the small overdrive of the cold diode, so the tail took 5.24, 4.69 and 4.25 times the bias current at −40, 25 and 125 °C (operating point, 7 µA in) and V0 fell 32 % with a constant bias. The 82 kΩ from the supply raised the bias 18 % from 1.71 to 1.89 V and V0 26 %, against 15 % for the threshold step. And at a fixed tail current V0 still lost about 10 % from 25 to 125 °C: half of it in the samplers' input capacitance, which grows as their floating tails let the input devices conduct more when hot (with fixed capacitors in place of their gates V0 lost 5 %), and most of the rest in the pair's steering at ±0.18 V. The ratio test of ``tests/test_thresholds.py`` did not see it, because its V0 comes from a vdd/5 step that steers the pair fully. Tried on the threshold bench, as the largest over the smallest ratio: matched 1/0.25 µm units on 82 kΩ, 1.22, through the supply; matched low-threshold 1/0.25 µm units on 82 kΩ, 1.14; matched low-threshold 1/0.18 µm units on a constant current, 1.08 to 1.10, whose short tail gave the current the supply dependence of the threshold step. That mirror was drawn and run in the lane, where its current moved 9 to 12 % between the tail voltages of a one and a zero (4 to 5 % for 1/0.25 µm units), so ones kept 5 % more level than zeros at ff_cold, and the phase detector there fell from 0.488 to 0.252 updates a bit and from 100 to 90.6 % right; it was dropped. Matched 1/0.25 µm units on a constant 16 µA gave 1.13 and restored ff_cold, but left V0 5 % short of the step's rise from 1.71 to 1.89 V, so a code held anywhere in the range lay at 0.695 to 0.923 V0 on the held-code bench. The mirror is now four 1/0.25 µm units against one, and ``ibias`` takes 11.5 µA from a constant reference and the current of 225 kΩ from the receiver supply (16 µA at 1.8 V), which gives the tail the step's dependence on the supply: 1.08 on the threshold bench and 1.09 on the held-code bench, where a code trained anywhere in the range and held anywhere lies at 0.734 to 0.874 V0, and +0.818 and −0.814 V0 with 0.507 updates a bit toward the centre (100 % right) for the case above. What is left is a bow of about 4 % over temperature, lowest at 25 °C, from the losses at 125 °C above, so a code trained at either end of the range and held at 25 °C lies up to 2 % under 0.75 V0.

Clock generator and deserialiser
--------------------------------

- **Half B's window 20 ps short at ss_hot behind the mux.** In the receiver half A's window was 564 ps and half B's 543 ps at ss_hot's trained code, and over the 16 codes the mean difference was 11, 20 and 11 ps at tt, ss_hot and ff_cold; in the phase-detector run a one after a zero on half B read as full (92.0 % right updates). The block bench drives ``clk`` from bench inverters and showed the halves within 9 ps. The mux's ``clk`` has 135 to 180 ps edges and its duty cycle at mid-supply moves with the corner (13 ps more low than high at tt, 22 ps more high at ss_hot), so the input inverter's trip point sets the split. Its PMOS is 8.6 µm now (was 7.5): the mean differences behind the mux are −2.7, +0.4 and −2.1 ps, and 556 against 553 ps at ss_hot's trained code (receiver clock runs, schematic). A lane run outside sign-off gave 96.3 % right updates and 0.425 updates a bit at ss_hot, and 100 % and 0.504 at ff_cold. A test now walks the 16 codes behind the mux; the mux still moves the difference by −15 to +9 ps from code to code. On the sharp bench clock half A's window at ss_hot is 543 ps, under the 545 ps floor, a listed test miss.
- **Precharge short at ss_cold, open.** At ss 1.71 V −40 °C the window is 552 to 554 ps now, but the precharge is 405 ps against 420. The hold, set by a weak long PMOS, is 220 to 223 ps there against 174 to 182 ps at ss_hot; shortening it would take ff_cold's hold, already 104 to 114 ps in the receiver against the 110 ps floor that the sharp-clock test checks (112 to 114 ps there), further down.
- **Floating dynamic nodes, open.** About 15 dynamic divider, slip and sync nodes have no defined state at the operating point; a keeper on each would cost 15 to 30 devices against 5 left in the clock generator's budget, and a reset tied to ``sync`` would not reach the characterisation's runs, where ``sync`` is high from the start.
- **Hold far too long.** Six inverters at L = 0.5 µm delayed about 1 ns, so ``rst`` rose before ``int`` fell. Fixed with two stages at L = 0.31 µm and two sharpening stages.
- **Unequal holds in the two halves.** One hold chain tapped for both polarities left the halves 40 to 60 ps apart. Fixed with one chain per half.
- **Precharge ended late.** A small PMOS in the NAND and a loaded first inverter let ``rst_b`` fall only 16 ps before the window at tt. Fixed with a wider PMOS and a separate input inverter.
- **Divider raced the deserialiser.** The first divider clock ran on the rising phase of ``clk`` and raced half A's shift edge. The divider is now clocked from half A's hold chain.
- **``smp`` before the end of the window.** At ss_hot ``smp`` rose 1.3 ps before ``int`` fell. Fixed by resizing the two predrivers (``smp`` now lags by 12 to 15 ps).
- **Energy read from a cut window.** An average over a window that the end of the run cut short gave a fifth of the energy. Energy is averaged over whole cycles now.
- **Slow ``rst`` and ``div`` edges in the lean generator.** Minimum PMOS devices in single NOR gates gave 76 to 216 ps edges. Drivers are sized for the real loads now, with a NAND and inverter for ``rst``.
- **A 0.31 V bump on ``div``.** The first counter flop's output stage glitched while its input changed during evaluation. Its middle stage was widened and ``div`` is driven by a plain inverter.
- **Divider timing spread with corner.** Long-channel inverter chains varied about 2× in delay from ff_cold to ss_hot, so ``div`` could not sit 200 to 370 ps after ``smp_a`` at both. The hold is now set by one weak PMOS stage read by a low-threshold NMOS stack, and the divider is clocked from ``rst_a``.
- **Deserialiser lost bits at ss_cold.** At ss 1.71 V −40 °C the NMOS pass gates of the shift latches stored a high a threshold short (0.85 to 1.0 V), at the next inverter's trip, so that inverter half switched and charge sharing with the next latch lost the bit: 6 of 12 words wrong in the crossed-corner run. A weak holding PMOS on each storage node could not be both weak enough to be written and quick enough to restore. Every latch pass gate is a transmission gate now, and each NOR of the non-overlap pair takes the other phase back through the two inverters that drive its PMOS gates (72 transistors, 0 wrong words at every locked and crossed corner).
- **Halves' windows 42 to 65 ps apart in the lane.** Sines through the bench buffers gave the phases up to 44 ps more high time than low time (28 ps at tt, 44 ps at ff_cold), the mux passed that on to ``clk``, and the clock generator's input inverter rose 18 ps slower than it fell on the mux's 125 ps edges, which counts twice in the difference between the halves. The bench phases are now sines squared by a tanh into 70 ps edges (624/626 ps at tt), and the split and ``clkt`` inverters are sized for equal rise and fall delays, with the window-opening, sampler-clock and hold devices retuned: half A's window is 6 to 7 ps longer than half B's at tt and ff_cold in the receiver, and 19 ps longer at ss_hot, where the mux's edges are slower.
- **All-ones words at ss_hot.** An NMOS-only pass gate in the deserialiser's word register wrote a high only to 0.6 to 1.0 V. Transmission gates are used there now.
- **Windows as wide as the UI.** ``int_a`` and ``int_b`` were the two halves of the selected clock, 612 to 633 ps wide, and with the received edges inside the window the centred level fell to 0.82 to 0.83 V0 at every corner. Each window is now a NAND of its clock phase and that phase delayed by two light inverters, so it closes with its phase and the other half opens two gate delays later (gaps of 32 to 74 ps).
- **Load pulse too long at ss_hot.** A NOR pulse timed by a long-channel PMOS overlapped half A's next shift. It is a NAND with its second input delayed through a poly resistor now.
- **No load pulse at all** with a 0.42 µm NAND pull-down or a resistor shorter than about 10 µm. Wider NAND devices and a 16 µm resistor; the margin on the resistor length is small.

Phase mux
---------

- **Steps from 8 to 111 ps at tt.** In four-input gates the delay depended on each input's depth in the stack, about 30 ps per position. Two-input gates with every input once at each depth made every code's delay equal within 2 ps.
- **A leg that never switched off.** A single NMOS pass gate could not lift the enable latch past its keeper, so ``clk`` stuck high. The keeper's pull-down is cut while the latch is open.
- **``clk`` stuck at ss_hot.** The pass gate left the latch node too low to flip the enable. A low-threshold pass device and a low-trip inverter fixed it.
- **Duty cycle of 80 % at ss_hot.** Every stack sat on the falling path. The tree and leg gates were resized.
- **Select too late at ss_hot.** The synchroniser-to-decoder path took about 1090 ps against a window ending near 1070 ps. The flops are clocked from the node before the output inverter now, and the decoder pull-up is faster.
- **Gray code never captured.** A second slave loaded the master's storage node and charge sharing flipped it. That slave is fed from a driven node.
- **Deadlock at power-up at ff_cold.** Both slaves could start with equal literals, so no leg was enabled and the synchroniser was never clocked. The complement slave holds from the true output.
- **Duplicate times in the bench's waveform file.** Seven-digit ``wrdata`` output printed two equal times at ss_hot. Nine digits are written, exact duplicates dropped, and time running backwards still fails.

- **The first mux was too large to simulate.** At about 570 transistors it took more than a third of the lane's simulation time. It was replaced by a transmission-gate tree of 148 transistors, whose select bits change only while both adjacent phases are low.
- **Floating select lines in the tree.** A latch output driving the tree's gates directly was pushed to 2.2 V through the gates' own coupling, and the duty cycle moved from 46.8 to 52.3 % with the code. Each latch now drives an inverter, which drives the gates.
- **Duty cycle set by the stored bits.** Latch clocks taken from the node before the output inverter loaded it by the stored state. Only the two upper bits' latches are clocked there now.
- **A cut pulse that the bench passed.** With every latch clocked from the mux output, a level-0 select moved about 576 ps after its phase fell at tt, inside the 78 ps where one phase is high and the other low, and left a 349 ps high pulse that the glitch count missed. The two lower bits are clocked from a reference phase in the opposite group now, and the bench counts any high or low pulse more than a step (plus 40 ps) away from half a period.
- **Reference taken from inside the group.** The selected phase then carried the reference load, which made a 120.8 ps step at ss_hot. The reference is the complementary phase of the opposite group.
- **Weak output inverter.** Kickback from the clock generator pulled the high level of ``clk`` to 82 % of the supply at ss_hot. The output inverter was doubled.

- **Floating synchroniser nodes at start-up.** The operating point needed gmin stepping, and at ff_cold ngspice's transient fallback: the dynamic stages left six stored nodes at levels set by leakage (``b3`` and ``b2`` at 1.42 V, ``a1`` and ``a0`` at 1.71 V at tt). A clocked hold inverter on each stored node gives them a state; the operating point of the mux alone converges directly at tt and ss_hot.
- **Keepers that could not be overwritten.** Always-on keepers with a 2 µm-long NMOS beat the clocked PMOS stack, and ``a1`` swung only from 0.05 to 0.87 V. The feedback is clocked now and off while the stage writes.
- **Select late at ss_hot.** On the level-0 steps from a group's second phase to its first (1 to 0, 5 to 4, 9 to 8, 13 to 12) the select moved about 96 ps after the window in which both phases are low had closed: the path through the reference tree, the latch and two inverters took up to 633 ps against a 537 ps window, and ``s_n`` lagged ``s`` by one inverter. A single margin figure also hid steps at 19 and 35 ps. A redesign with a second latch for ``s_n`` and a reference per pair reached 21 ps and broke steps and glitches at ss_hot, because a dangling branch of the reference tree loaded a selected phase. The select of level 0 is now split per pair of phases with a second reference tree whose leaves never reach a phase of the selected group, and ``s`` and ``s_n`` come from two latches that switch together: 117, 60 and 50 ps of margin at tt, ss_hot and ff_cold.
- **Select late at ss_cold and early at ff_cold.** At ss 1.71 V −40 °C the margin was −44 ps. The flop's second latch of bits 0 and 2, built from minimum devices, drives the select latches of its bit and reached only 1.0 V in half a period, so ``s0a`` moved 44 ps after its window closed and ``s2`` 20 ps after. Wider latches brought it to −2 ps. The rest was the reference tree node ``q3``: it reaches its latches through two small transmission gates and carried the bit 1 flop and latches, the ``s0a`` latches and a six-latch clock inverter, 8.5 µm of gate, so at ss_cold it passed 1.1 V about 380 ps after its phase fell and the clocked keepers held the ``s0a`` latches until then. At ff_cold the worst step was on the other side: ``s1_n`` rose 51 ps after the level-1 window opened on the 10 to 9 and 2 to 1 steps, because ``d1`` fell straight on ``q3``'s rise and that window opens only 156 ps after ``q3``'s phase falls. Bit 1 now runs on ``hck`` and ``jck``, one and two inverters after ``q3``, and the ``s0a`` clock inverter drives only its two latches and trips low, so ``q3`` carries 5.6 µm. Phase mux bench: 158, 80 and 75 ps at tt, ss_hot and ff_cold, 89 ps at ss_cold and 127 ps at ff_hot_low (block runs, schematic), steps 58 to 116 ps, no glitches. Tried and dropped: a buffer on ``q3`` (−52 ps), doubled select drivers (−21 ps), doubled gates into ``q3`` (−7.6 ps), bit 1 moved to ``r3`` (−1 to 16 ps at ss_cold, 50 to 95 ps less for ``s0b``), wider level-3 gates with an unskewed clock inverter (44 ps at ss_cold).

Sampler
-------

- **State-dependent offset.** A NAND latch straight on the StrongARM outputs loaded them by the held state, a 33 mV offset that followed the last decision. Buffers before the latch removed it.
- **DAC gates from the bias node.** Gates driven by NORs powered from the bias node were barely on and reversed some codes. Replaced by a pass-and-pull-down network.
- **Unequal charge from long devices.** DAC units with sources on the clocked tail injected channel charge in proportion to W·L, so the long low bits were far too strong. Sources moved to ground.
- **Upper bits fought the reset.** DAC units from the internal nodes to ground conducted during precharge against minimum reset devices, so large codes lowered the precharge level.
- **Too slow.** The internal nodes discharged fully before the latch regenerated (190 ps for 5 mV at tt). Low-threshold cross-coupled devices, a wider pair and driven output latches brought it to 141 ps at tt and 196 ps at ss_hot.
- **Random flips without the internal reset.** With the reset of the internal nodes removed they started each decision from a level set by the last one. The reset was put back.
- **DAC compression above code 32.** A PMOS summing mirror ran out of headroom (sum node 0.26 V at code 127), so the step fell from 5.7 mV to 0.45 mV per code.
- **History-dependent trips at large codes.** The clocked foot and the drains kicked the DAC gate nodes every cycle, so the trip followed recent decisions.
- **Current units too strong at minimum size.** One minimum device at full gate drive moves the trip by 76 mV, and long units load the internal nodes so much that the trip moves the wrong way. The DAC now sets the gate voltages of a trim pair from two R-2R ladders.
- **Sign switches as source followers.** In the drain path they compressed the range about threefold. Moved to the source side.
- **Trim pair on its own clocked foot.** Its source nodes precharged to gate less Vt, so the pair turned on late and the response was non-monotonic above code 96. The trim pair shares the main tail now.
- **Unequal sign-switch gates.** One gate from the pin and one from an inverter gave a 15 % sign asymmetry through clock kicks. Both are driven by equal inverters now.
- **Trim gates pumped by channel charge.** A gate reached 1.93 V during precharge. 50 fF MIM capacitors hold them.
- **Compression near full scale, still open.** The trim current through the shared tail grows with code and the reference device turns off near ±127, so the step falls from 4.9 mV to about 2 mV per code. The lane bench measures the trip at the codes it uses, so the loop is unaffected, but the step is not uniform.
- **Trim halved on the integrator.** Code ±64 gave ±125 mV on the integrator against ±230 mV from 1 kΩ. The three samplers' precharge lifts the floating outputs through the input gates to about 1.9 V, the input pair then holds the shared tail near 1.3 V, and the trim pair (gates at 1.26 ± 0.29 V) starts late and weak. From 1 kΩ, code 64 gave 226, 88 and 60 mV at a common mode of 1.65, 1.86 and 1.98 V, while the trim's own kick on the outputs was 5 mV. Fixed with a 10 µm tail, trim ladders centred at 0.78·vdd with a swing of 0.22·vdd, and a 4.5 µm trim pair: 2.95 mV a code in use at tt, and the range covers 1.25·V0 at every corner (by 2.9 % at ff_cold).
- **Threshold runs not converged.** At ngspice's default ``trtol`` with a 20 ps step, code 64 in use read 143 mV against 124, 112 and 110 mV at 10, 5 and 2 ps. The threshold decks run with ``trtol=1`` now (111 mV at 20 ps).
- **Operating point failed at ff_cold** in the threshold bench, through gmin and source stepping to a stalled transient operating point. Fixed with ``rshunt=1e12``.
- **Held code drifted with temperature.** At tt process a code's threshold over V0 moved +22 to +27 % from 25 to 125 °C against ±10 %. At the decision the sign switches in the trim pair's sources barely conducted (their source node 0.2 V above the tail), so the trim pair ran in weak inversion (gm/Id of 25 against 4 to 7 for the input pair), turned on late, and earlier when hot. A ``res_xhigh_po`` ladder (no temperature coefficient in the models), ladders centred at 0.9·vdd with the switches kept (+16 to +25 %) and 0.15 µm trim devices (flat threshold while V0 moves ±11 %, −10.4 % at −40 °C) did not fix it. The sign now swaps the ladders onto the gates of one trim pair on the tail, and the trim devices are 5.6/0.35 µm, whose gm falls with temperature about as fast as V0: the held ratio moves at most 3.3 % at tt and 5.3 % at the ss and ff processes.

Offset bench
------------

- **A search restarted at every step gave wrong codes.** At tt, sample 4, the +error sampler ended at code −32 and sat at −24.6 mV in use: after each restart the clock's kick lifted its trim gates' common level from 1.44 to 1.51 V over about 15 ns, so the counted windows read a code that had not settled. The search is one continuous run now, with a blank before each step.
- **Measures kept stale decisions.** The run stopped 2 ps before the measured sampling edge plus its read delay, so the ``meas`` fell outside the data and kept the previous trial's value. The run stops 50 ps after the read now.
- **Level crept through the input divider.** A held trial step pulled ``ref`` through the divider's bottom leg, and the level moved 0.2 to 0.4 mV a window. The trial input goes through 1 kΩ and 30 fF instead.
- **Operating point at ff_cold.** The clock generator's dynamic divider, slip and sync nodes float (near 1.0 V under gmin stepping), so every offset run needs gmin stepping there; ``.ic`` on those nodes did not cure it. The nodes are not given a defined state yet.
- **Residual after trim over 12 mV.** Over 20 mismatch samples the worst residual was 18.7 mV at tt (7 samples over 12 mV) and 20.1 mV at ss_hot, with final codes clustered at ±1, 3, 7 and 15. The bench's search did not match the logic's (three votes, no verify), and three faults of the bench itself caused the clustering, listed below. The bench now runs the logic's search and verify, four votes a step and a 2–2 tie as not above.
- **Offset decisions were numerical.** Through the latch's regeneration the run took 20 to 40 ps steps, and thresholds landed tens of mV from a run at 1 ps steps (tt sample 18: 15 of 27 decisions differed). A breakpoint source was meant to put a step every 4 ps around each counted sampling edge, but it never acted (see the next entries but one), and the bench now runs at ``trtol=1``.
- **Blanks shorter than the trim ladders' settling.** The ladders' deep bits settle in 10 to 20 ns through the 600 kΩ ``res_high_po`` legs and their body capacitance, and the old bench blanked 5 to 17 ns, so it decided on codes that had not settled. A bench that blanked the logic's 5 words cost about 195 CPU s a sample.
- **Trim ladders too slow for the logic's search.** A decision reaches the word register up to 21.75 ns after its window, so the logic's five-word blank counted decisions made about 28 ns after a code change, and at ss_hot a 63 to 64 carry was still 3 codes off at 50 ns and needed 95 ns to reach 0.2 LSB. The legs are 80 kΩ now (80 µm, each length counting the resistor's head of about 1 kΩ so that 2R stays twice R). Fed straight from the 4 kΩ ladder outputs the trim gates relaxed within each half period and lost the clock kick's held difference, which adds to the trim, so the step fell by 13 % and the range at ff_cold to 1.22·V0. A 12 kΩ feed to each trim gate brings the step back (3.61 mV at ff_cold, range 1.38·V0), and a 64-code step settles to 0.2 LSB in 13 ns at ss_hot. The blank is four words, and the offset bench counts from the window whose decision the logic counts first (18.75 ns after the change), about 75 CPU s a sample. The ladders draw 120 µA a sampler, 0.8 pJ/b a wire.
- **Trials started 6 windows after verify.** The last verify round left a ladder one LSB away, often across a carry, and ``d`` at code 15 read 12 mV off. The trials now wait 100 ns.
- **Bench clock jitter.** Sine-driven inverter chains, and pulses parked during blanks by moving their delay, lost the breakpoints, and the edges moved by up to 15 ps between windows. The clock generator is replaced by three bench pulses into inverters sized like its final drivers (50 % points within 0.5 ps at tt).
- **Gap between −0 and +0.** The sign swapped two different ladders onto the trim gates, and their short pull-up resistors mismatch by about 2 %, so at magnitude 0 the gates differed by that mismatch and the swap gave it opposite signs at −0 and +0. In the sign-off decks the gate difference jumped 4.0 to 11.8 steps from −0 to +0 on the five samplers that ended over or near 12 mV, against one step elsewhere, and over 20 tt mismatch seeds of the sampler alone the jump ranged from −9.3 to +7.8 steps. The search and verify never compare the two zeros, so those samplers ended at −0 up to 24.9 mV off. The trim now takes one offset-binary code (bit i = s xnor m_i, top bit s) on two equal 8-bit ladders, one fixed on each trim gate, so −0 sits one step below +0 and mismatch moves every code alike: over 20 tt seeds the −0 to +0 step is 0.14 to 1.87 steps. A leg is 2R less its driver's 260 Ω, because at a full 2R the middle step, where every bit changes, came out 0.27 step short. Built into the sampler first, the conversion took 38 transistors a sampler (47 to 85) and doubled an offset sample's CPU. It now sits in the logic, whose ``sampler_codes`` port carries the ladder code, and each bit drives the two legs through one and two inverters, so the legs still see 260 Ω. The sampler has 55 transistors, an offset sample at tt takes about 68 CPU s instead of 125 (samples 1 to 3, reruns of the sign-off decks), and the trip points from 1 kΩ are unchanged at 0, −0, ±1, ±5, ±64 and ±127. Removing devices reorders the mismatch draws, so an offset sample of a given number is a different draw after the change: with 30 unconnected devices in place of the removed ones, samples 1 to 3 at tt gave the old codes and residuals exactly.
- **Resolve measured off-centre.** With no code at zero trim, ±5 mV around code +0 gave sampler a about 1 mV of overdrive at ss_cold, and it took 327 ps. The timing bench now centres its inputs where the two sides resolve equally fast: 209 ps at ss_cold and 182 ps at ss_hot against holds of 220 and 203 ps, and 130.6 ps at ff 125 °C 1.71 V against 120 ps, still a miss (see the crossed-corner record).
- **History-dependent threshold at ff_cold, a step artefact.** In one offset-bench sample at ff_cold the data sampler ended unverified at +18 with −19.2 mV left, as if its threshold followed its last decision by 18 mV. The bench's breakpoint grid never acted, because ``alter`` gives a PULSE source new values during a run but sets no breakpoints (a small RC deck in ngspice 45 steps at 50 ps over the altered pulses, and every 4 ps over the same pulse written in the netlist). The counted windows therefore ran with 17 to 28 ps steps across the close of the window and the rise of ``smp_a``, and 11 ps steps through regeneration, and the steps into each edge followed the window before. At +16 with the outputs equalised, two windows at the same level of −0.86 mV reached the edge with ``xp − xn`` at −9.8 and +12.7 mV and decided 1 and 0. At 0.5 ps steps the threshold in use is 13 to 17 mV at +18 after either decision, and 4.8 to 6.4 mV at +15. ``trtol=1`` gives 5.2 to 6.3 mV at a twelfth of the 0.5 ps run's CPU, while a 4 ps step limit is about 5 mV off at 2.5 times the default cost. The bench now runs at ``trtol=1`` without the grid: on the old netlist the sample ends at +13, +1 and −6, all verified, with 2.3 mV left (187 CPU s against 155), and codes at ff_cold moved by up to 9 LSB, since the search and the trials had shared the error. On the new sampler, whose mismatch draws differ, the 60 samples (``signoff sim`` of the offset bench, schematic, about 85 CPU s a sample) leave at most 4.9, 4.7 and 5.8 mV at tt, ss_hot and ff_cold.
- **Decision memory of about 1 mV, open.** After a one, ``tp − tn`` sits 0.5 to 0.6 mV lower at ff_cold and 0.8 mV lower at ss_hot (0.16 and 0.3 LSB of gate), recovering by a factor of 0.2 to 0.35 a window, which raises the next threshold. At ss_hot sample 1 a larger term of the opposite sign moves ``ep`` at −5 from 3.4 to 3.6 mV after a one to 4.4 to 4.6 mV after a zero. It follows the decision, not the input, and stays with the output latch held and with the trim gates tied to their ladders; not isolated.
- **Samplers decide before the window closes, open.** In the offset bench, at the 50 % rise of ``smp_a`` the integrator's switch gate ``intb`` is only at 0.28 V at tt, 0.04 V at ss_hot and 0.55 V at ff_cold (sample 1, sign step), so both PMOS switches conduct for the first 20 to 40 ps of the decision and the pair still drives the outputs. The residual after trim follows this hand-over by picoseconds: with ``int`` moved 2.2 ps earlier the ff_cold codes moved by 2 to 5 LSB and the residuals of samples 1, 6 and 19 went from 2.4, 14.1 and 12.8 mV to 8.2, 8.3 and 3.1 mV, in runs whose breakpoint grid did not act (see above), so those figures should be measured again. The bench's pulses use the tt timing at every corner. Not fixed: the window should close before the samplers' clock rises at every corner, through the clock generator's split or the integrator's switch drive.
- **Cost.** A sample took about 110 CPU s. Of its 220 windows, 190 are the search and verify steps, each 15 blank windows and 4 counted, and about 75 of the 97 time points a window follow the 12 pulse corners. KLU and saving only the measured vectors took it to about 90 s with identical codes and residuals on 9 samples. Merging near-coincident pulse corners saved 26 % of the points but moved codes (see the entry above), and smooth clock sources made decisions flip from vote to vote.
- **Clocks parked in the blanks.** Holding the bench clocks through the blank and settle windows, and restarting them 6 windows (``smp`` 7) before each counted window, cut the Newton iterations by 34 %, but the trim gates' kicked level recovers by only a factor of about 0.44 a window at tt and 0.53 at ss_hot, and one code of ss_hot sample 20 moved by one step with two fewer verify rounds. Not adopted.
- **Residual resolved only to its bracket.** The trials stop at 1 mV brackets and break near-ties on microvolts, so a sample's residual is reproducible only within its bracket (half-widths 0.19 to 1.6 mV); a residual of 12.06 mV against the 12 mV limit is not resolved by the bench. Not changed yet.
- **Curve replay off the logic's code by one step.** To cut the bench from about 85 to about 28 CPU s a sample, the logic's search is replayed on a threshold curve of each sampler measured at a few codes, and the residual is measured on transistors at the code the replay ends on. The curve is taken with the outputs free, but the logic searches with them equalised, and a sampler's equalised threshold sits 0.7 to more than 2.3 mV from its free one (tt, seed 2). In 19 of 60 samplers at tt the replay ended one code below the full transistor search, and the residual can then read up to about 3.8 mV low (tt sample 10: 1.16 against 4.94 mV). Not mended; the post script prints a note wherever the final code's equalised votes disagree with the curve (14, 20 and 18 samplers at tt, ss_hot and ff_cold).

Lane
----

- **Error samplers at the wrong level in the lane.** The sampler's trip was characterised from a 1 kΩ source, where code ±64 gives about ±230 mV, but on the integrator, whose outputs float while the samplers decide, the same code gave about ±125 mV, because a code's offset depends on the input common mode, near 1.9 V on the integrator (see Sampler). The first phase-detector runs therefore flagged no bit and gave no update. The lane bench now measures each threshold in use, on a receiver half with its clock generator and a stepped input, and sets the error codes from those runs. The sampler was since resized for that common mode.

- **Threshold sweep lost its flip at ss_hot.** The fine sweep was placed ±12 mV of input around the input that the coarse levels pointed to, but near the full-bit level the integrator is nearly flat, so a small error in level became a large one in input, and the fine sweep missed the flip; the lane bench stopped at ss_hot in the first sign-off run. The fine sweep now spans the two coarse input steps that bracket the flip, and where it still finds none the coarse threshold stands with a printed note.
- **Ones lose too little level on an early window.** In a development run at tt with the first mux, with the data 1.5 steps late, a one after a zero kept about 0.83 of its full level while a zero after a one fell to about 0.55, so the +error sampler at 0.80 of the one level missed many ones, and the truth table turned the pattern 1 0 1 1 into a false late update: 87 % right updates and 0.34 updates per bit against 95 % and 0.35. The integrator's block runs show the same asymmetry (ones whose later neighbour differs kept 0.75 to 0.88 of their level on a late window, zeros 0.61 to 0.67), so it lies in the integrator's hand-over between the pair's devices; the exact mechanism was not isolated. Not fixed; the rows stand in ``signoff/pending``.
- **Stale bits in the first words after sync.** The lane read 2 errors in 264 bits while every sampler decision was right: the word loaded at the second ``div`` edge after ``sync`` held old ``q3`` bits. Comparison started at a fixed 12 ns, meant as the third edge, but the loads move with the phase code: in a lane run at ss_hot with phase 13 the second load after sync fell at 12.5 ns, and its stale bit counted as one error in 264 bits. Comparison now starts at the third ``div`` edge after sync, 256 bits at every code.
- **Lane levels 17 % below the model's table.** The block runs used an 82 kΩ bias resistor while the lane deck kept 102 kΩ. The lane deck now takes the bias and reference resistors from the characterisation through a generated ``.param`` line.
- **Operating point without gmin stepping.** Skipping gmin stepping saved about 20 s a run, but source stepping alone then failed at the 82 kΩ bias and the main run passed 18 CPU minutes; gmin stepping is back on.
- **Phase detector short of updates at tt and ff_cold.** In the sign-off lane the runs with the data early gave 42 updates with 5 wrong at tt (0.331 a bit, 88.1 %) and 44 with 4 wrong at ff_cold, while ss_hot met both rows. Two causes were found. The characterisation measured thresholds in use on half A only and gave half B the same table, while half B's error samplers trip about 0.07·V0 nearer zero on their own clock; both halves are now measured in one run, each on its own phase (tt then gave 0.425 and 96.3 %). The rest was numerical (see the next entry): at ff_cold, with the same parameters and codes, the phase-detector pair gave 36 updates with 3 wrong in the early run at the default ``trtol``, and 64 right updates in each run (0.504 a bit, 100 %) at ``trtol=1``, in runs by hand outside sign-off. The phase-detector runs use ``trtol=1`` now, at about twice the CPU.
- **Phase-detector decisions at default tolerance.** Runs of the tt phase-detector pair that differed only in device bypass or the operating point's path changed 11 to 12 of 127 error decisions against a run at ``reltol=1e-4``, all of them half B's +error sampler at levels of 139 to 156 mV, and ``pd_right_pct`` moved between 92.5 and 96.7 %. The decisions there sit within about 15 mV of the trip, where the latch's regeneration through 20 ps steps decides. At ff_cold the error samplers tripped 10 to 35 mV nearer zero in the lane than in the threshold runs, which already use ``trtol=1``, and their decisions overlapped by 20 to 45 mV.
- **Trim fault stopped the characterisation at ff_cold.** In the clean-clone run the trim-pair fault's rerun of the model bench at ff_cold failed instead of giving a figure: on the faulted netlist one error sampler's threshold lay at the full zero level, the servo pinned the level at −259 mV, and one stray decision among eleven made the threshold measurement raise. A threshold pinned at a full level with at most two stray decisions is now out of reach and filled from the line, as one with no flip at all; a swapped sampler, with many decisions on the wrong side, still raises. A run of the faulted model bench at ff_cold by hand afterwards gave ``cal_fail_flagged`` 0, as tt and ss_hot had in the clean-clone run.
- **Phase-detector runs cost half the lane.** At ``trtol=1`` the two runs took 1,300 to 2,300 CPU s a corner. They now simulate the receiver alone: its pads, the neighbours' and the forwarded clock's are replayed from the main run through ``filesource`` (a PWL source would break the step at every recorded point), the data shifted by ±1.5 steps, and the mux output replayed in place of the mux; the deserialisers stand in as their pin loads. Against the full runs at ff_cold the levels agreed within 2 mV rms, the sampling instants within 3 ps and none of 260 decisions differed, at 259 to 331 CPU s a corner. At ss_hot two +error decisions within about 1 mV of their trip changed (44 right and 4 wrong against 46 and 4).
- **Wrong updates from half B at ss_hot.** In the clean-clone sign-off run with the rebuilt integrator and the phase-detector runs at ``trtol=1``, the run with the data delayed 1.5 steps gave 46 right and 4 wrong updates at ss_hot (92.0 %), all of them half B's pattern 1 0 1 1. The one after a zero keeps 133 to 140 mV, 0.80 to 0.84 of half B's V0, against epb's threshold of 130 mV, so it reads as full. At the trained phase code half B's window is 543 ps and half A's 564 ps in the characterisation's clock table, so the same shift takes less of half B's window into the neighbour. The clock generator's split was balanced for a sharp clock; its input inverter's trip point is now set for the mux's slow edges (see the clock generator's entry "Half B's window 20 ps short at ss_hot behind the mux").
- **Ones kept level on an early window at ss_hot.** In a lane run outside sign-off at ss_hot (schematic, 278 bits in the main run), the run with the window 1.5 steps early (the data late) gave 49 right and 4 wrong updates (92.5 %), all the pattern 1 0 1 1, and ones after a zero kept 0.74 to 0.86 of V0. The integrator is not the cause: a linear integral of the received input over the lane's own windows gives the same ratios within 0.01 for ones. Three effects add up. Ones are 21.5 ps wider than zeros at the pad, about 18 ps of it from the driver (its output stage falls 23 ps slower than it rises), so a one next to a differing bit keeps about 0.04·V0 more than the mean and a zero 0.04 less. The pad edge rises from 10 to 50 % in 44 to 59 ps and from 50 to 90 % in 106 to 150 ps, so early and late losses balance 38 ps after the centre between crossings; the lane measures its centre from that balance (design review R6), and its early run opened the windows 79 and 75 ps ahead of the crossing-centred bit, where the integrator's block test takes 117 ps. The error thresholds in use were 0.76 and 0.72 of half A's V0 in the lane, because the characterisation's level run clocked the clock generator from a sharp bench phase, where half A's window was 534 ps against 556 ps behind the mux (see the next entry). In replays of the main run's pads, removing the rise and fall skew gave 52 right and 1 wrong, and half A's codes at 0.80 of the lane's V0 as well gave 56 and 1. Timing the centre from the crossings instead only moved the miss to the late run (44 right, 4 wrong), so it was not adopted.
- **Characterisation's V0 off behind a sharp clock.** The level run drove the clock generator from a bench phase with sharp edges, while its input inverter is set for the mux's slow edges, so at ss_hot half A's one level came out 155 mV and half B's 164 mV, against 163 and 160 mV in the lane; the error codes, set at 0.80 of those levels, landed at 0.76 to 0.79 of the lane's. The level run now replays one period of the mux output from the clock run, at the last code, placed as code 0's output would be, and gives 163.5 and 159.7 mV at ss_hot (characterisation runs outside sign-off). The whole mux in the level run gave the same levels within 4.5 mV at tt but tripled that run's CPU (254 against 83 s). The replay costs about 35 s more than the bench phase. The pulse response near its edges still differs from the run with the whole mux by up to 15 mV at tt, because the integrators' clock kick at ``rxo`` follows the clock's phase, which the replay places about 6 ps earlier than the mux at code 0.
- **Runs by hand not as sign-off runs them.** Sign-off's ngspice reads an init file that sets ``ngbehavior=hsa``, and the project's own runs (tests, block scripts, ``make lane``) did not. The kit's devices then differ by several per cent away from 25 °C: in the integrator's block run at ss_hot V0 was 148 mV without it and 158 mV with it, and the ss_hot lane gave V0 of 161 mV by hand against 173 mV in the clean-clone sign-off run, with ``pd_direction`` at 100 % by hand and 91.8 % in sign-off on the same netlists and bench. tt agreed within 1 mV. Every by-hand figure at ss_hot and ff_cold in earlier entries carries this difference. The project's runs now point ngspice at ``spice/.spiceinit``, which sets the same behaviour, unless sign-off has set its own folder.
- **Device bypass spoiled the operating point at ff_cold.** ``.options bypass=1`` took about 15 % off a lane run at tt, but at ff_cold the operating point came out with ``ibias`` at 0.013 V instead of 0.79 V, the bias filter then charged through 82 kΩ for about 66 ns, the integrators gave no level for the first 25 ns, and the main run had 11 errors with a −2.1 mV margin. The option was taken out of the lane deck again.
- **Simulation far too slow.** The first whole lane (about 2,300 transistors) cost 10 s of CPU per nanosecond, and ngspice spent over two minutes per run expanding the kit's subcircuits, a cost that grows with the square of the transistor count because every instance carries its own binned model cards. The blocks were rebuilt to a budget of about 1,000 transistors for the lane, and the decks use KLU.

Logic and model
---------------

- **Retrain failed eleven wires in verify.** The search's start was gated by the state's first-word blanking, so a retrain searched from the old codes and picked the wrong sign. The start no longer waits for it, and the search unit bench holds ``active`` low during ``start`` to catch it.
- **Checker loaded a frame late.** It waited for the framed flag, which rises one word after the marker. It loads on the framing event now.
- **Nibble order in the model.** The logic reads each nibble pair half A first, but with the model's deserialiser loading on the rise of ``int_a``, half B's nibble still held the previous cycle's bits. The clock generator's divider counts on ``rst_a``, so a load falls after ``smp_a``; the model loads at ``smp_a`` + 150 ps, and its ``lane`` command counts order errors.
- **Silent words passed the model's check.** With a skeleton logic whose outputs were all zero, both dies sent zeros and delivered words equalled sent words. The confirmation now needs at least 64 changing words of 128.
- **Offset verify never toggled.** Wires failed verify at word 149: "one LSB beyond" was always the magnitude plus one, so for a final code of +0 whose crossing lay below, the beyond code moved the threshold away from the input. A beyond code sitting on the crossing also gave 50/50 decisions that a majority vote failed by chance, and a 2–2 tie could end the search one LSB short. The beyond code now steps toward the other decision (±0 alike), one differing decision counts as a toggle, a round that does not toggle walks the code to the beyond code, and ±127 has no beyond code.
- **Latency followed the sync outcome.** Latency was 21.51 ns after one ``div`` start and 25.26 ns after the other (6 UI), because the later load crossed a capture edge and alignment took up the difference with three more swallows. Two centring slips after every rise of ``sync`` put both outcomes in one capture window: 24.01 or 22.76 ns, a spread of 2 UI, on the limit.
- **UPDATES read zero.** Every write to WIRE_SEL cleared the counters, and the bench selects the wire just before reading. Only a change of wire clears them now.
- **Calibration case at 0.98 of the range was out of range.** The model added 0.98 of the range on top of the sampler's own random offset; the factor now applies to the whole offset.
- **Calibration case of one sign.** The model bench applies only a positive offset of 1.2 times the trim half range, so a trim range that has moved upward (an ``XMTN`` drawn shorter than ``XMTP``) still flags that case, and no model row catches it; the mirrored slip on ``XMTP`` is the circuit fault that the configuration carries. The case now runs once with each sign, and the flag counts only when both runs raise it; a model test pushes the trim table off centre by 0.3 of its half range each way and sees the flag clear both times.
- **Characterisation tolerances below its own reproducibility.** With no other change, a maximum time step of 19.5 ps instead of 20 ps moved the tt characterisation's thresholds by up to 5.1 mV, the integrator levels by 3.4 mV (6.4 mV at ff_cold), the pulse response by 3.0 mV and clock edges by 4.7 ps. The threshold servo leaves its best bracket up to 5.5 mV wide, and its path changes when one level near the trip moves by a millivolt, and clock edges move with the 20 ps grid until the next breakpoint. The cheaper characterisation (samplers held at their bench codes by their drivers' on-resistance in the level and clock runs, about 320 against 630 CPU s at tt) was therefore checked against that spread and by operating points (trim-gate voltages within 0.34 mV of the full sampler), and the model bench's figures came out the same at the three corners.
- **Trim fault's threshold run raises under the sign-off init file, open.** With ``ngbehavior=hsa`` the project test that carries the trim-pair fault through the characterisation's threshold run at tt (codes 0, 16 and 48 only) stops: the faulted ep sampler decides on both sides of every level the servo tries, because a faulted sampler's threshold follows its last decision. The sign-off fault, the whole model bench on the faulted netlist, still gives ``cal_fail_flagged`` 0 at the three corners in the clean-clone run. The test stays in as a listed miss; not mended.
- **Model reads the two zeros as one, partly mended.** The sampler places code −m half a step below the line through the plus codes, and −0 one step below +0, while the model interpolated its threshold table over signed codes and read −0 as +0. The model now decodes the logic's ladder code and gives −0 the midpoint of the thresholds at −1 and +0. Still open: the tables are over signed codes, so a minus code other than −0 is up to half a step (about 1.7 mV) off, and the code file carries −0 as 0, so a trained −0 reaches the lane deck as +0. Next: thresholds against the ladder position (±(m + 0.5)) in the model and the characterisation's line, and −0 in the code file.

Drawn receiver half
-------------------

- **Implant and threshold-marker spacing.** Two separate tap strips left their ``psdm`` 0.35 µm apart (psdm.1), and each lvt device's own ``lvtn`` box, extended 0.05 µm, left 0.30 µm to its neighbour's against 0.38 (lvtn.2). One tap strip serves each row now, and ``lvtn`` is extended 0.2 µm so neighbouring boxes merge.
- **Hold capacitors shorted the trim gates.** A sign error placed each sampler's hold MIM over its own gate riser, so ``gp`` and ``gn`` met the grounded bottom plate (capm and via3 spacing in both decks, and LVS reported two lvt gates and two resistor ends on ``vss``). The capacitors are placed outward from the riser, 1.8 µm from it, which also clears capm.2b_a and Magic's capm.11.
- **Plate tabs and small landings.** A bottom-plate tab met its plate only along an edge, and 0.4 µm met3 landings were under the 0.24 µm² minimum area. The tab overlaps its plate and the landings are 0.5 µm.
- **Tap ends at the sampler's edge.** The tap's local interconnect ended 0.04 µm from the cell edge, which broke li spacing between abutting samplers. It ends 0.1 µm inside and is 0.33 µm tall.
- **Shorted ports.** A ``vss`` tie for a shield track landed on the ``equ`` column, and LVS reported ``equ`` and ``vss`` shorted. The tie was moved, and the shields were later removed in favour of spacing ``outp`` from ``outn``.
- **Via and track spacing after moves.** A capacitor strap's via2 came 17 nm from an output riser's (strap aligned on the riser now), the ``int`` and ``rstb`` columns overlapped in the integrator's channel (tracks swapped), two ``outp`` drops landed 0.1 µm apart on the bus (drops closer than 0.7 µm are joined), and the bias MIM's plate lost its ``vss`` tab when the channel grew (placed from the ``vss`` rail now).
- **Integration capacitance in the wiring.** The extracted outputs carry 22.0 and 24.1 fF of wiring (4.8 fF from one output to the other) and the integrator's drains another 9 fF each, against the 13 fF that the schematic estimated. ``XCP`` and ``XCN`` are now about 7.5 and 5.5 fF, sized so that V0 and the output imbalance of the extracted half match the schematic with its estimates at ss_hot (119.9 against 119.7 mV in a DC-input run of the half); ``XCN`` is the smaller one because the drawn ``outn`` already carries more wiring.
- **Samplers that always decided one.** On the first complete drawing the extracted samplers decided one on every bit (63 errors in 127 bits of the ``rxhalf`` bench at every corner). The drawn ``op`` and ``on`` carried about 12 fF each against a 1 fF estimate, ``xp`` and ``xn`` 6.8 fF against 0.5, and ``op`` coupled 2.3 fF to the falling ``xp`` and ``xn`` against 1.0 fF for ``on``, so the imbalance of the wiring decided; 100 ps before the next clock edge ``op`` and ``on`` were still 76 mV apart. Balancing the tracks brought ±5 mV to decide both ways, but the bench still missed at ss_hot (63 errors), where regeneration took 161 ps for ±50 mV against 92 ps on the schematic and 42 mV of imbalance was left 520 ps after the clock fell.
- **Sampler copied its last decision at ss_hot.** With 0.84 µm precharge devices the drawn sampler restored ``op`` and ``on`` only to 1.62 V before the next clock, and their coupling pushed the other node to 1.79 V, so −83 mV decided one. The output and internal precharge devices are 2 and 3 µm now, in two fingers on a shared drain: 0.4 to 0.8 mV of ``op`` against ``on`` is left at the next edge, and the ``rxhalf`` bench makes no error in 127 bits at the three corners (extracted).
- **Threshold followed the last decision by 3 mV.** The trim gates' columns ran beside the drains of the output latch's set and reset devices, so each edge of ``q`` kicked ``gp`` against ``gn`` (0.09 fF each). Keepers placed there only moved the coupling to 0.11 fF and the shift to 2.25 mV the other way. The trim devices sit beside the tail devices now, 0.002 fF from ``q`` and ``qb``.
- **Drawn sampler slow near its threshold, open.** The drawn ``op`` and ``on`` carry 7.7 fF of wiring each and ``xp`` and ``xn`` 6.8 fF, against 1 and 0.5 fF in the schematic's estimates, so regeneration takes 43 ps a time constant and a 1 to 20 mV input resolves 266 to 292 ps after ``smp`` at ss_hot, against the 150 ps hold (92 ps for ±50 mV on the schematic). Latch devices 1.5 times wider gave 38 ps and 8 to 13 % faster decisions and were not taken, since the offset bench had not run on them. The characterisation's threshold servo brings a level within microvolts of the trip, where the first extracted run stopped with "d sampler undecided at a read" one UI after the clock; it now reads each decision just before the half's next sampling instant, which the output latch holds.
- **Phase detector loses updates on the early side, open.** With the extracted half in both halves of the lane at tt (``signoff sim``), the run with the data 1.5 steps early gave 33 right and 3 wrong updates of 127 bits, against 64 right in the late run (0.283 updates a bit, 91.7 % right). Bits beside a differing neighbour on the early side kept 0.746 and 0.751 V0 for ones (halves A and B, up to 0.824) and 0.696 and 0.694 V0 for zeros, against at most 0.70; on the late side they kept 0.62 to 0.64 V0. Two causes lie in the drawn wiring. The reset gate ``rstb`` carries 10.75 fF, partly to ``int``, ``intb`` and ``rst``, which its 0.84 µm PMOS lifts to 1.5 V only about 210 ps after ``int`` rises, so the precharge equaliser bleeds off the differential through the first 150 to 200 ps of the window and the window's start counts less than its end. The tail carries 5.7 fF of wiring and four separate source diffusions, which brings back the tail dump that favours ones (about 0.05 V0). On a copy of the extracted netlist, a 2.52 µm ``rstb`` PMOS brought the early-side levels to 0.686 and 0.698 V0 for ones and 0.65 V0 for zeros with the late run unchanged, and with the tail's wiring also removed to 0.60 to 0.62 V0. The error samplers also trip about 10 mV nearer zero in the lane (124 to 130 mV) than the characterised table for their codes (135.5 to 139.5 mV). Not mended in this release: the fix needs the wider PMOS drawn, the tail's source shared in the drawing, a new characterisation and retrained codes at every corner.
