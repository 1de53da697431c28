Letnull sampler offset after trim, one mismatch sample
.include ../netlists/letnull_rxhalf.spice

* BENCH CELLS
.subckt bench_inv a y vdd vss
XP y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inv

* SUPPLIES
Vrx vdd_rx 0 {vdd}
Vbench vdd_b 0 {vdd}

* REFERENCE AND BIAS
Rref1 vdd_b ref 10k
Rref2 ref 0 10k
Cref ref 0 2p
Rbias vdd_rx ibias 164k   $ the lane's 82 kohm feeds both halves

* CLOCKS
* The clock starts high for one short pulse, since the clock generator's dynamic nodes float
* while it is low and the operating point then needs gmin stepping. The long low phase after
* it precharges the outputs from ground, so the first window counts.
Vclock src_c clock_start PULSE(0 {vdd} 1075p 50p 50p 575p 1250p)
Vstart clock_start 0 PWL(0 {vdd} 25p {vdd} 75p 0)
Xbc1 src_c bc1 vdd_b 0 bench_inv
Xbc2 bc1 clk vdd_b 0 bench_inv
Rsync sync vdd_b 1k
Rslip slip 0 1k
Xgen clk sync slip int_a rst_a smp_a int_b rst_b smp_b div vdd_rx 0 letnull_clkgen
Cint_b int_b 0 10f   $ other half's window switches
Crst_b rst_b 0 12f
Csmp_b smp_b 0 45f   $ other half's three samplers
Cdiv div 0 25f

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
Vsd s_d_src 0 0
Vm6d m6_d_src 0 0
Vm5d m5_d_src 0 0
Vm4d m4_d_src 0 0
Vm3d m3_d_src 0 0
Vm2d m2_d_src 0 0
Vm1d m1_d_src 0 0
Vm0d m0_d_src 0 0
Vsep s_ep_src 0 0
Vm6ep m6_ep_src 0 0
Vm5ep m5_ep_src 0 0
Vm4ep m4_ep_src 0 0
Vm3ep m3_ep_src 0 0
Vm2ep m2_ep_src 0 0
Vm1ep m1_ep_src 0 0
Vm0ep m0_ep_src 0 0
Vsen s_en_src 0 0
Vm6en m6_en_src 0 0
Vm5en m5_en_src 0 0
Vm4en m4_en_src 0 0
Vm3en m3_en_src 0 0
Vm2en m2_en_src 0 0
Vm1en m1_en_src 0 0
Vm0en m0_en_src 0 0
Rs_d s_d_src d_s 1k
Rm6_d m6_d_src d_m6 1k
Rm5_d m5_d_src d_m5 1k
Rm4_d m4_d_src d_m4 1k
Rm3_d m3_d_src d_m3 1k
Rm2_d m2_d_src d_m2 1k
Rm1_d m1_d_src d_m1 1k
Rm0_d m0_d_src d_m0 1k
Rs_ep s_ep_src ep_s 1k
Rm6_ep m6_ep_src ep_m6 1k
Rm5_ep m5_ep_src ep_m5 1k
Rm4_ep m4_ep_src ep_m4 1k
Rm3_ep m3_ep_src ep_m3 1k
Rm2_ep m2_ep_src ep_m2 1k
Rm1_ep m1_ep_src ep_m1 1k
Rm0_ep m0_ep_src ep_m0 1k
Rs_en s_en_src en_s 1k
Rm6_en m6_en_src en_m6 1k
Rm5_en m5_en_src en_m5 1k
Rm4_en m4_en_src en_m4 1k
Rm3_en m3_en_src en_m3 1k
Rm2_en m2_en_src en_m2 1k
Rm1_en m1_en_src en_m1 1k
Rm0_en m0_en_src en_m0 1k

* RECEIVER HALF
Xhalf in ref int_a rst_a equ smp_a ibias
+ d_s d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0
+ ep_s ep_m6 ep_m5 ep_m4 ep_m3 ep_m2 ep_m1 ep_m0
+ en_s en_m6 en_m5 en_m4 en_m3 en_m2 en_m1 en_m0
+ d ep en vdd_rx 0 letnull_rxhalf
Cd d 0 5f    $ deserialiser input
Cep ep 0 5f
Cen en 0 5f

.control
set num_threads=1

* TIMING, SECONDS
let period = 1.25e-9
let read_delay = 0.6e-9
let time_step = 50e-12
let change_delay = 0.25e-9
let edge = 50e-12
let first_stop = 3e-9
* A run stops a margin after each predicted read, since sampling edges move by a few ps.
let stop_margin = 50e-12
let t_end = 200e-9

* SEARCH, WINDOWS AND LSB
let first_blank = 10
let sar_windows = 3
let ladder_windows = 2.4
let settled_lsb = 0.2

* THRESHOLD TRIALS, LEVELS IN MV, GAIN IN MV PER V
let settle_windows = 6
let reach = 12
let finest = 1.0
let gain_guess = 2000
let max_trials = 16

