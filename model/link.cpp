#include "link.hpp"

#include <algorithm>
#include <cmath>

#include "Vletnull_top.h"
#include "verilated.h"

namespace {

constexpr double kSetupPs = 100.0;       // nibble load to capture edge, earliest that is taken
constexpr double kHoldPs = 150.0;        // smp_a to rst_a, which clocks the divider
constexpr double kHazardPs = 150.0;      // a load this close to a capture edge is counted
constexpr double kLatencyMinNs = 2.0;
constexpr double kLatencyMaxNs = 60.0;

// Fields of up to 32 bits in Verilator's wide ports, which hold 32 bits a word.
template <typename Wide>
uint32_t get_field(const Wide& wide, int lsb, int width) {
  int index = lsb / 32, shift = lsb % 32;
  uint64_t both = wide[index];
  if (shift + width > 32) both |= static_cast<uint64_t>(wide[index + 1]) << 32;
  return static_cast<uint32_t>((both >> shift) & ((1ull << width) - 1));
}

template <typename Wide>
void set_field(Wide& wide, int lsb, int width, uint32_t value) {
  int index = lsb / 32, shift = lsb % 32;
  uint64_t mask = ((1ull << width) - 1) << shift;
  uint64_t bits = (static_cast<uint64_t>(value) << shift) & mask;
  wide[index] = static_cast<uint32_t>((wide[index] & ~mask) | bits);
  if (shift + width > 32)
    wide[index + 1] = static_cast<uint32_t>((wide[index + 1] & ~(mask >> 32)) | (bits >> 32));
}

}  // namespace

Link::Link(const Params& params, const Options& options)
    : params_(params), options_(options), context_(std::make_unique<VerilatedContext>()) {
  context_->randReset(0);
  far_ = std::make_unique<Vletnull_top>(context_.get(), "far");
  near_ = std::make_unique<Vletnull_top>(context_.get(), "near");
  noise_rng_.seed(options.seed * 0x9E3779B97F4A7C15ull + 1);
  sync_rng_.seed(options.seed * 0x9E3779B97F4A7C15ull + 2);
  std::mt19937_64 fixed_rng(options.seed * 0x9E3779B97F4A7C15ull + 3);
  std::uniform_real_distribution<double> uniform(-1.0, 1.0);
  std::normal_distribution<double> normal(0.0, 1.0);

  noise_mv_ = options.noise_mv_rms >= 0 ? options.noise_mv_rms : params.noise_mv_rms;
  jitter_ps_ = options.jitter_ps_rms >= 0 ? options.jitter_ps_rms : params.jitter_ps_rms;
  drift_ps_ = drift_target_ps_ = options.drift_ps;

  for (int w = 0; w < kWires; ++w) {
    bits_[w].assign(kBitRing, 0);
    WireState& state = wires_[w];
    state.skew_ps = options.skew_ps * uniform(fixed_rng);
    for (int s = 0; s < kSamplers; ++s) {
      double random = options.sampler_sigma_mv * normal(fixed_rng);
      state.offset_mv[s] = (options.random_offsets ? random : 0.0) + options.extra_offset_mv[w][s];
      state.ladders[s] = kCodeMax + 1;
    }
    state.next_base = 0;
    if (options.manual) {
      state.phase = options.manual_phase;
      state.sync = true;
    }
  }

  far_phase_ = (options.far_bit_offset / 2) % 8;
  far_half_ = options.far_bit_offset % 2;
  int64_t flight_cycles = static_cast<int64_t>(
      std::ceil((std::max(0.0, params.clock_delay_ps - params.data_delay_ps) + std::fabs(options.drift_ps) +
                 200.0 + 4 * params.ui_ps) / (2 * params.ui_ps)));
  far_ahead_ = static_cast<int>(flight_cycles) + 10;

  for (auto* top : {far_.get(), near_.get()}) {
    top->rst_n = 0;
    top->clk_cap = 0;
    top->clk_word = 0;
    top->reg_we = 0;
    top->reg_addr = 0;
    top->reg_wdata = 0;
    top->eval();
  }
  far_rst_ = near_rst_ = false;
  for (int64_t c = 0; c < far_ahead_; ++c) far_edges(c);
}

