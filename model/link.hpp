#pragma once

#include <array>
#include <cstdint>
#include <functional>
#include <memory>
#include <random>
#include <string>
#include <vector>

#include "params.hpp"

class VerilatedContext;
class Vletnull_top;

constexpr int kWires = 16;
constexpr int kSamplers = 6;  // da, epa, ena, db, epb, enb: half * 3 + kind
constexpr int kBitRing = 1 << 13;
constexpr int kWordLog = 32;

struct Options {
  uint64_t seed = 1;
  double noise_mv_rms = -1;          // negative: the parameter file's value
  double jitter_ps_rms = -1;
  double sj_uipp = 0;
  double sj_mhz = 1.0;
  double sampler_sigma_mv = 5.0;     // per-sampler random offset
  double skew_ps = 20.0;             // per-wire skew, uniform within plus or minus this
  double drift_ps = 0;               // data-to-clock delay added at start
  int near_start = 0;                // forwarded-clock cycle on which the near word divider starts, 0..7
  int far_bit_offset = 0;            // far word boundary in UI against the forwarded clock, 0..15
  int far_delay_words = 3;           // far reset release after the near one
  int sync_outcome = -1;             // -1: drawn per wire at every sync, else 0 or 1
  std::array<std::array<double, kSamplers>, kWires> extra_offset_mv{};  // added to the random offsets
  bool random_offsets = true;
  // Lane check without the logic: fixed phase, zero codes, sync high, model PRBS7 on the far side
  bool manual = false;
  int manual_phase = 0;
};

struct Decision {
  int64_t bit;                       // far bit index that the window compared
  uint8_t half, value;               // value: data sampler's decision
  double end_ps, sample_ps;          // integration window's end and the sampler clock
};

struct LoadStamp {
  double time;
  int64_t newest_bit;                // newest data bit of either half in the nibbles
};

struct CaptureStamp {
  double edge, load_time;            // rising capture edge and the load it took
};

struct FarWord {
  int64_t first_bit = -1;            // driver bit index of bit 15
  std::array<uint16_t, kWires> words{};
};

struct WireState {
  int phase = 0;
  int gray = 0;
  std::array<int, kSamplers> codes{};
  std::array<int, kSamplers> ladders{};      // as the samplers' pins carry them
  bool equ = false;
  bool sync = false;
  bool slip = false;
  int slip_pending = 0;
  bool div_running = false;
  int div_count = 0;
  int64_t next_base = 0;
  double last_rise = -1e18;
  double skew_ps = 0;
  std::array<double, kSamplers> offset_mv{};

  struct Shift { double time; uint8_t bits; int64_t bit; };
  std::array<std::array<Shift, 8>, kHalves> shifts{};
  std::array<int, kHalves> shift_count{};
  struct Load { double time; uint32_t nibble; };
  std::array<Load, 4> loads{};
  int load_count = 0;

  // observations
  int gray_changes = 0;
  int gray_jumps = 0;                // changes of more than one bit
  int div_loads = 0;
  int slips = 0;
  int loads_before_sync = 0;
  int64_t last_bad_word = -1;
  int64_t fail_word = -1;            // word cycle at which the fail bit last rose
  int64_t good_words = 0, bad_words = 0;
  int64_t word_changes = 0;          // matched words that differ from the word before
  uint16_t last_word = 0;
  double latency_ns = -1;
  bool latency_stable = true;
  double capture_margin_ps = 1e9;    // nearest a load came to the capture point, either side
};

class Link {
 public:
  Link(const Params& params, const Options& options);
  ~Link();

  void step();
  void run_words(int count);
  bool run_until_trained(int max_words);
  void release_resets();             // near now, far after far_delay_words
  void reset_far(int divider_phase, int hold_words);

  void reg_write(uint8_t address, uint32_t data);
  uint32_t reg_read(uint8_t address);
  void retrain();

  // watching words against the far die's log
  void start_checking();
  void stop_checking() { checking_ = false; }
  void reset_capture_margins();

  void set_drift(double target_ps, double rate_ps_per_ns);
  void set_sync_outcome(int outcome) { options_.sync_outcome = outcome; }
  double drift_ps() const { return drift_ps_; }