* STATE
* Vectors made before the analysis live in the constants plot, where later lets update them.
let supply = 0
let half = 0
let first_smp = 0
compose sign values 0 0 0
compose magnitude values 0 0 0
compose trial values 0 0 0
compose signed values 0 0 0
compose ones values 0 0 0
compose decided values 0 0 0
let inputs = 0 * vector(max_trials)
let levels = 0 * vector(max_trials)
compose low values 0 0 0
compose high values 0 0 0
compose has_low values 0 0 0
compose has_high values 0 0 0
let step = 0
let index = 0
let window = 0
let last_window = 0
let blank = 0
let rise = 0
let count = 0
let bit = 0
let code = 0
let code_d = 0
let code_ep = 0
let code_en = 0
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
let decision = 0
let t_read = 0
let t_stop = 0
let t_change = 0
let t_settled = 0
let done = 0
echo "bench offset" > offset_trials.txt

* SEARCH AND MEASUREMENT
* One run carries the whole search and the trials. From the operating point the clock's kick
* lifts the trim gates' common level by about 70 mV over 15 ns, and a search restarted from an
* operating point at each step ended 8 codes away from one that waits for the gates. Steps 0
* to 7 are the logic's search, sign then magnitude bits 6 to 0. Each step sets its trial codes,
* blanks while the ladders settle (3 ns time constant, to a fifth of an LSB of the code step),
* and decides on the majority of the next three windows. Step 8 holds the final codes with the
* outputs free and brackets each threshold. Window 1 is sampled at the second rise of smp_a,
* the first after the long precharge.
stop when time gt $&first_stop
tran $&time_step $&t_end
let supply = v(vdd_b)[0]
let half = supply / 2
meas tran smp_first when v(smp_a)=$&half rise=2 > /dev/null
let first_smp = smp_first
echo "supply $&supply" >> offset_trials.txt
while step lt 9
  let index = 0
  while index lt 3
    if step eq 0
      let trial[index] = 0
    else
      if step lt 8
        let trial[index] = magnitude[index] + 2^(7 - step)
      else
        let trial[index] = magnitude[index]
      end
    end
    let signed[index] = (2 * sign[index] - 1) * trial[index]
    let index = index + 1
  end

  * CODES
  let index = 0
  foreach name d ep en
    let code = trial[index]
    let volts = sign[index] * supply
    alter vs$name dc = $&volts
    let bit = floor(code / 64) - 2 * floor(code / 128)
    let volts = bit * supply
    alter vm6$name dc = $&volts
    let bit = floor(code / 32) - 2 * floor(code / 64)
    let volts = bit * supply
    alter vm5$name dc = $&volts
    let bit = floor(code / 16) - 2 * floor(code / 32)
    let volts = bit * supply
    alter vm4$name dc = $&volts
    let bit = floor(code / 8) - 2 * floor(code / 16)
    let volts = bit * supply
    alter vm3$name dc = $&volts
    let bit = floor(code / 4) - 2 * floor(code / 8)
    let volts = bit * supply
    alter vm2$name dc = $&volts
    let bit = floor(code / 2) - 2 * floor(code / 4)
    let volts = bit * supply
    alter vm1$name dc = $&volts
    let bit = code - 2 * floor(code / 2)
    let volts = bit * supply
    alter vm0$name dc = $&volts
    let index = index + 1
  end

  if step lt 8
    * SEARCH STEP
    if step eq 0
      let blank = first_blank
    else
      let blank = ceil(ladder_windows * ln(2^(7 - step) / settled_lsb))
    end
    let ones[0] = 0
    let ones[1] = 0
    let ones[2] = 0
    let window = 1
    while window le sar_windows
      let rise = last_window + blank + window + 1
      let t_read = first_smp + (rise - 2) * period + read_delay
      let t_stop = t_read + stop_margin
      delete all
      stop when time gt $&t_stop
      resume
      meas tran smp_edge when v(smp_a)=$&half rise=$&rise > /dev/null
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
      echo "sar $&step $&window $&code_d $&code_ep $&code_en $&level $&q_d $&q_ep $&q_en" >> offset_trials.txt
      let ones[0] = ones[0] + (q_d gt half)
      let ones[1] = ones[1] + (q_ep gt half)
      let ones[2] = ones[2] + (q_en gt half)
      let window = window + 1
    end
    let last_window = last_window + blank + sar_windows
    let index = 0
    while index lt 3
      let decision = ones[index] gt sar_windows / 2
      if step eq 0
        let sign[index] = decision
      else
        if decision eq sign[index]
          let magnitude[index] = trial[index]
        end
      end
      let index = index + 1
    end
  else
    * THRESHOLDS IN USE
    * The outputs are free and each trial input is held for one window. An input changes just
    * after a sampling edge, while the pair is switched off the outputs. Each trial aims at an
    * output level: one reach past a sampler's only side, else the middle of the widest bracket.
    let code_d = signed[0]
    let code_ep = signed[1]
    let code_en = signed[2]
    echo "final $&code_d $&code_ep $&code_en" >> offset_trials.txt
    alter vequ dc = 0
    let window = last_window + settle_windows + 1
    let input = 0
    let count = 0
    while count lt max_trials
      let rise = window + 1
      let t_read = first_smp + (window - 1) * period + read_delay
      let t_stop = t_read + stop_margin
      delete all
      stop when time gt $&t_stop
      resume
      meas tran smp_edge when v(smp_a)=$&half rise=$&rise > /dev/null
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
  let step = step + 1
end
echo "end" >> offset_trials.txt
.endc
.end
