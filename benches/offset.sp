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
Rbias vdd_rx ibias 164k   $ the lane's 82 kohm feeds both halves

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
Vequ equ_src 0 {vdd}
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
* A run stops a margin after each predicted read.
let stop_margin = 50e-12
let t_end = 2e-6

* LOGIC'S SEARCH, IN WINDOWS
* The logic blanks four words (40 ns) after a code change and then counts one decision a word
* for four words. A decision reaches the word register up to 21.75 ns after its window, so the
* first one that the logic counts was made about 18.25 ns after the change. The bench counts
* four windows from window 15 (18.75 ns), which sees the same settling in fewer windows.
let blank_windows = 15
let votes = 4
let verify_rounds = 6

* THRESHOLD TRIALS, LEVELS IN MV, GAIN IN MV PER V
* The last verify round leaves the ladders one LSB away, often across a carry. The trials wait
* 25 ns, where the trim gates are within 0.1 LSB at ss_hot.
let settle_windows = 20
let reach = 12
let finest = 1.0
let gain_guess = 2000
let max_trials = 16

* STATE
* Vectors made before the analysis live in the constants plot, where later lets update them.
let supply = 0
let half = 0
let first_smp = 0
compose sign values 1 1 1
compose magnitude values 0 0 0
compose code_sign values 1 1 1
compose code_magnitude values 0 0 0
compose ones values 0 0 0
compose toggled values 0 0 0
compose final_above values 0 0 0
compose verified values 0 0 0
compose at_end values 0 0 0
compose across_sign values 0 0 0
compose across_magnitude values 0 0 0
compose signed values 0 0 0
compose decided values 0 0 0
let inputs = 0 * vector(max_trials)
let levels = 0 * vector(max_trials)
compose low values 0 0 0
compose high values 0 0 0
compose has_low values 0 0 0
compose has_high values 0 0 0
let step = 0
let round = 0
let index = 0
let vote = 0
let window = 0
let last_window = 0
let count = 0
let bit = 0
let code = 0
let code_d = 0
let code_ep = 0
let code_en = 0
let volts = 0
let level = 0
let above = 0
let keep = 0
let away = 0
let all_verified = 0
let verified_d = 0
let verified_ep = 0
let verified_en = 0
let input = 0
let next_input = 0
let target = 0
let slope = 0
let mean_input = 0
let mean_level = 0
let spread = 0
let nearest = 0
let widest = 0
let t_edge = 0
let t_from = 0
let t_read = 0
let t_stop = 0
let t_change = 0
let t_settled = 0
let done = 0
let phase = 0
echo "bench offset" > offset_trials.txt