  bool trained() const;

  uint32_t fail_bits() const;
  bool sync() const;
  int phase_of(int wire) const { return wires_[wire].phase; }
  int code_of(int wire, int sampler) const { return wires_[wire].codes[sampler]; }
  bool equ_of(int wire) const { return wires_[wire].equ; }
  uint16_t rx_word(int wire) const;
  uint16_t near_tx_word(int wire) const;
  int64_t word_cycles() const { return near_words_; }
  int64_t release_word() const { return near_release_word_; }
  double now_ps() const { return p0(cycle_); }
  double word_edge_ps() const { return word_edge_ps_; }   // last near word-clock rising edge
  const WireState& wire(int index) const { return wires_[index]; }
  const Params& params() const { return params_; }
  const Options& options() const { return options_; }
  double offset_mv(int wire, int sampler) const { return wires_[wire].offset_mv[sampler]; }
  double bits_simulated() const { return bits_simulated_; }
  int capture_hazards() const { return capture_hazards_; }
  int sync_rises() const { return sync_rises_; }
  int far_resets() const { return far_resets_; }
  int swallows() const { return swallows_; }
  uint8_t sent_bit(int wire, int64_t index) const { return bit(wire, index); }

  std::function<void(Link&)> on_word;  // after every near word-clock rising edge
  bool record = false;                 // keep decisions and loaded nibbles of every wire
  std::array<std::vector<Decision>, kWires> decisions;
  std::array<std::vector<uint32_t>, kWires> nibble_loads;
  std::array<std::vector<LoadStamp>, kWires> load_stamps;
  std::array<std::vector<CaptureStamp>, kWires> capture_stamps;
  std::array<int64_t, kWires> record_errors{};

 private:
  const Params& params_;
  Options options_;
  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vletnull_top> far_, near_;
  std::mt19937_64 noise_rng_, sync_rng_;
  std::normal_distribution<double> gauss_{0.0, 1.0};

  double noise_mv_ = 0, jitter_ps_ = 0;
  int64_t cycle_ = 0;                // global forwarded-clock cycle
  int far_ahead_ = 8;
  int near_lag_ = 4;

  std::array<WireState, kWires> wires_{};
  std::array<std::vector<uint8_t>, kWires> bits_;
  int64_t bits_written_ = 0;
  std::array<FarWord, kWordLog> word_log_{};
  int word_log_next_ = 0;
  int far_phase_ = 0, far_half_ = 0;
  int64_t far_release_cycle_ = -1;
  int64_t far_hold_until_ = -1;
  bool far_rst_ = false;
  int far_resets_ = 0;
  uint32_t prbs_state_ = 0x7F;
  uint32_t last_fail_ = 0;
  int swallows_ = 0;

  int near_count_ = 0;
  int near_swallow_pending_ = 0;
  bool near_rst_ = false;
  int64_t near_words_ = 0;
  int64_t near_release_word_ = -1;
  bool last_word_swallow_ = false;
  bool last_sync_ = false;
  int sync_rises_ = 0;

  bool reg_write_pending_ = false;
  uint8_t reg_address_ = 0;
  uint32_t reg_data_ = 0;

  bool checking_ = false;
  double word_edge_ps_ = 0;
  double drift_ps_ = 0, drift_target_ps_ = 0, drift_rate_ = 0;
  double bits_simulated_ = 0;
  int capture_hazards_ = 0;

  double p0(int64_t cycle) const { return 2.0 * params_.ui_ps * cycle + params_.clock_delay_ps; }
  uint8_t bit(int wire, int64_t index) const;
  void far_edges(int64_t far_cycle);
  void near_analog(int wire, int64_t up_to);
  void process_cycle(int wire, int64_t base);
  void near_logic(int64_t logic_cycle);
  void read_near_outputs();
  void check_words(double time_ps);
  uint32_t nibbles_at(int wire, double time_ps, bool rising);
};

inline int gray_to_binary(int gray) {
  int binary = gray;
  for (int shift = 1; shift < 4; shift <<= 1) binary ^= binary >> shift;
  return binary & 15;
}
