Letnull sampler offset after trim, one mismatch sample
.include ../netlists/letnull_rxhalf.spice

* BENCH CELLS
.subckt bench_stage a y vdd vss wn=1 wp=2
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w='wp' l=0.15 ad='0.29*wp' as='0.29*wp' pd='2*wp+0.58' ps='2*wp+0.58'
XN y a vss vss sky130_fd_pr__nfet_01v8 w='wn' l=0.15 ad='0.29*wn' as='0.29*wn' pd='2*wn+0.58' ps='2*wn+0.58'
.ends bench_stage

* SUPPLIES
Vrx vdd_rx 0 {vdd}
Vbench vdd_b 0 {vdd}

* REFERENCE AND BIAS
Rref1 vdd_b ref 10k
Rref2 ref 0 10k
Cref ref 0 2p
Ibias vdd_rx ibias 5.75u   $ one half's share of the lane's bias
Rbias vdd_rx ibias 450k

* CLOCKS
* Bench pulses drive inverters sized as the clock generator's final drivers, into its loads, with
* the 50 % points and edge rates that it gives at tt. Relative to the rise of smp_a, int_a falls
* 22 ps before and rises 665 ps after, rst_a rises 131 ps after and falls 602 ps after, and smp_a
* falls 615 ps after. The pulses feed the drivers directly because their corners are breakpoints,
* and edges made further down an inverter chain moved by up to 15 ps from window to window.
.param period=1.25n
Vint int_src 0 PULSE({vdd} 0 1.7019n 110p 110p 460.4p {period})
Vrst rst_src 0 PULSE(0 {vdd} 1.6356n 110p 110p 668.1p {period})
Vsmp smp_src 0 PULSE({vdd} 0 1.0401n 90p 120p 505.3p {period})
Xint int_src int_a vdd_b 0 bench_stage wn=2.4 wp=6     $ window driver
Xrst rst_src rst_a vdd_b 0 bench_stage wn=1.5 wp=4.5   $ precharge driver
Xsmp smp_src smp_a vdd_b 0 bench_stage wn=5 wp=12.5    $ sampler driver
Cint int_a 0 3f      $ window wire
Crst rst_a 0 11f     $ clock generator's slip and sync flops, and wire

* EQUALISE
* The first run frees the outputs between the third window's sampling edge (3.63 ns) and the
* fourth window's start (4.3 ns), and later runs after their warm-up windows in the same way.
Vequ equ_src 0 PWL(0 {vdd} 3.9n {vdd} 3.95n 0)
Requ equ_src equ 1k

* INPUT
* Trials step the input around ref, as in the lane's threshold runs. Behind the receiver's
* input divider a held step would pull ref through the divider's bottom leg for many windows.
Vstep in_src ref PWL(0 0 1 0)
Rin in_src in 1k   $ input divider, about 150 fF, near 1 kohm at 1 GHz
Cin in 0 30f       $ divider output and wire