Link::~Link() {
  near_->final();
  far_->final();
}

uint8_t Link::bit(int wire, int64_t index) const {
  if (index < 0) return 0;
  if (index >= bits_written_ || index < bits_written_ - kBitRing + 64)
    throw std::logic_error("bit " + std::to_string(index) + " is outside the far die's sent window");
  return bits_[wire][index & (kBitRing - 1)];
}

// FAR DIE

void Link::far_edges(int64_t far_cycle) {
  if (far_release_cycle_ >= 0 && far_cycle >= far_release_cycle_ && far_cycle >= far_hold_until_) far_rst_ = true;
  far_->rst_n = far_rst_;

  int64_t count = far_cycle - far_phase_;
  int position = static_cast<int>(((count % 8) + 8) % 8);
  if (position % 4 == 0) {
    far_->clk_cap = 1;
    if (position == 0) far_->clk_word = 1;
    if (position == 4) far_->clk_word = 0;
    far_->eval();
  } else if (position % 4 == 2) {
    far_->clk_cap = 0;
    far_->eval();
  }

  if (position == 0) {
    int64_t first = 2 * (far_cycle + 1) + far_half_;
    if (bits_written_ < first) {
      for (int w = 0; w < kWires; ++w)
        for (int64_t i = bits_written_; i < first; ++i) bits_[w][i & (kBitRing - 1)] = 0;
    }
    std::array<uint16_t, kWires> manual_words{};
    if (options_.manual) {
      uint16_t word = 0;
      for (int j = 0; j < 16; ++j) {
        uint32_t next = ((prbs_state_ >> 6) ^ (prbs_state_ >> 5)) & 1;
        prbs_state_ = ((prbs_state_ << 1) | next) & 0x7F;
        word = static_cast<uint16_t>(word << 1 | next);
      }
      for (int w = 0; w < kWires; ++w) manual_words[w] = static_cast<uint16_t>(word ^ (w * 0x1111));
    }
    FarWord& entry = word_log_[word_log_next_];
    word_log_next_ = (word_log_next_ + 1) % kWordLog;
    entry.first_bit = first;
    for (int w = 0; w < kWires; ++w) {
      uint16_t word = static_cast<uint16_t>(get_field(far_->tx_words, w * 16, 16));
      if (options_.manual) word = manual_words[w];
      entry.words[w] = word;
      for (int j = 0; j < 16; ++j) bits_[w][(first + j) & (kBitRing - 1)] = (word >> (15 - j)) & 1;
    }
    bits_written_ = first + 16;
  }
}

// NEAR ANALOG

