#include <algorithm>
#include <cmath>
#include <cstdio>
#include <deque>
#include <string>
#include <vector>

#include "link.hpp"
#include "scenario.hpp"

namespace {

constexpr uint8_t kCtrl = 0x00, kStatus = 0x01, kWireSel = 0x03, kPhase = 0x04, kErrors = 0x0E, kUpdates = 0x0F;
constexpr int kModeFrozen = 1, kModeLoopback = 2;

class Bench {
 public:
  Bench(const Params& params, uint64_t seed) : params_(params), seed_(seed) {}

  Options options() const {
    Options options;
    options.seed = seed_;
    return options;
  }

  void begin(const std::string& name) {
    name_ = name;
    checks_ = failed_ = 0;
    ++cases_;
  }

  void check(bool ok, const std::string& what) {
    ++checks_;
    if (!ok) {
      ++failed_;
      ++failures_;
      std::printf("  %s: FAIL %s\n", name_.c_str(), what.c_str());
    }
  }

  void end(const std::string& summary) {
    std::printf("case %-16s %s, %d checks, %d failed: %s\n", name_.c_str(), failed_ ? "FAIL" : "pass", checks_,
                failed_, summary.c_str());
    std::fflush(stdout);
  }

  void check_training(const Training& run, uint32_t expected_fail, const std::string& where) {
    check(run.trained, where + ": trained rises within " + std::to_string(kTrainLimitWords) + " word cycles");
    std::string risen;
    for (int w = 0; w < kWires; ++w)
      if (run.fail_word[w] >= 0) risen += " " + std::to_string(w) + "@" + std::to_string(run.fail_word[w]);
    check(run.fail == expected_fail, where + ": fail bits " + hex(run.fail) + ", expected " + hex(expected_fail) +
                                         (risen.empty() ? "" : ", wire@word" + risen));
    check(run.clear_wires > 0 && run.error_free_wires == run.clear_wires,
          where + ": " + std::to_string(run.error_free_wires) + " of " + std::to_string(run.clear_wires) +
              " clear wires deliver the sent words bit for bit");
    if (run.trained)
      check(run.clear_cycles <= 2000, where + ": error-free after " + std::to_string(run.clear_cycles) + " word cycles");
  }

  static std::string hex(uint32_t value) {
    char text[16];
    std::snprintf(text, sizeof text, "0x%04x", value);
    return text;
  }

  static uint32_t wire_register(Link& link, int wire, uint8_t address) {
    link.reg_write(kWireSel, static_cast<uint32_t>(wire));
    return link.reg_read(address);
  }

  void training();
  void drift();
  void frozen();
  void loopback();
  void calibration_fail();
  void retrain();
  void offsets();
  void far_offsets();
  void far_late_dividers();
  void silent_until_sync();

  int cases_ = 0, failures_ = 0;