* CODES
* The logic's codes reset to +0, ladder code 128.
Vt7d t7_d_src 0 {vdd}
Vt6d t6_d_src 0 0
Vt5d t5_d_src 0 0
Vt4d t4_d_src 0 0
Vt3d t3_d_src 0 0
Vt2d t2_d_src 0 0
Vt1d t1_d_src 0 0
Vt0d t0_d_src 0 0
Vt7ep t7_ep_src 0 {vdd}
Vt6ep t6_ep_src 0 0
Vt5ep t5_ep_src 0 0
Vt4ep t4_ep_src 0 0
Vt3ep t3_ep_src 0 0
Vt2ep t2_ep_src 0 0
Vt1ep t1_ep_src 0 0
Vt0ep t0_ep_src 0 0
Vt7en t7_en_src 0 {vdd}
Vt6en t6_en_src 0 0
Vt5en t5_en_src 0 0
Vt4en t4_en_src 0 0
Vt3en t3_en_src 0 0
Vt2en t2_en_src 0 0
Vt1en t1_en_src 0 0
Vt0en t0_en_src 0 0
Rt7_d t7_d_src d_t7 1k
Rt6_d t6_d_src d_t6 1k
Rt5_d t5_d_src d_t5 1k
Rt4_d t4_d_src d_t4 1k
Rt3_d t3_d_src d_t3 1k
Rt2_d t2_d_src d_t2 1k
Rt1_d t1_d_src d_t1 1k
Rt0_d t0_d_src d_t0 1k
Rt7_ep t7_ep_src ep_t7 1k
Rt6_ep t6_ep_src ep_t6 1k
Rt5_ep t5_ep_src ep_t5 1k
Rt4_ep t4_ep_src ep_t4 1k
Rt3_ep t3_ep_src ep_t3 1k
Rt2_ep t2_ep_src ep_t2 1k
Rt1_ep t1_ep_src ep_t1 1k
Rt0_ep t0_ep_src ep_t0 1k
Rt7_en t7_en_src en_t7 1k
Rt6_en t6_en_src en_t6 1k
Rt5_en t5_en_src en_t5 1k
Rt4_en t4_en_src en_t4 1k
Rt3_en t3_en_src en_t3 1k
Rt2_en t2_en_src en_t2 1k
Rt1_en t1_en_src en_t1 1k
Rt0_en t0_en_src en_t0 1k

* TRIM DACS
Xtd d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_tp d_tn vdd_rx 0 letnull_trimdac
Xtep ep_t7 ep_t6 ep_t5 ep_t4 ep_t3 ep_t2 ep_t1 ep_t0 ep_tp ep_tn vdd_rx 0 letnull_trimdac
Xten en_t7 en_t6 en_t5 en_t4 en_t3 en_t2 en_t1 en_t0 en_tp en_tn vdd_rx 0 letnull_trimdac
Cw_d_tp d_tp 0 5f    $ trim route, DAC into the half
Cw_d_tn d_tn 0 5f
Cw_ep_tp ep_tp 0 5f
Cw_ep_tn ep_tn 0 5f
Cw_en_tp en_tp 0 5f
Cw_en_tn en_tn 0 5f

* RECEIVER HALF
Xhalf in ref int_a rst_a equ smp_a ibias d_tp d_tn ep_tp ep_tn en_tp en_tn
+ d ep en vdd_rx 0 letnull_rxhalf
Cd d 0 5f    $ deserialiser input
Cep ep 0 5f
Cen en 0 5f

.control
set num_threads=1
option klu
* Run at trtol=1. At the default the steps across the window's close and the sampling edge were
* 17 to 28 ps, the step pattern followed the previous window, and ff_cold thresholds landed up to
* 34 mV from a 0.5 ps run. A breakpoint grid altered during the run sets no breakpoints.
option trtol=1
save v(vdd_b) v(smp_a) v(xhalf.outp) v(xhalf.outn) v(d) v(ep) v(en)

* TIMING, SECONDS
let period = 1.25e-9
let read_delay = 0.6e-9
let change_delay = 0.25e-9
let edge = 50e-12
let first_stop = 3.2e-9
* Outputs freed between a sampling edge and the next window's start, 0.665 ns after it.
let free_delay = 0.3e-9
* A run stops a margin after each predicted read.
let stop_margin = 50e-12
let t_end = 40e-9

* STAGES
* Each stage is a run of its own, from the operating point at its codes: stage 0 at +0, stage 1
* near each sampler's crossing, stage 2 at the codes that the logic's search ends on. From the
* operating point the trim gates take the clock's kick, a few mV of held difference, with a time
* constant of about one window at tt and two at ss_hot, where a code step through the ladders
* needs 20 windows. At ss_hot they are within 0.35 LSB of a long run's value in the fourth window
* and within 0.1 LSB in the sixth. Every run opens equalised at the reference: stage 0 for three
* windows, which give the equalised level, and the later stages for their five warm-up windows,
* whose last two stand for the decisions that the logic counts at their codes.
compose warm_windows values 3 5 5
let equalised_windows = 3