void Link::process_cycle(int wire, int64_t base) {
  WireState& state = wires_[wire];
  const double ui = params_.ui_ps;
  const auto& timing_a = params_.timing[0][state.phase];
  const auto& timing_b = params_.timing[1][state.phase];
  double base_time = p0(base);
  double rise = base_time + timing_a.rise;
  state.last_rise = rise;

  // DIVIDER AND NIBBLE LOAD
  // The divider counts on rst_a, so nibbles load as half A's hold ends: half A's newest
  // bit shifted in on the last smp_b and half B's on this cycle's smp_a.
  double load_time = base_time + timing_a.sample + kHoldPs;
  if (!state.sync) {
    state.div_running = false;
  } else {
    if (!state.div_running) {
      state.div_running = true;
      int outcome = options_.sync_outcome >= 0 ? options_.sync_outcome : static_cast<int>(sync_rng_() & 1);
      state.div_count = 3 + outcome;
    }
    if (state.slip_pending > 0) {
      --state.slip_pending;
    } else if (--state.div_count == 0) {
      state.div_count = 4;
      uint32_t nibble = 0;
      int64_t newest = -1;
      for (int half = 0; half < kHalves; ++half) {
        int available = 0;
        uint8_t entries[4] = {0, 0, 0, 0};
        for (int back = 0; back < 8 && available < 4 && back < state.shift_count[half]; ++back) {
          const auto& shift = state.shifts[half][(state.shift_count[half] - 1 - back) & 7];
          if (shift.time >= load_time) continue;
          if (available == 0) newest = std::max(newest, shift.bit);
          entries[3 - available++] = shift.bits;
        }
        for (int kind = 0; kind < 3; ++kind) {
          uint32_t value = 0;
          for (int j = 0; j < 4; ++j) value |= static_cast<uint32_t>((entries[j] >> kind) & 1) << (3 - j);
          nibble |= value << ((half * 3 + kind) * 4);
        }
      }
      state.loads[state.load_count & 3] = {load_time, nibble};
      if (record) {
        nibble_loads[wire].push_back(nibble);
        load_stamps[wire].push_back({load_time, newest});
      }
      ++state.load_count;
      ++state.div_loads;
    }
  }

  // WINDOWS AND SAMPLERS
  double sinusoid = 0;
  if (options_.sj_uipp > 0)
    sinusoid = 0.5 * options_.sj_uipp * ui * std::sin(2 * M_PI * options_.sj_mhz * 1e-6 * base_time);
  for (int half = 0; half < kHalves; ++half) {
    const HalfTiming& timing = params_.timing[half][state.phase];
    double centre = base_time + timing.centre();
    if (jitter_ps_ > 0) centre += jitter_ps_ * gauss_(noise_rng_);
    double data_time = centre - params_.data_delay_ps - state.skew_ps - drift_ps_ - sinusoid;
    int64_t index = static_cast<int64_t>(std::floor(data_time / ui));
    double offset = data_time - (index + 0.5) * ui;
    int history = bit(wire, index - 1) << 2 | bit(wire, index) << 1 | bit(wire, index + 1);
    double level = state.equ ? 0.0 : params_.level(half, history, offset);
    if (noise_mv_ > 0) level += noise_mv_ * gauss_(noise_rng_);

    uint8_t sampled = 0;
    for (int kind = 0; kind < 3; ++kind) {
      int sampler = half * 3 + kind;
      if (level > params_.ladder_threshold(half, state.ladders[sampler]) + state.offset_mv[sampler])
        sampled |= 1 << kind;
    }
    if (record) {
      decisions[wire].push_back({index, static_cast<uint8_t>(half), static_cast<uint8_t>(sampled & 1),
                                 base_time + timing.fall, base_time + timing.sample});
      if ((sampled & 1) != bit(wire, index)) ++record_errors[wire];
    }
    double shift_time = half == 0 ? base_time + timing_b.sample : base_time + timing_a.sample + 2 * ui;
    state.shifts[half][state.shift_count[half] & 7] = {shift_time, sampled, index};
    ++state.shift_count[half];
  }
  bits_simulated_ += 2;
}

void Link::near_analog(int wire, int64_t up_to) {
  WireState& state = wires_[wire];
  while (true) {
    int64_t base = state.next_base;
    if (state.last_rise > -1e17) {
      // The next selected-clock cycle is the one nearest a period after the last, whatever
      // the phase table's wrap point.
      double target = state.last_rise + 2 * params_.ui_ps;
      double rise = params_.timing[0][state.phase].rise;
      int64_t guess = static_cast<int64_t>(std::llround((target - rise - params_.clock_delay_ps) / (2 * params_.ui_ps)));
      base = guess;
    }
    if (base > up_to) {
      state.next_base = base;
      return;
    }
    process_cycle(wire, base);
    state.next_base = base + 1;
  }
}

// NEAR LOGIC

uint32_t Link::nibbles_at(int wire, double time_ps, bool rising) {
  WireState& state = wires_[wire];
  uint32_t value = 0;
  double best = -1e18;
  for (int i = 0; i < std::min(4, state.load_count); ++i) {
    const auto& load = state.loads[i];
    if (rising && std::fabs(load.time - time_ps) < kHazardPs) ++capture_hazards_;
    if (load.time <= time_ps - kSetupPs && load.time > best) {
      best = load.time;
      value = load.nibble;
    }
  }
  // Loads come every 4 cycles between slips, so the next one follows the one taken by 8 UI.
  if (rising && best > -1e17) {
    if (record) capture_stamps[wire].push_back({time_ps, best});
    double before = time_ps - kSetupPs - best;
    state.capture_margin_ps = std::min(state.capture_margin_ps, std::min(before, 8 * params_.ui_ps - before));
  }
  return value;
}

