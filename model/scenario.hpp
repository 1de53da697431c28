#pragma once

#include <array>
#include <string>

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
};

// First training from reset release, or a retrain when retrain is set.
Training train(Link& link, bool retrain);
double cpu_seconds();
double peak_memory_mb();
std::string describe_noise(const Link& link);