* SEARCH AND MEASUREMENT
* One run carries the search, the verify rounds and the trials, so the trim gates keep the
* clock's kick. Phases 0 to 7 are the search steps from +0, sign then magnitude bits 6 to 0, and
* up to six verify rounds follow, at the held code and one LSB beyond it in turn, as in the
* logic's VERIFY state until its time-out. The last phase holds the final codes with the outputs
* free and brackets each threshold.
stop when time gt $&first_stop
tran 50p $&t_end
let supply = v(vdd_b)[0]
let half = supply / 2
meas tran smp_first when v(smp_a)=$&half rise=1 > /dev/null
let first_smp = smp_first
echo "supply $&supply" >> offset_trials.txt
let phase = 0
while phase lt 8 + verify_rounds + 1
  let step = phase
  let round = phase - 8

  * TRIAL CODES
  let index = 0
  while index lt 3
    let code_sign[index] = sign[index]
    let code_magnitude[index] = magnitude[index]
    if phase gt 0 and phase lt 8
      let code_magnitude[index] = magnitude[index] + 2^(7 - phase)
    end
    if phase ge 8 and phase lt 8 + verify_rounds and round - 2 * floor(round / 2) eq 1
      let code_sign[index] = across_sign[index]
      let code_magnitude[index] = across_magnitude[index]
    end
    let signed[index] = (2 * code_sign[index] - 1) * code_magnitude[index]
    let index = index + 1
  end

  * CODES
  * ladder code: +m at 128 + m, -m at 127 - m
  let index = 0
  foreach name d ep en
    let code = 127 - code_magnitude[index] + code_sign[index] * (2 * code_magnitude[index] + 1)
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

  if phase lt 8 + verify_rounds
    * COUNTED WINDOWS
    let ones[0] = 0
    let ones[1] = 0
    let ones[2] = 0
    let toggled[0] = 0
    let toggled[1] = 0
    let toggled[2] = 0
    let vote = 1
    while vote le votes
      let window = last_window + blank_windows + vote
      let t_edge = first_smp + (window - 1) * period
      let t_stop = t_edge + read_delay + stop_margin
      delete all
      stop when time gt $&t_stop
      resume
      let t_from = t_edge - period / 2
      meas tran smp_edge when v(smp_a)=$&half rise=1 td=$&t_from > /dev/null
      let t_read = smp_edge + read_delay
      meas tran out_p find v(xhalf.outp) at=$&smp_edge > /dev/null
      meas tran out_n find v(xhalf.outn) at=$&smp_edge > /dev/null
      meas tran q_d find v(d) at=$&t_read > /dev/null
      meas tran q_ep find v(ep) at=$&t_read > /dev/null
      meas tran q_en find v(en) at=$&t_read > /dev/null
      let level = (out_p - out_n) * 1e3
      let code_d = signed[0]
      let code_ep = signed[1]
      let code_en = signed[2]
      if phase lt 8
        echo "sar $&step $&vote $&code_d $&code_ep $&code_en $&level $&q_d $&q_ep $&q_en" >> offset_trials.txt
      else
        echo "verify $&round $&vote $&code_d $&code_ep $&code_en $&level $&q_d $&q_ep $&q_en" >> offset_trials.txt
      end
      let decided[0] = q_d gt half
      let decided[1] = q_ep gt half
      let decided[2] = q_en gt half
      let index = 0
      while index lt 3
        let ones[index] = ones[index] + decided[index]
        if final_above[index] eq 1 and decided[index] eq 1
          let toggled[index] = 1
        end
        if final_above[index] eq 0 and decided[index] eq 0
          let toggled[index] = 1
        end
        let index = index + 1
      end
      let vote = vote + 1
    end
    let last_window = last_window + blank_windows + votes

    * DECISIONS
    * A threshold above the input takes more zeros than ones, so a tie counts as below.
    let index = 0
    while index lt 3
      let above = 2 * ones[index] lt votes
      if phase eq 0
        let sign[index] = 1 - above
      end
      if phase gt 0 and phase lt 8
        let keep = above
        if sign[index] eq 1
          let keep = 1 - above
        end
        if keep eq 1
          let magnitude[index] = code_magnitude[index]
        end
      end
      if phase ge 8 and round - 2 * floor(round / 2) eq 0
        * one LSB beyond the held code, toward the other decision
        let final_above[index] = above
        let away = above ne sign[index]
        let at_end[index] = away and magnitude[index] eq 127
        let across_sign[index] = sign[index]
        let across_magnitude[index] = magnitude[index]
        if away eq 1 and at_end[index] eq 0
          let across_magnitude[index] = magnitude[index] + 1
        end
        if away eq 0 and magnitude[index] gt 0
          let across_magnitude[index] = magnitude[index] - 1
        end
        if away eq 0 and magnitude[index] eq 0
          let across_sign[index] = 1 - sign[index]
          let across_magnitude[index] = 1
        end
      end
      if phase ge 8 and round - 2 * floor(round / 2) eq 1 and verified[index] eq 0
        * a round beyond that does not toggle walks the held code there
        if toggled[index] eq 1 and at_end[index] eq 0
          let verified[index] = 1
        end
        if toggled[index] eq 0
          let sign[index] = across_sign[index]
          let magnitude[index] = across_magnitude[index]
        end
      end
      let index = index + 1
    end
    let all_verified = verified[0] and verified[1] and verified[2]
    if phase ge 8 and round - 2 * floor(round / 2) eq 1 and all_verified eq 1
      let phase = 8 + verify_rounds - 1
    end
  else
    * THRESHOLDS IN USE
    * The outputs are free and each trial input is held for one window. An input changes as the
    * run resumes after a read, while the next window opens, and its level is read at the
    * sampling edge. Each trial aims at an output level: one reach past a sampler's only side,
    * else the middle of the widest bracket.
    let code_d = signed[0]
    let code_ep = signed[1]
    let code_en = signed[2]
    let verified_d = verified[0]
    let verified_ep = verified[1]
    let verified_en = verified[2]
    echo "final $&code_d $&code_ep $&code_en $&verified_d $&verified_ep $&verified_en" >> offset_trials.txt
    alter vequ dc = 0
    let window = last_window + settle_windows + 1
    let input = 0
    let count = 0
    while count lt max_trials
      let t_edge = first_smp + (window - 1) * period
      let t_stop = t_edge + read_delay + stop_margin
      delete all
      stop when time gt $&t_stop
      resume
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
      echo "trial $&count $&window $&volts $&level $&q_d $&q_ep $&q_en" >> offset_trials.txt
      let inputs[count] = input
      let levels[count] = level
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
      let done = 1
      let index = 0
      while index lt 3
        if done eq 1 and has_high[index] eq 0
          let target = low[index] + reach
          let done = 0
        end
        if done eq 1 and has_low[index] eq 0
          let target = high[index] - reach
          let done = 0
        end
        let index = index + 1
      end
      if done eq 1
        let widest = finest
        let index = 0
        while index lt 3
          if high[index] - low[index] gt widest
            let widest = high[index] - low[index]
            let target = (low[index] + high[index]) / 2
            let done = 0
          end
          let index = index + 1
        end
      end
      if done eq 1
        break
      end

      * input for that level: slope of all trials, from the trial nearest the target
      let slope = gain_guess
      if count gt 0
        let mean_input = mean(inputs[0,count])
        let mean_level = mean(levels[0,count])
        let spread = mean((inputs[0,count] - mean_input)^2)
        if spread gt 1e-12
          let slope = mean((inputs[0,count] - mean_input) * (levels[0,count] - mean_level)) / spread
        end
        if slope lt gain_guess / 4
          let slope = gain_guess
        end
      end
      let nearest = 0
      let index = 1
      while index le count
        if abs(levels[index] - target) lt abs(levels[nearest] - target)
          let nearest = index
        end
        let index = index + 1
      end
      let next_input = inputs[nearest] + (target - levels[nearest]) / slope

      let t_change = smp_edge + change_delay
      let t_settled = t_change + edge
      alter @vstep[pwl] = [ 0 $&input $&t_change $&input $&t_settled $&next_input 1 $&next_input ]
      let input = next_input
      let window = window + 1
      let count = count + 1
    end
  end
  let phase = phase + 1
end
echo "end" >> offset_trials.txt
.endc
.end
