#pragma once

#include <array>
#include <stdexcept>
#include <string>
#include <vector>

struct ParamError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr int kPhases = 16;
constexpr int kHalves = 2;
constexpr int kCodeMax = 127;

// Edges of one half for one phase code, in ps after p0's rising edge, unwrapped so that
// rise < fall and rise < sample.
struct HalfTiming {
  double rise = 0, fall = 0, sample = 0;
  double centre() const { return 0.5 * (rise + fall); }
};

struct Params {
  std::string corner, process, source, basis;
  double vdd = 0, temp = 0;
  double ui_ps = 0, data_delay_ps = 0, clock_delay_ps = 0;
  double pulse_step_ps = 0;
  std::vector<double> pulse_mv;
  std::vector<double> offsets_ps;
  std::array<std::array<std::vector<double>, 8>, kHalves> level_mv;  // [half][history]
  std::array<std::vector<double>, kHalves> codes, threshold_table_mv;
  std::array<std::array<double, 2 * kCodeMax + 1>, kHalves> threshold_mv{};
  std::array<std::array<HalfTiming, kPhases>, kHalves> timing{};
  double noise_mv_rms = 0, jitter_ps_rms = 0;

  // history bits: previous << 2 | current << 1 | next
  double level(int half, int history, double offset_ps) const;
  double threshold(int half, int code) const { return threshold_mv[half][code + kCodeMax]; }
  // Ladder code to signed code: +m is 128 + m and -m is 127 - m, and -0 reads as 0.
  static int signed_code(int ladder) { return ladder > kCodeMax ? ladder - kCodeMax - 1 : ladder - kCodeMax; }
  // The tables hold signed codes, so -0 (ladder code 127) takes the midpoint of -1 and +0,
  // its neighbours on the ladder.
  double ladder_threshold(int half, int ladder) const {
    if (ladder == kCodeMax) return 0.5 * (threshold(half, -1) + threshold(half, 0));
    return threshold(half, signed_code(ladder));
  }
  double trim_range_mv(int half) const;
};

Params load_params(const std::string& path);
void check_code(int code, const std::string& what);
