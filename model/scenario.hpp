#pragma once

#include <array>
#include <string>
#include <vector>

#include "link.hpp"

constexpr int kTrainLimitWords = 4000;    // twice the specification's training limit
constexpr int kConfirmWords = 128;

struct Training {
  bool trained = false;
  bool dropped = true;                    // trained fell after a retrain request
  int64_t cycles = -1;                    // worst wire, release or retrain to error-free words
  int64_t clear_cycles = -1;              // the same over the wires whose fail bit is clear
  uint32_t fail = 0;
  std::array<double, kWires> latency_ns{};
  std::array<bool, kWires> error_free{};
  std::array<int64_t, kWires> fail_word{};    // after release or retrain, -1 if the bit stayed clear
  int clear_wires = 0;
  int error_free_wires = 0;
  double capture_margin_ps = -1;          // over the clear wires after training
};

struct LatencySummary {
  int trainings = 0;
  int failed = 0;                         // trainings short of error-free words on a clear wire
  double worst_ns = -1;                   // over every wire of every training
  double earliest_ns = -1;
  double spread_ui = 0;                   // largest change of one wire's latency over the trainings
};

// Retrains after the first training: drift drawn within plus or minus kSweepDriftPs around
// the option's, sync outcomes drawn per wire at every sync, and the far die reset at a
// random divider phase before every fourth retrain.
constexpr int kSweepRetrains = 64;
constexpr double kSweepDriftPs = 120.0;

struct SweepStep {
  double drift_ps = 0;
  int far_phase = -1;                     // -1: no far-die reset
};

// First training from reset release, or a retrain when retrain is set.
Training train(Link& link, bool retrain);
std::vector<Training> retrain_sweep(Link& link, int retrains, std::vector<SweepStep>& steps);
LatencySummary summarise(const std::vector<Training>& runs, double ui_ps);
double cpu_seconds();
double peak_memory_mb();
std::string describe_noise(const Link& link);