* THRESHOLD TRIALS, LEVELS IN MV, GAIN IN MV PER V
* A point at +0 sets only the curve's slope, so there a bracket may span a third of its
* distance from the equalised level.
compose reach values 24 4 3
let finest = 1.0
let gain_guess = 2000
let max_trials = 24
* The integrator's level saturates near 270 mV, reached from about 0.15 V.
let input_limit = 0.15
* Step of the curve after stage 0, which places only stage 1's codes.
let lsb_guess = 3.3

* LOGIC'S SEARCH
let verify_rounds = 6

* STATE
* Vectors made before the analysis live in the constants plot, where later lets update them.
let supply = 0
let half = 0
let first_smp = 0
let level_eq = 0
compose ladder values 128 128 128
compose curve_code values 128 128 128
compose curve_from values 0 0 0
compose curve_to values 0 0 0
compose predicted values 0 0 0
compose final_code values 0 0 0
compose final_flag values 0 0 0
compose decided values 0 0 0
compose span values 0 0 0
let reaching = 0
let choice = 0
let choice_reaching = 0
compose ones_plus_zero values 0 0 0
compose ones_stage_one values 0 0 0
compose low values 0 0 0
compose high values 0 0 0
compose has_low values 0 0 0
compose has_high values 0 0 0
let inputs = 0 * vector(3 * max_trials)
let levels = 0 * vector(3 * max_trials)
let stage = 0
let total = 0
let last = 0
let index = 0
let window = 0
let count = 0
let bit = 0
let code = 0
let volts = 0
let level = 0
let input = 0
let next_input = 0
let target = 0
let slope = 0
let mean_input = 0
let mean_level = 0
let spread = 0
let nearest = 0
let widest = 0
let allowed = 0
let aim = 0
let unsettled = 0
let done = 0
let away = 0
let threshold = 0
let ladder_d = 0
let ladder_ep = 0
let ladder_en = 0
let value_d = 0
let value_ep = 0
let value_en = 0
let flag_d = 0
let flag_ep = 0
let flag_en = 0
let sign_bit = 0
let magnitude = 0
let trial_magnitude = 0
let trial_code = 0
let above = 0
let keep = 0
let step = 0
let round = 0
let verified = 0
let final_above = 0
let at_end = 0
let beyond_sign = 0
let beyond_magnitude = 0
let toggles = 0
let ones = 0
let t_edge = 0
let t_from = 0
let t_read = 0
let t_stop = 0
let t_change = 0
let t_settled = 0
let t_free = 0
let t_freed = 0
echo "bench offset" > offset_trials.txt