void Link::read_near_outputs() {
  if (options_.manual) {
    for (auto& state : wires_) {
      state.phase = options_.manual_phase;
      state.sync = true;
    }
    return;
  }
  bool sync_now = near_->sync;
  if (sync_now && !last_sync_) ++sync_rises_;
  last_sync_ = sync_now;
  for (int w = 0; w < kWires; ++w) {
    WireState& state = wires_[w];
    int gray = static_cast<int>((near_->phase_gray >> (4 * w)) & 15);
    if (gray != state.gray) {
      ++state.gray_changes;
      if (__builtin_popcount(gray ^ state.gray) != 1) ++state.gray_jumps;
      state.gray = gray;
      state.phase = gray_to_binary(gray);
    }
    for (int s = 0; s < kSamplers; ++s) {
      state.ladders[s] = static_cast<int>(get_field(near_->sampler_codes, w * 48 + s * 8, 8));
      state.codes[s] = Params::signed_code(state.ladders[s]);
    }
    state.equ = (near_->equ >> w) & 1;
    state.sync = sync_now;
    bool slip = (near_->slip >> w) & 1;
    if (slip && !state.slip) {
      ++state.slip_pending;
      ++state.slips;
    }
    state.slip = slip;
  }
  bool swallow = near_->word_swallow;
  if (swallow && !last_word_swallow_) {
    ++near_swallow_pending_;
    ++swallows_;
  }
  last_word_swallow_ = swallow;
}

void Link::near_logic(int64_t logic_cycle) {
  if (logic_cycle < options_.near_start) return;
  if (near_swallow_pending_ > 0) {
    --near_swallow_pending_;
    return;
  }
  int position = near_count_ % 8;
  near_count_ = (near_count_ + 1) % 8;
  double time = p0(logic_cycle);

  if (position % 4 == 0) {
    for (int w = 0; w < kWires; ++w) set_field(near_->nibbles, w * 24, 24, nibbles_at(w, time, true));
    near_->clk_cap = 1;
    near_->rst_n = near_rst_;
    if (position == 0) {
      near_->clk_word = 1;
      if (reg_write_pending_) {
        near_->reg_we = 1;
        near_->reg_wdata = reg_data_;
      }
      near_->reg_addr = reg_address_;
    } else {
      near_->clk_word = 0;
    }
    near_->eval();
    if (position == 0) {
      near_->reg_we = 0;
      reg_write_pending_ = false;
    }
    read_near_outputs();
    if (position == 0) {
      word_edge_ps_ = time;
      ++near_words_;
      uint32_t fail = near_->fail;
      for (int w = 0; w < kWires; ++w)
        if (((fail & ~last_fail_) >> w) & 1) wires_[w].fail_word = near_words_;
      last_fail_ = fail;
      if (checking_) check_words(time);
      if (on_word) on_word(*this);
    }
  } else if (position % 4 == 2) {
    // The falling edge takes the data bits too, to place the loads for the word alignment.
    for (int w = 0; w < kWires; ++w) set_field(near_->nibbles, w * 24, 24, nibbles_at(w, time, false));
    near_->clk_cap = 0;
    near_->eval();
  }
}

