#include "scenario.hpp"

#include <sys/resource.h>

#include <algorithm>
#include <cstdio>
#include <ctime>
#include <random>

Training train(Link& link, bool retrain) {
  Training result;
  int64_t start;
  if (retrain) {
    link.retrain();
    start = link.word_cycles();
    int waited = 0;
    while (link.trained() && waited < 32) {
      link.run_words(1);
      ++waited;
    }
    result.dropped = !link.trained();
  } else {
    link.run_words(4);
    link.release_resets();
    start = link.word_cycles();
  }
  link.start_checking();

  result.trained = link.run_until_trained(kTrainLimitWords);
  int64_t trained_at = link.word_cycles();
  std::array<int64_t, kWires> changes{};
  for (int w = 0; w < kWires; ++w) changes[w] = link.wire(w).word_changes;
  link.reset_capture_margins();
  link.run_words(kConfirmWords);
  result.fail = link.fail_bits();

  int64_t worst = 0, worst_clear = 0;
  for (int w = 0; w < kWires; ++w) {
    const WireState& state = link.wire(w);
    bool clear = !((result.fail >> w) & 1);
    // Words that never change (a silent far die) match trivially, so PRBS words must be seen.
    bool varied = state.word_changes - changes[w] >= kConfirmWords / 2;
    result.error_free[w] = state.last_bad_word < trained_at && state.latency_ns >= 0 && varied;
    result.latency_ns[w] = state.latency_ns;
    result.fail_word[w] = clear || state.fail_word < start ? -1 : state.fail_word - start;
    int64_t cycles = result.error_free[w] ? state.last_bad_word + 1 - start : link.word_cycles() - start;
    worst = std::max(worst, cycles);
    if (!clear) continue;
    double margin = state.capture_margin_ps;
    if (result.capture_margin_ps < 0 || margin < result.capture_margin_ps) result.capture_margin_ps = margin;
    ++result.clear_wires;
    if (result.error_free[w]) ++result.error_free_wires;
    worst_clear = std::max(worst_clear, cycles);
  }
  result.cycles = result.trained ? worst : link.word_cycles() - start;
  result.clear_cycles = result.trained ? worst_clear : link.word_cycles() - start;
  return result;
}

std::vector<Training> retrain_sweep(Link& link, int retrains, std::vector<SweepStep>& steps) {
  std::mt19937_64 rng(link.options().seed * 0x9E3779B97F4A7C15ull + 4);
  std::uniform_real_distribution<double> drift(-kSweepDriftPs, kSweepDriftPs);
  std::vector<Training> runs;
  link.set_sync_outcome(-1);
  for (int k = 1; k <= retrains; ++k) {
    SweepStep step;
    step.drift_ps = link.options().drift_ps + drift(rng);
    link.set_drift(step.drift_ps, 0);
    link.run_words(16);
    if (k % 4 == 0) {
      step.far_phase = static_cast<int>(rng() % 8);
      link.reset_far(step.far_phase, 2);
      link.run_words(12);
    }
    steps.push_back(step);
    runs.push_back(train(link, true));
  }
  return runs;
}

LatencySummary summarise(const std::vector<Training>& runs, double ui_ps) {
  LatencySummary summary;
  summary.trainings = static_cast<int>(runs.size());
  for (const Training& run : runs)
    if (!run.trained || run.clear_wires == 0 || run.error_free_wires != run.clear_wires) ++summary.failed;
  for (int w = 0; w < kWires; ++w) {
    double low = 1e9, high = -1e9;
    for (const Training& run : runs) {
      if (!run.error_free[w]) continue;
      low = std::min(low, run.latency_ns[w]);
      high = std::max(high, run.latency_ns[w]);
    }
    if (high < low) continue;
    summary.worst_ns = std::max(summary.worst_ns, high);
    summary.earliest_ns = summary.earliest_ns < 0 ? low : std::min(summary.earliest_ns, low);
    summary.spread_ui = std::max(summary.spread_ui, (high - low) / (ui_ps * 1e-3));
  }
  return summary;
}

double cpu_seconds() {
  struct rusage usage;
  getrusage(RUSAGE_SELF, &usage);
  return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

double peak_memory_mb() {
  struct rusage usage;
  getrusage(RUSAGE_SELF, &usage);
  return usage.ru_maxrss / 1024.0;
}

std::string describe_noise(const Link& link) {
  const Options& o = link.options();
  const Params& p = link.params();
  char text[512];
  std::snprintf(text, sizeof text,
                "noise in use: %.2f mV rms at the integrator output, %.2f ps rms window jitter, "
                "%.3f UIpp sinusoidal jitter at %.1f MHz, sampler offsets %.1f mV rms, wire skew within %.1f ps",
                o.noise_mv_rms >= 0 ? o.noise_mv_rms : p.noise_mv_rms,
                o.jitter_ps_rms >= 0 ? o.jitter_ps_rms : p.jitter_ps_rms, o.sj_uipp, o.sj_mhz,
                o.random_offsets ? o.sampler_sigma_mv : 0.0, o.skew_ps);
  return std::string(text) + "\nnoise basis: " + p.basis;
}