while stage lt 3
  * CODES
  * ladder code: +m at 128 + m, -m at 127 - m
  if stage gt 0
    let index = 0
    foreach name d ep en
      let code = ladder[index]
      let bit = floor(code / 128)
      let volts = bit * supply
      alter vt7$name dc = $&volts
      let bit = floor(code / 64) - 2 * floor(code / 128)
      let volts = bit * supply
      alter vt6$name dc = $&volts
      let bit = floor(code / 32) - 2 * floor(code / 64)
      let volts = bit * supply
      alter vt5$name dc = $&volts
      let bit = floor(code / 16) - 2 * floor(code / 32)
      let volts = bit * supply
      alter vt4$name dc = $&volts
      let bit = floor(code / 8) - 2 * floor(code / 16)
      let volts = bit * supply
      alter vt3$name dc = $&volts
      let bit = floor(code / 4) - 2 * floor(code / 8)
      let volts = bit * supply
      alter vt2$name dc = $&volts
      let bit = floor(code / 2) - 2 * floor(code / 4)
      let volts = bit * supply
      alter vt1$name dc = $&volts
      let bit = code - 2 * floor(code / 2)
      let volts = bit * supply
      alter vt0$name dc = $&volts
      let index = index + 1
    end
  end
  let ladder_d = ladder[0]
  let ladder_ep = ladder[1]
  let ladder_en = ladder[2]
  echo "stage $&stage $&ladder_d $&ladder_ep $&ladder_en" >> offset_trials.txt

  * FIRST TRIAL INPUT
  * Stage 0 starts at the reference. Later stages aim between the thresholds that the curve
  * predicts, from the trial nearest that level and the slope of all trials so far.
  let input = 0
  if stage gt 0
    let target = (vecmin(predicted) + vecmax(predicted)) / 2
    let last = total - 1
    let mean_input = mean(inputs[0,last])
    let mean_level = mean(levels[0,last])
    let spread = mean((inputs[0,last] - mean_input)^2)
    let slope = gain_guess
    if spread gt 1e-12
      let slope = mean((inputs[0,last] - mean_input) * (levels[0,last] - mean_level)) / spread
    end
    if slope lt gain_guess / 4
      let slope = gain_guess
    end
    let nearest = 0
    let index = 1
    while index lt total
      if abs(levels[index] - target) lt abs(levels[nearest] - target)
        let nearest = index
      end
      let index = index + 1
    end
    let input = inputs[nearest] + (target - levels[nearest]) / slope
  end
  alter @vstep[pwl] = [ 0 $&input 1 $&input ]

  * RUN FROM THE OPERATING POINT
  delete all
  if stage eq 0
    stop when time gt $&first_stop
    tran 50p $&t_end
    let supply = v(vdd_b)[0]
    let half = supply / 2
    echo "supply $&supply" >> offset_trials.txt
    meas tran smp_first when v(smp_a)=$&half rise=1 > /dev/null
    let first_smp = smp_first

    * EQUALISED LEVEL
    * The logic searches with the outputs equalised, so the curve is compared with the level
    * that the samplers see then. The first window is left out.
    let t_edge = first_smp + (equalised_windows - 1) * period
    let t_stop = t_edge + read_delay + stop_margin
    delete all
    stop when time gt $&t_stop
    resume
    let level_eq = 0
    let window = 2
    while window le equalised_windows
      let t_edge = first_smp + (window - 1) * period
      let t_from = t_edge - period / 2
      meas tran smp_edge when v(smp_a)=$&half rise=1 td=$&t_from > /dev/null
      let t_read = smp_edge + read_delay
      meas tran out_p find v(xhalf.outp) at=$&smp_edge > /dev/null
      meas tran out_n find v(xhalf.outn) at=$&smp_edge > /dev/null
      meas tran q_d find v(d) at=$&t_read > /dev/null
      meas tran q_ep find v(ep) at=$&t_read > /dev/null
      meas tran q_en find v(en) at=$&t_read > /dev/null
      let level = (out_p - out_n) * 1e3
      echo "equalised $&stage $&window $&level $&q_d $&q_ep $&q_en" >> offset_trials.txt
      let ones_plus_zero[0] = ones_plus_zero[0] + (q_d gt half)
      let ones_plus_zero[1] = ones_plus_zero[1] + (q_ep gt half)
      let ones_plus_zero[2] = ones_plus_zero[2] + (q_en gt half)
      let level_eq = level_eq + level / (equalised_windows - 1)
      let window = window + 1
    end
    let level_eq = floor(level_eq * 1000 + 0.5) / 1000
    echo "level $&level_eq" >> offset_trials.txt
  else
    * The warm-up windows are equalised at the reference, so their decisions are those that the
    * logic counts at these codes. The outputs are freed and the first trial's input is set
    * after the last one's sampling edge, before the next window opens.
    let t_edge = first_smp + (warm_windows[stage] - 1) * period
    let t_change = t_edge + change_delay
    let t_settled = t_change + edge
    let t_free = t_edge + free_delay
    let t_freed = t_free + edge
    alter @vequ[pwl] = [ 0 $&supply $&t_free $&supply $&t_freed 0 1 0 ]
    alter @vstep[pwl] = [ 0 0 $&t_change 0 $&t_settled $&input 1 $&input ]
    let t_edge = first_smp + warm_windows[stage] * period
    let t_stop = t_edge + read_delay + stop_margin
    stop when time gt $&t_stop
    tran 50p $&t_end
    let window = warm_windows[stage] - 1
    while window le warm_windows[stage]
      let t_edge = first_smp + (window - 1) * period
      let t_from = t_edge - period / 2
      meas tran smp_edge when v(smp_a)=$&half rise=1 td=$&t_from > /dev/null
      let t_read = smp_edge + read_delay
      meas tran out_p find v(xhalf.outp) at=$&smp_edge > /dev/null
      meas tran out_n find v(xhalf.outn) at=$&smp_edge > /dev/null
      meas tran q_d find v(d) at=$&t_read > /dev/null
      meas tran q_ep find v(ep) at=$&t_read > /dev/null
      meas tran q_en find v(en) at=$&t_read > /dev/null
      let level = (out_p - out_n) * 1e3
      echo "equalised $&stage $&window $&level $&q_d $&q_ep $&q_en" >> offset_trials.txt
      if stage eq 1
        let ones_stage_one[0] = ones_stage_one[0] + (q_d gt half)
        let ones_stage_one[1] = ones_stage_one[1] + (q_ep gt half)
        let ones_stage_one[2] = ones_stage_one[2] + (q_en gt half)
      end
      let window = window + 1
    end
  end

  * THRESHOLD TRIALS
  * The outputs are free and each trial input is held for one window. An input changes as the
  * run resumes after a read, while the next window opens, and its level is read at the
  * sampling edge. Each trial aims at an output level: just past the predicted threshold, or
  * one reach past a sampler's only side once that has failed, else the middle of a bracket.
  * After stage 0 the reach doubles each time it is tried, since a sampler far from its
  * prediction has a step guessed wrong by up to 20 %.
  let has_low[0] = 0
  let has_low[1] = 0
  let has_low[2] = 0
  let has_high[0] = 0
  let has_high[1] = 0
  let has_high[2] = 0
  let span[0] = reach[stage]
  let span[1] = reach[stage]
  let span[2] = reach[stage]
  let window = warm_windows[stage] + 1
  let count = 0
  while count lt max_trials
    let t_edge = first_smp + (window - 1) * period
    let t_stop = t_edge + read_delay + stop_margin
    if count gt 0 or stage eq 0
      delete all
      stop when time gt $&t_stop
      resume
    end
    let t_from = t_edge - period / 2
    meas tran smp_edge when v(smp_a)=$&half rise=1 td=$&t_from > /dev/null
    let t_read = smp_edge + read_delay
    meas tran out_p find v(xhalf.outp) at=$&smp_edge > /dev/null
    meas tran out_n find v(xhalf.outn) at=$&smp_edge > /dev/null
    meas tran q_d find v(d) at=$&t_read > /dev/null
    meas tran q_ep find v(ep) at=$&t_read > /dev/null
    meas tran q_en find v(en) at=$&t_read > /dev/null
    let level = (out_p - out_n) * 1e3
    let volts = input * 1e3
    echo "trial $&stage $&count $&window $&volts $&level $&q_d $&q_ep $&q_en" >> offset_trials.txt
    let inputs[total] = input
    let levels[total] = level
    let total = total + 1
    let decided[0] = q_d gt half
    let decided[1] = q_ep gt half
    let decided[2] = q_en gt half

    * level brackets: highest level decided 0, lowest decided 1
    let index = 0
    while index lt 3
      if decided[index] eq 1
        if has_high[index] eq 0 or level lt high[index]
          let high[index] = level
        end
        let has_high[index] = 1
      else
        if has_low[index] eq 0 or level gt low[index]
          let low[index] = level
        end
        let has_low[index] = 1
      end
      let index = index + 1
    end

    * next target level
    * Of the samplers still unsettled, the one whose aim lies nearest the last level goes first, which
    * keeps the steps between trials small.
    let done = 1
    let index = 0
    while index lt 3
      let allowed = finest
      if stage eq 0 and abs((low[index] + high[index]) / 2 - level_eq) / 3 gt finest
        let allowed = abs((low[index] + high[index]) / 2 - level_eq) / 3
      end
      let aim = (low[index] + high[index]) / 2
      let unsettled = high[index] - low[index] gt allowed
      let reaching = 0
      if has_high[index] eq 0
        let aim = low[index] + span[index]
        let reaching = 1
        if stage gt 0 and predicted[index] gt low[index]
          let aim = predicted[index] + finest / 2
          let reaching = 0
        end
        let unsettled = 1
      end
      if has_low[index] eq 0
        let aim = high[index] - span[index]
        let reaching = 1
        if stage gt 0 and predicted[index] lt high[index]
          let aim = predicted[index] - finest / 2
          let reaching = 0
        end
        let unsettled = 1
      end
      if unsettled eq 1
        if done eq 1 or abs(aim - level) lt abs(target - level)
          let target = aim
          let choice = index
          let choice_reaching = reaching
        end
        let done = 0
      end
      let index = index + 1
    end
    if done eq 1
      break
    end
    if choice_reaching eq 1 and stage gt 0
      let span[choice] = 2 * span[choice]
    end

    * input for that level: slope of all trials, from the last trial
    * The level of a window follows the inputs of a few windows before it by up to 10 % of a
    * large step, so the last trial is the anchor. From the nearest one a bisection stalled.
    let slope = gain_guess
    if total gt 1
      let last = total - 1
      let mean_input = mean(inputs[0,last])
      let mean_level = mean(levels[0,last])
      let spread = mean((inputs[0,last] - mean_input)^2)
      if spread gt 1e-12
        let slope = mean((inputs[0,last] - mean_input) * (levels[0,last] - mean_level)) / spread
      end
      if slope lt gain_guess / 4
        let slope = gain_guess
      end
    end
    let next_input = input + (target - level) / slope
    if abs(next_input) gt input_limit
      let next_input = input_limit * next_input / abs(next_input)
    end

    let t_change = smp_edge + change_delay
    let t_settled = t_change + edge
    alter @vstep[pwl] = [ 0 $&input $&t_change $&input $&t_settled $&next_input 1 $&next_input ]
    let input = next_input
    let window = window + 1
    let count = count + 1
  end

  * CURVE POINT
  * A sampler left without a bracket gets a point one reach past its only side, and the post
  * script fails the run.
  if stage lt 2
    let index = 0
    while index lt 3
      let threshold = (low[index] + high[index]) / 2
      if has_high[index] eq 0
        let threshold = low[index] + reach[stage]
      end
      if has_low[index] eq 0
        let threshold = high[index] - reach[stage]
      end
      let threshold = floor(threshold * 1000 + 0.5) / 1000
      if stage eq 0
        let curve_from[index] = threshold
      else
        let curve_to[index] = threshold
        let curve_code[index] = ladder[index]
      end
      let index = index + 1
    end
    if stage eq 0
      let value_d = curve_from[0]
      let value_ep = curve_from[1]
      let value_en = curve_from[2]
    else
      let value_d = curve_to[0]
      let value_ep = curve_to[1]
      let value_en = curve_to[2]
    end
    echo "curve $&stage $&ladder_d $&ladder_ep $&ladder_en $&value_d $&value_ep $&value_en" >> offset_trials.txt
  end

  * LOGIC'S SEARCH ON THE CURVE
  * After stage 0 the curve is the measured point at +0 with the guessed step, and the search's
  * end on it becomes stage 1's code, never +0 itself. After stage 1 the curve is the line through
  * both points. At a code that a run has had, the decisions are the two equalised votes of its
  * warm-up, since a threshold with the outputs equalised sat up to 2 mV from the one in use
  * (seed 2 at tt). At any other code both votes go by the sign of the curve against the
  * equalised level. The search takes the sign at +0, then magnitude bits 6 to 0, then verify
  * rounds at the held code and one LSB beyond it toward the other decision, as in the logic's
  * VERIFY state until its time-out. A majority is more ones than zeros, a tie counts as the
  * threshold not above.
  if stage lt 2
    let index = 0
    while index lt 3
      let slope = lsb_guess
      if stage eq 1
        let slope = (curve_to[index] - curve_from[index]) / (curve_code[index] - 128)
      end
      let trial_code = 128
      let threshold = curve_from[index] + slope * (trial_code - 128)
      let ones = 2 * (threshold le level_eq)
      if trial_code eq 128
        let ones = ones_plus_zero[index]
      end
      if stage eq 1 and trial_code eq curve_code[index]
        let ones = ones_stage_one[index]
      end
      let above = 2 * ones lt 2
      let sign_bit = 1 - above
      let magnitude = 0
      let step = 1
      while step lt 8
        let trial_magnitude = magnitude + 2^(7 - step)
        let trial_code = 127 - trial_magnitude + sign_bit * (2 * trial_magnitude + 1)
        let threshold = curve_from[index] + slope * (trial_code - 128)
        let ones = 2 * (threshold le level_eq)
        if trial_code eq 128
          let ones = ones_plus_zero[index]
        end
        if stage eq 1 and trial_code eq curve_code[index]
          let ones = ones_stage_one[index]
        end
        let above = 2 * ones lt 2
        let keep = above
        if sign_bit eq 1
          let keep = 1 - above
        end
        if keep eq 1
          let magnitude = trial_magnitude
        end
        let step = step + 1
      end

      let verified = 0
      let round = 0
      while round lt verify_rounds
        if verified eq 0
          let trial_code = 127 - magnitude + sign_bit * (2 * magnitude + 1)
          let threshold = curve_from[index] + slope * (trial_code - 128)
          let ones = 2 * (threshold le level_eq)
          if trial_code eq 128
            let ones = ones_plus_zero[index]
          end
          if stage eq 1 and trial_code eq curve_code[index]
            let ones = ones_stage_one[index]
          end
          let final_above = 2 * ones lt 2
          let away = final_above ne sign_bit
          let at_end = away and magnitude eq 127
          let beyond_sign = sign_bit
          let beyond_magnitude = magnitude
          if away eq 1 and at_end eq 0
            let beyond_magnitude = magnitude + 1
          end
          if away eq 0 and magnitude gt 0
            let beyond_magnitude = magnitude - 1
          end
          if away eq 0 and magnitude eq 0
            let beyond_sign = 1 - sign_bit
            let beyond_magnitude = 1
          end
          let trial_code = 127 - beyond_magnitude + beyond_sign * (2 * beyond_magnitude + 1)
          let threshold = curve_from[index] + slope * (trial_code - 128)
          let ones = 2 * (threshold le level_eq)
          if trial_code eq 128
            let ones = ones_plus_zero[index]
          end
          if stage eq 1 and trial_code eq curve_code[index]
            let ones = ones_stage_one[index]
          end
          * one decision against the held code's majority toggles
          let toggles = ones lt 2
          if final_above eq 1
            let toggles = ones gt 0
          end
          if toggles eq 1 and at_end eq 0
            let verified = 1
          end
          if toggles eq 0
            let sign_bit = beyond_sign
            let magnitude = beyond_magnitude
          end
        end
        let round = round + 2
      end

      let code = 127 - magnitude + sign_bit * (2 * magnitude + 1)
      if stage eq 0 and code eq 128
        let code = 129
        if curve_from[index] gt level_eq
          let code = 127
        end
      end
      let final_code[index] = (2 * sign_bit - 1) * magnitude
      let final_flag[index] = verified
      let ladder[index] = code
      let predicted[index] = curve_from[index] + slope * (code - 128)
      let index = index + 1
    end
  end

  * FINAL CODES
  * Where the search ends on stage 1's codes, stage 1's trials are the residual's and stage 2
  * is left out.
  if stage eq 1
    let value_d = final_code[0]
    let value_ep = final_code[1]
    let value_en = final_code[2]
    let flag_d = final_flag[0]
    let flag_ep = final_flag[1]
    let flag_en = final_flag[2]
    echo "final $&value_d $&value_ep $&value_en $&flag_d $&flag_ep $&flag_en" >> offset_trials.txt
    if ladder[0] eq curve_code[0] and ladder[1] eq curve_code[1] and ladder[2] eq curve_code[2]
      let stage = stage + 1
    end
  end
  let stage = stage + 1
end
echo "end" >> offset_trials.txt
.endc
.end