void Link::check_words(double time_ps) {
  for (int w = 0; w < kWires; ++w) {
    WireState& state = wires_[w];
    uint16_t received = rx_word(w);
    double found = -1;
    uint16_t previous = state.last_word;
    state.last_word = received;
    for (const FarWord& entry : word_log_) {
      if (entry.first_bit < 0) continue;
      double latency = (time_ps - entry.first_bit * params_.ui_ps) * 1e-3;
      if (latency < kLatencyMinNs || latency > kLatencyMaxNs || entry.words[w] != received) continue;
      if (found < 0 || std::fabs(latency - state.latency_ns) < std::fabs(found - state.latency_ns)) found = latency;
    }
    if (found < 0) {
      ++state.bad_words;
      state.last_bad_word = near_words_;
    } else {
      ++state.good_words;
      if (received != previous) ++state.word_changes;
      if (state.latency_ns >= 0 && std::fabs(found - state.latency_ns) > 1e-6) {
        state.latency_stable = false;
        state.last_bad_word = near_words_;
      }
      state.latency_ns = found;
    }
  }
}

void Link::reset_capture_margins() {
  for (auto& state : wires_) state.capture_margin_ps = 1e9;
}

void Link::start_checking() {
  checking_ = true;
  for (auto& state : wires_) {
    state.last_bad_word = near_words_;
    state.good_words = state.bad_words = 0;
    state.latency_ns = -1;
    state.latency_stable = true;
  }
}

// STEPPING

void Link::step() {
  if (drift_ps_ != drift_target_ps_) {
    double change = drift_rate_ * 2 * params_.ui_ps * 1e-3;
    if (std::fabs(drift_target_ps_ - drift_ps_) <= change)
      drift_ps_ = drift_target_ps_;
    else
      drift_ps_ += drift_target_ps_ > drift_ps_ ? change : -change;
  }
  far_edges(cycle_ + far_ahead_);
  for (int w = 0; w < kWires; ++w) near_analog(w, cycle_);
  near_logic(cycle_ - near_lag_);
  ++cycle_;
}

void Link::run_words(int count) {
  int64_t target = near_words_ + count;
  int64_t guard = cycle_ + 16LL * (count + 4) + 64;
  while (near_words_ < target) {
    step();
    if (cycle_ > guard) throw std::logic_error("near word clock stopped");
  }
}

bool Link::run_until_trained(int max_words) {
  for (int i = 0; i < max_words; ++i) {
    if (trained()) return true;
    run_words(1);
  }
  return trained();
}

void Link::release_resets() {
  near_rst_ = true;
  near_release_word_ = near_words_;
  // Far cycles run ahead of the near logic, so the far release is placed by time.
  int64_t flight = static_cast<int64_t>(std::llround(params_.clock_delay_ps / (2 * params_.ui_ps)));
  far_release_cycle_ = std::max<int64_t>(cycle_ + far_ahead_, cycle_ - near_lag_ + flight + 8LL * options_.far_delay_words);
  far_hold_until_ = -1;
}

void Link::reset_far(int divider_phase, int hold_words) {
  int64_t now = cycle_ + far_ahead_;
  far_rst_ = false;
  far_phase_ = ((divider_phase % 8) + 8) % 8;
  far_release_cycle_ = now + 8LL * hold_words;
  far_hold_until_ = far_release_cycle_;
  ++far_resets_;
}

void Link::reg_write(uint8_t address, uint32_t data) {
  reg_write_pending_ = true;
  reg_address_ = address;
  reg_data_ = data;
  run_words(1);
}

uint32_t Link::reg_read(uint8_t address) {
  reg_address_ = address;
  run_words(2);
  return near_->reg_rdata;
}

void Link::retrain() {
  uint32_t control = reg_read(0x00);
  reg_write(0x00, (control & ~1u) | 1u);
}

void Link::set_drift(double target_ps, double rate_ps_per_ns) {
  drift_target_ps_ = target_ps;
  drift_rate_ = rate_ps_per_ns;
  if (rate_ps_per_ns <= 0) drift_ps_ = target_ps;
}

bool Link::trained() const { return near_->trained; }
uint32_t Link::fail_bits() const { return near_->fail; }
bool Link::sync() const { return near_->sync; }
uint16_t Link::rx_word(int wire) const { return static_cast<uint16_t>(get_field(near_->rx_words, wire * 16, 16)); }
uint16_t Link::near_tx_word(int wire) const { return static_cast<uint16_t>(get_field(near_->tx_words, wire * 16, 16)); }