 private:
  const Params& params_;
  uint64_t seed_;
  std::string name_;
  int checks_ = 0, failed_ = 0;
};

// CASES

void Bench::training() {
  begin("training");
  Link link(params_, options());
  Training run = train(link, false);
  check_training(run, 0, "16 wires");
  uint32_t errors = 0;
  for (int w = 0; w < kWires; ++w)
    if (!((run.fail >> w) & 1)) errors += wire_register(link, w, kErrors) & 0xFFFF;
  check(errors == 0, "checker error counters of the clear wires sum to " + std::to_string(errors));
  check((link.reg_read(kStatus) & 1) == 1, "STATUS.trained reads 1");
  int jumps = 0;
  for (int w = 0; w < kWires; ++w) jumps += link.wire(w).gray_jumps;
  check(jumps == 0, std::to_string(jumps) + " phase_gray changes of more than one bit during training");
  end("train_cycles " + std::to_string(run.cycles) + ", fail " + hex(run.fail) + ", " +
      std::to_string(link.capture_hazards()) + " nibble loads within 150 ps of a capture edge");
}

void Bench::drift() {
  begin("drift");
  Link link(params_, options());
  Training run = train(link, false);
  check_training(run, 0, "before the ramp");
  std::vector<int> before(kWires);
  for (int w = 0; w < kWires; ++w) before[w] = link.phase_of(w);
  link.reg_write(kCtrl, 1u << 4);
  link.reg_write(kCtrl, 0);

  // Three phase steps of data delay over about 600 words
  double step_ps = 2 * params_.ui_ps / kPhases;
  link.start_checking();
  link.set_drift(3 * step_ps, 0.04);
  link.run_words(900);
  // Wires that failed training were counted above and are not expected to track.
  int clear = 0, moved_ok = 0, bad_wires = 0, first_clear = -1;
  for (int w = 0; w < kWires; ++w) {
    if ((run.fail >> w) & 1) continue;
    if (first_clear < 0) first_clear = w;
    ++clear;
    int moved = ((link.phase_of(w) - before[w]) % kPhases + kPhases + kPhases / 2) % kPhases - kPhases / 2;
    if (std::abs(moved - 3) <= 1) ++moved_ok;
    if (link.wire(w).bad_words > 0) ++bad_wires;
  }
  check(clear > 0 && moved_ok == clear,
        std::to_string(moved_ok) + " of " + std::to_string(clear) + " clear wires followed the ramp by 3 steps, within 1");
  check(bad_wires == 0, std::to_string(bad_wires) + " clear wires delivered a wrong word during the ramp");
  int probe = first_clear < 0 ? 0 : first_clear;
  uint32_t updates = wire_register(link, probe, kUpdates);
  uint32_t early = updates & 0xFFFF, late = updates >> 16;
  // The data arrive later, so the window is early and the steps go to a later phase.
  check(early > 0, "wire " + std::to_string(probe) + " counted early updates (" + std::to_string(late) + " late, " +
                      std::to_string(early) + " early)");
  uint32_t errors = 0;
  for (int w = 0; w < kWires; ++w)
    if (!((run.fail >> w) & 1)) errors += wire_register(link, w, kErrors) & 0xFFFF;
  check(errors == 0, "checker errors of the clear wires during the ramp " + std::to_string(errors));
  end("wire " + std::to_string(probe) + " phase " + std::to_string(before[probe]) + " to " +
      std::to_string(link.phase_of(probe)) + ", updates " + std::to_string(early) + " early and " + std::to_string(late) +
      " late");
}

void Bench::frozen() {
  begin("frozen");
  Link link(params_, options());
  Training run = train(link, false);
  check(run.trained, "trained before freezing");
  link.reg_write(kCtrl, kModeFrozen << 2);
  int start = static_cast<int>(wire_register(link, 0, kPhase) & 15);
  check(start == link.phase_of(0), "PHASE reads the index in use (" + std::to_string(start) + " against " +
                                       std::to_string(link.phase_of(0)) + ")");
  int target = (start + 7) % kPhases;
  std::array<int, kSamplers> codes_before;
  for (int s = 0; s < kSamplers; ++s) codes_before[s] = link.code_of(1, s);
  int jumps_before = 0;
  for (int w = 0; w < kWires; ++w) jumps_before += link.wire(w).gray_jumps;
  int changes_before = link.wire(0).gray_changes;

  link.reg_write(kPhase, static_cast<uint32_t>(target));
  for (int i = 0; i < 200 && link.phase_of(0) != target; ++i) link.run_words(1);
  link.run_words(20);

  int jumps = -jumps_before;
  for (int w = 0; w < kWires; ++w) jumps += link.wire(w).gray_jumps;
  int steps = link.wire(0).gray_changes - changes_before;
  check(link.phase_of(0) == target, "wire 0 reached the written index " + std::to_string(target) + " (at " +
                                        std::to_string(link.phase_of(0)) + ")");
  check(jumps == 0, std::to_string(jumps) + " phase_gray changes of more than one bit");
  check(steps == 7, "wire 0 walked " + std::to_string(steps) + " Gray steps for 7 indices");
  check(static_cast<int>(wire_register(link, 0, kPhase) & 15) == target, "PHASE reads back the target");
  bool held = true;
  for (int s = 0; s < kSamplers; ++s) held = held && codes_before[s] == link.code_of(1, s);
  check(held, "wire 1's codes held in frozen mode");
  end("wire 0 walked " + std::to_string(start) + " to " + std::to_string(link.phase_of(0)) + " in " +
      std::to_string(steps) + " steps");
}

void Bench::loopback() {
  begin("loopback");
  Link link(params_, options());
  link.run_words(4);
  link.release_resets();
  link.run_words(16);
  link.reg_write(kCtrl, (kModeLoopback << 2) | 1u);
  bool trained = link.run_until_trained(kTrainLimitWords);
  check(trained, "trained rises in loopback");
  link.reg_write(kCtrl, (kModeLoopback << 2) | (1u << 4));
  link.reg_write(kCtrl, kModeLoopback << 2);

  std::deque<std::array<uint16_t, kWires>> sent;
  std::vector<std::array<uint16_t, kWires>> received;
  link.on_word = [&](Link& l) {
    std::array<uint16_t, kWires> tx, rx;
    for (int w = 0; w < kWires; ++w) {
      tx[w] = l.near_tx_word(w);
      rx[w] = l.rx_word(w);
    }
    sent.push_back(tx);
    received.push_back(rx);
  };
  link.run_words(200);
  link.on_word = nullptr;

  int best_delay = -1;
  for (int delay = 0; delay <= 8 && best_delay < 0; ++delay) {
    bool all = true;
    for (size_t k = 100; k < received.size() && all; ++k)
      for (int w = 0; w < kWires; ++w) all = all && received[k][w] == sent[k - delay][w];
    if (all) best_delay = delay;
  }
  bool varied = false;
  for (size_t k = 101; k < sent.size(); ++k) varied = varied || sent[k][0] != sent[k - 1][0];
  check(varied, "the near generator sends changing words in loopback");
  check(best_delay >= 0, "rx_words equal tx_words at one fixed delay on every wire");
  uint32_t errors = 0;
  for (int w = 0; w < kWires; ++w) errors += wire_register(link, w, kErrors) & 0xFFFF;
  check(errors == 0, "checker errors in loopback " + std::to_string(errors));
  end(best_delay >= 0 ? "words return after " + std::to_string(best_delay) + " word cycles" : "words do not return");
}

void Bench::calibration_fail() {
  begin("calibration-fail");
  std::string summary;
  for (double factor : {1.2, 0.98}) {
    // The factor applies to the sampler's whole offset, its random part included.
    Options options = this->options();
    double random_mv = Link(params_, options).offset_mv(0, 0);
    options.extra_offset_mv[0][0] = factor * params_.trim_range_mv(0) - random_mv;
    Link link(params_, options);
    Training run = train(link, false);
    char where[64];
    std::snprintf(where, sizeof where, "offset %.2f of range", factor);
    check_training(run, factor > 1 ? 1u : 0u, where);
    summary += std::string(summary.empty() ? "" : ", ") + where + " fail " + hex(run.fail);
  }
  end(summary);
}

void Bench::retrain() {
  begin("retrain");
  Link link(params_, options());
  Training first = train(link, false);
  check_training(first, 0, "first training");
  std::vector<SweepStep> steps;
  std::vector<Training> runs = retrain_sweep(link, kSweepRetrains, steps);
  for (size_t k = 0; k < runs.size(); ++k) {
    char where[96];
    std::snprintf(where, sizeof where, "retrain %zu at drift %+.1f ps%s", k + 1, steps[k].drift_ps,
                  steps[k].far_phase >= 0 ? " after a far-die reset" : "");
    check(runs[k].dropped, std::string(where) + ": trained falls on CTRL.retrain");
    check_training(runs[k], 0, where);
  }
  runs.insert(runs.begin(), first);
  LatencySummary summary = summarise(runs, params_.ui_ps);
  check(summary.trainings == kSweepRetrains + 1 && summary.failed == 0,
        std::to_string(summary.trainings - summary.failed) + " of " + std::to_string(summary.trainings) +
            " trainings deliver the sent words on every clear wire");
  check(summary.spread_ui <= 2.0, "latency moved by " + std::to_string(summary.spread_ui) + " UI over the trainings");
  char text[128];
  std::snprintf(text, sizeof text, "%d trainings, latency %.3f to %.3f ns, spread %.2f UI", summary.trainings,
                summary.earliest_ns, summary.worst_ns, summary.spread_ui);
  end(text);
}

void Bench::offsets() {
  begin("offsets");
  const int lsb[4] = {-37, 0, 4, 37};
  Options options = this->options();
  options.random_offsets = false;
  for (int w = 0; w < kWires; ++w)
    for (int s = 0; s < kSamplers; ++s) {
      int half = s / 3;
      double step = params_.threshold(half, 1) - params_.threshold(half, 0);
      options.extra_offset_mv[w][s] = lsb[(w * kSamplers + s) % 4] * step;
    }
  Link link(params_, options);

  // Offset codes are read as equ falls, at the end of the offset search and verify.
  std::array<std::array<int, kSamplers>, kWires> found{};
  std::array<bool, kWires> seen{}, high{};
  link.on_word = [&](Link& l) {
    for (int w = 0; w < kWires; ++w) {
      bool equ = l.equ_of(w);
      if (high[w] && !equ && !seen[w]) {
        seen[w] = true;
        for (int s = 0; s < kSamplers; ++s) found[w][s] = l.code_of(w, s);
      }
      high[w] = equ;
    }
  };
  Training run = train(link, false);
  link.on_word = nullptr;
  check(run.trained, "trained");

  int off_by_more = 0, searched = 0;
  std::string worst;
  for (int w = 0; w < kWires; ++w) {
    if (!seen[w]) continue;
    ++searched;
    for (int s = 0; s < kSamplers; ++s) {
      int half = s / 3;
      int ideal = 0;
      for (int c = -kCodeMax; c <= kCodeMax; ++c)
        if (std::fabs(params_.threshold(half, c) + link.offset_mv(w, s)) <
            std::fabs(params_.threshold(half, ideal) + link.offset_mv(w, s)))
          ideal = c;
      if (std::abs(found[w][s] - ideal) > 1) {
        ++off_by_more;
        if (worst.empty())
          worst = "wire " + std::to_string(w) + " sampler " + std::to_string(s) + " code " +
                  std::to_string(found[w][s]) + " against " + std::to_string(ideal);
      }
    }
  }
  check(searched == kWires, std::to_string(searched) + " of 16 wires showed an offset search (equ high, then low)");
  check(off_by_more == 0, std::to_string(off_by_more) + " offset codes more than 1 LSB from the ideal" +
                              (worst.empty() ? "" : ", first " + worst));
  end(std::to_string(searched * kSamplers - off_by_more) + " of " + std::to_string(searched * kSamplers) +
      " codes within 1 LSB");
}

void Bench::far_offsets() {
  begin("far-bit-offsets");
  int good = 0;
  for (int offset = 0; offset < 16; ++offset) {
    Options options = this->options();
    options.far_bit_offset = offset;
    Link link(params_, options);
    Training run = train(link, false);
    int before = failed_;
    check_training(run, 0, "far word boundary at bit " + std::to_string(offset));
    if (failed_ == before) ++good;
  }
  end(std::to_string(good) + " of 16 bit offsets deliver the sent words");
}

void Bench::far_late_dividers() {
  begin("two-dies");
  int good = 0;
  for (int start = 0; start < 8; ++start) {
    Options options = this->options();
    options.near_start = start;
    options.far_delay_words = 3;
    options.far_bit_offset = (2 * start + 6) % 16;
    Link link(params_, options);
    Training run = train(link, false);
    int before = failed_;
    check_training(run, 0, "near divider start " + std::to_string(start) + ", far die 3 words late");
    if (failed_ == before) ++good;
  }
  end(std::to_string(good) + " of 8 divider starts train with the far die 3 words late");
}

void Bench::silent_until_sync() {
  begin("silent-until-sync");
  Link link(params_, options());
  link.run_words(4);
  link.release_resets();
  bool loads_before_sync = false;
  int words_to_sync = -1;
  for (int i = 0; i < 400 && !link.sync(); ++i) {
    for (int w = 0; w < kWires; ++w) loads_before_sync = loads_before_sync || link.wire(w).div_loads > 0;
    link.run_words(1);
    words_to_sync = i + 1;
  }
  check(link.sync(), "sync rises within 400 word cycles of reset release");
  check(!loads_before_sync, "no deserialiser loads before sync");
  link.start_checking();
  bool trained = link.run_until_trained(kTrainLimitWords);
  int64_t trained_at = link.word_cycles();
  std::array<int64_t, kWires> changes{};
  for (int w = 0; w < kWires; ++w) changes[w] = link.wire(w).word_changes;
  link.run_words(kConfirmWords);
  int error_free = 0;
  for (int w = 0; w < kWires; ++w)
    if (((link.fail_bits() >> w) & 1) == 0 && link.wire(w).last_bad_word < trained_at &&
        link.wire(w).word_changes - changes[w] >= kConfirmWords / 2)
      ++error_free;
  check(trained, "trained rises after the silent start");
  check(error_free == kWires, std::to_string(error_free) + " of 16 wires error-free after the silent start");
  end("sync after " + std::to_string(words_to_sync) + " word cycles");
}

}  // namespace

int run_logic_bench(const Params& params, uint64_t seed) {
  Bench bench(params, seed);
  {
    Link probe(params, bench.options());
    std::printf("%s\n", describe_noise(probe).c_str());
  }
  bench.training();
  bench.drift();
  bench.frozen();
  bench.loopback();
  bench.calibration_fail();
  bench.retrain();
  bench.offsets();
  bench.far_offsets();
  bench.far_late_dividers();
  bench.silent_until_sync();
  std::printf("cases = %d\n", bench.cases_);
  std::printf("failures = %d\n", bench.failures_);
  return 0;
}
