Design failures
===============

Each failure met while building the lane, with its cause and the fix. Where no fix was made, the entry says so.

Driver and channel
------------------

- **Pad edge too slow at ss_hot.** The first driver (leg about 50 Ω, NMOS 30 µm) gave a 257 ps near-end fall at ss_hot against 250 ps. Fixed with a 40 µm NMOS, a 160 µm PMOS and a larger third stage: 225 ps, with 70 to 71 Ω at tt.
- **Trace inductance too high.** The skin branches add about 0.09 nH/mm of internal inductance, so 0.36 nH/mm external gave 1.35 nH in all. Fixed with 0.31 nH/mm external and the DC resistance retuned.
- **ngspice has no ``pi``.** Expressions that used it stopped the run. The constant is written out.
- **Braces in ``meas`` inside ``.control`` are not evaluated.** Such measures printed nothing; they are ``.meas`` lines in the netlist now.

Receiver input and integrator
-----------------------------

- **Windows 48 ps late in the block bench.** The bench assumed 45 ps of buffer delay where the buffers took about 110 ps, and the late windows looked like memory. The bench now measures its buffer delay, and the test checks that the windows are centred.
- **Memory through the mirror gate.** The tail swings from ground to its working point every window and kicks the mirror gate, which recovered over about one period: a one left 0.09 to 0.12 V0 on the next bit at ss_hot. Fixed with a smaller mirror and 400 fF on ``ibias`` (at most 0.02 V0 now).
- **Amplitude drift through the input divider.** The resistors' body capacitance delayed the resistive path, and the amplitude at the output moved ±7 % over nanoseconds. Fixed with a MIM capacitor from the pad to the joint of the upper resistors (±3 %).
- **Slow hand-over in the pair.** With a 4 µm pair, a one 1.5 steps late kept 0.87 of its level at ss_hot, since the tail capacitance must slew between the one and zero operating points. A 2 µm pair brought it to 0.79 at ss_hot and 0.75 at tt, still above the 0.68 of a linear integrator. Not fixed further.

Clock generator and deserialiser
--------------------------------

- **Hold far too long.** Six inverters at L = 0.5 µm delayed about 1 ns, so ``rst`` rose before ``int`` fell. Fixed with two stages at L = 0.31 µm and two sharpening stages.
- **Unequal holds in the two halves.** One hold chain tapped for both polarities left the halves 40 to 60 ps apart. Fixed with one chain per half.
- **Precharge ended late.** A small PMOS in the NAND and a loaded first inverter let ``rst_b`` fall only 16 ps before the window at tt. Fixed with a wider PMOS and a separate input inverter.
- **Divider raced the deserialiser.** The first divider clock ran on the rising phase of ``clk`` and raced half A's shift edge. The divider is now clocked from half A's hold chain.
- **``smp`` before the end of the window.** At ss_hot ``smp`` rose 1.3 ps before ``int`` fell. Fixed by resizing the two predrivers (``smp`` now lags by 12 to 15 ps).
- **Energy read from a cut window.** An average over a window that the end of the run cut short gave a fifth of the energy. Energy is averaged over whole cycles now.
- **Slow ``rst`` and ``div`` edges in the lean generator.** Minimum PMOS devices in single NOR gates gave 76 to 216 ps edges. Drivers are sized for the real loads now, with a NAND and inverter for ``rst``.
- **A 0.31 V bump on ``div``.** The first counter flop's output stage glitched while its input changed during evaluation. Its middle stage was widened and ``div`` is driven by a plain inverter.
- **Divider timing spread with corner.** Long-channel inverter chains varied about 2× in delay from ff_cold to ss_hot, so ``div`` could not sit 200 to 370 ps after ``smp_a`` at both. The hold is now set by one weak PMOS stage read by a low-threshold NMOS stack, and the divider is clocked from ``rst_a``.
- **All-ones words at ss_hot.** An NMOS-only pass gate in the deserialiser's word register wrote a high only to 0.6 to 1.0 V. Transmission gates are used there now.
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

Lane
----

- **Error samplers at the wrong level in the lane.** The sampler's trip was characterised from a 1 kΩ source, where code ±64 gives about ±230 mV, but on the integrator, whose outputs float while the samplers decide, the same code gave about ±125 mV: the trim pair's kick on the floating inputs takes back about half of its offset. The first phase-detector runs therefore flagged no bit and gave no update. The lane bench now measures each threshold in use, on a receiver half with its clock generator and a stepped input, and sets the error codes from those runs. The sampler itself still loses half its range on the integrator; that is open.

- **Threshold sweep lost its flip at ss_hot.** The fine sweep was placed ±12 mV of input around the input that the coarse levels pointed to, but near the full-bit level the integrator is nearly flat, so a small error in level became a large one in input, and the fine sweep missed the flip; the lane bench stopped at ss_hot in the first sign-off run. The fine sweep now spans the two coarse input steps that bracket the flip, and where it still finds none the coarse threshold stands with a printed note.
- **Ones lose too little level on an early window.** In a development run at tt with the first mux, with the data 1.5 steps late, a one after a zero kept about 0.83 of its full level while a zero after a one fell to about 0.55, so the +error sampler at 0.80 of the one level missed many ones, and the truth table turned the pattern 1 0 1 1 into a false late update: 87 % right updates and 0.34 updates per bit against 95 % and 0.35. The integrator's block runs show the same asymmetry (ones whose later neighbour differs kept 0.75 to 0.88 of their level on a late window, zeros 0.61 to 0.67), so it lies in the integrator's hand-over between the pair's devices; the exact mechanism was not isolated. Not fixed; the rows stand in ``signoff/pending``.
- **Simulation far too slow.** The first whole lane (about 2,300 transistors) cost 10 s of CPU per nanosecond, and ngspice spent over two minutes per run expanding the kit's subcircuits, a cost that grows with the square of the transistor count because every instance carries its own binned model cards. The blocks were rebuilt to a budget of about 1,000 transistors for the lane, and the decks use KLU.
