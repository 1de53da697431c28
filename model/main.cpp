#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iostream>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "json.hpp"
#include "link.hpp"
#include "params.hpp"
#include "scenario.hpp"
#include "verilated.h"

int run_logic_bench(const Params& params, uint64_t seed);

namespace {

struct UsageError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

const char* kUsage =
    "usage: letnull_model train  --params P.json [--seed N] [--drift-ps X] [--skew-ps X] --codes-out C.json\n"
    "       letnull_model bench  --params P.json [--seed N]\n"
    "       letnull_model replay --params P.json --codes C.json --bits B.txt [--data-delay-ps X] [--first-half a|b]\n"
    "       letnull_model logic  --params P.json [--seed N]\n"
    "       letnull_model level  --params P.json --half a|b --history PCN --offset-ps X\n"
    "       letnull_model lane   --params P.json [--phase I] [--words N] [--skew-ps X]\n"
    "       letnull_model latency --table T.txt [--ui-ps X]\n"
    "       letnull_model stamps --params P.json [--seed N]\n"
    "options for train and bench: --noise-mv X --jitter-ps X --sj-uipp X --sampler-sigma-mv X\n";

const char* kSamplerNames[kSamplers] = {"da", "epa", "ena", "db", "epb", "enb"};

class Arguments {
 public:
  Arguments(int argc, char** argv, const std::vector<std::string>& allowed) {
    for (int i = 2; i < argc; ++i) {
      std::string key = argv[i];
      if (key.rfind("--", 0) != 0) throw UsageError("unexpected argument " + key);
      key = key.substr(2);
      if (std::find(allowed.begin(), allowed.end(), key) == allowed.end())
        throw UsageError("unknown option --" + key);
      if (i + 1 >= argc) throw UsageError("option --" + key + " needs a value");
      values_[key] = argv[++i];
    }
  }

  bool has(const std::string& key) const { return values_.count(key) > 0; }

  std::string text(const std::string& key) const {
    if (!has(key)) throw UsageError("missing --" + key);
    return values_.at(key);
  }

  double number(const std::string& key, double fallback) const {
    if (!has(key)) return fallback;
    const std::string& value = values_.at(key);
    char* end = nullptr;
    double number = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end != '\0' || !std::isfinite(number))
      throw UsageError("--" + key + " needs a number, got " + value);
    return number;
  }

 private:
  std::map<std::string, std::string> values_;
};

Options options_from(const Arguments& args) {
  Options options;
  double seed = args.number("seed", 1);
  if (seed < 0 || seed != std::floor(seed)) throw UsageError("--seed needs a non-negative integer");
  options.seed = static_cast<uint64_t>(seed);
  options.drift_ps = args.number("drift-ps", 0);
  options.noise_mv_rms = args.number("noise-mv", -1);
  options.jitter_ps_rms = args.number("jitter-ps", -1);
  options.sj_uipp = args.number("sj-uipp", 0);
  options.sampler_sigma_mv = args.number("sampler-sigma-mv", options.sampler_sigma_mv);
  if (std::fabs(options.drift_ps) > 2000) throw UsageError("--drift-ps beyond 2000 ps");
  if (options.sj_uipp < 0 || options.sj_uipp > 2) throw UsageError("--sj-uipp outside 0..2");
  return options;
}

// TRAIN

int command_train(const Arguments& args) {
  Params params = load_params(args.text("params"));
  std::string codes_out = args.text("codes-out");
  Options options = options_from(args);
  options.skew_ps = args.number("skew-ps", options.skew_ps);
  if (options.skew_ps < 0 || options.skew_ps > 1000) throw UsageError("--skew-ps outside 0..1000");
  Link link(params, options);
  int trace = static_cast<int>(args.number("trace", 0));
  if (trace > 0) {
    link.on_word = [trace](Link& l) {
      if (l.word_cycles() > trace) return;
      std::printf("word %4lld sync %d equ %d trained %d fail %04x phase %2d codes", static_cast<long long>(l.word_cycles()),
                  l.sync(), l.equ_of(0), l.trained(), l.fail_bits(), l.phase_of(0));
      for (int s = 0; s < kSamplers; ++s) std::printf(" %4d", l.code_of(0, s));
      std::printf(" rx %04x loads %d swallows %d slips %d phases", l.rx_word(0), l.wire(0).div_loads, l.swallows(),
                  l.wire(0).slips);
      for (int w = 0; w < kWires; ++w) std::printf(" %d", l.phase_of(w));
      std::printf(" epa");
      for (int w = 0; w < kWires; ++w) std::printf(" %d", l.code_of(w, 1));
      std::printf("\n");
    };
  }
  Training result = train(link, false);
  if (trace > 0) {
    for (int w = 0; w < kWires; ++w) {
      std::printf("wire %2d sampler offsets (mV)", w);
      for (int s = 0; s < kSamplers; ++s) std::printf(" %6.2f", link.offset_mv(w, s));
      std::printf("\n");
    }
    link.on_word = nullptr;
    uint32_t status = link.reg_read(0x01);
    link.reg_write(0x03, 0);
    std::printf("STATUS 0x%08x, wire 0 UPDATES 0x%08x\n", status, link.reg_read(0x0F));
  }
  std::cout << describe_noise(link) << "\n";
  std::printf("fail bits 0x%04x after training\n", result.fail);
  if (!result.trained) {
    std::fprintf(stderr, "letnull_model: training did not finish within %d word cycles\n", kTrainLimitWords);
    return 1;
  }
  if (result.error_free_wires != kWires) {
    std::fprintf(stderr, "letnull_model: %d of 16 wires reached error-free words\n", result.error_free_wires);
    return 1;
  }
  std::printf("train_cycles = %lld\n", static_cast<long long>(result.cycles));
  uint32_t ratio = link.reg_read(0x02) & 0xFF;
  std::ofstream out(codes_out);
  if (!out) throw ParamError("cannot write " + codes_out);
  out << "{\"phase\": " << link.phase_of(0) << ", \"codes\": {";
  for (int s = 0; s < kSamplers; ++s)
    out << (s ? ", " : "") << "\"" << kSamplerNames[s] << "\": " << link.code_of(0, s);
  out << "}, \"vref_ratio\": " << ratio / 256.0 << "}\n";
  if (!out) throw ParamError("cannot write " + codes_out);
  return 0;
}

// BENCH

int command_bench(const Arguments& args) {
  Params params = load_params(args.text("params"));
  Options options = options_from(args);
  double cpu_start = cpu_seconds();
  double bits = 0;

  Link link(params, options);
  std::cout << describe_noise(link) << "\n";
  Training first = train(link, false);
  std::printf("first training: %s, fail bits 0x%04x, %d of %d clear wires error-free\n",
              first.trained ? "finished" : "not finished", first.fail, first.error_free_wires, first.clear_wires);
  if (!(first.trained && first.error_free_wires == kWires))
    std::printf("not every wire reached error-free words (%d of 16): train_cycles is the run's length, a lower bound\n",
                first.error_free_wires);
  std::printf("train_cycles = %lld\n", static_cast<long long>(first.cycles));

  std::vector<SweepStep> steps;
  std::vector<Training> runs = retrain_sweep(link, kSweepRetrains, steps);
  runs.insert(runs.begin(), first);
  steps.insert(steps.begin(), SweepStep{options.drift_ps, -1});
  bits += link.bits_simulated();

  int64_t longest = 0;
  for (size_t k = 0; k < runs.size(); ++k) {
    const Training& run = runs[k];
    double low = 1e9, high = -1e9;
    for (int w = 0; w < kWires; ++w)
      if (run.error_free[w]) {
        low = std::min(low, run.latency_ns[w]);
        high = std::max(high, run.latency_ns[w]);
      }
    longest = std::max(longest, run.cycles);
    char reset[32] = "";
    if (steps[k].far_phase >= 0) std::snprintf(reset, sizeof reset, ", far reset at phase %d", steps[k].far_phase);
    std::printf("training %2zu: drift %+6.1f ps%s, %lld cycles, fail bits 0x%04x, %d wires error-free, "
                "latency %.3f to %.3f ns, capture margin %.0f ps\n", k, steps[k].drift_ps, reset,
                static_cast<long long>(run.cycles), run.fail, run.error_free_wires, high >= low ? low : 0.0,
                high >= low ? high : 0.0, run.capture_margin_ps);
  }
  LatencySummary summary = summarise(runs, params.ui_ps);
  std::printf("trainings = %d\n", summary.trainings);
  std::printf("trainings not error-free on every clear wire: %d; longest training %lld word cycles\n", summary.failed,
              static_cast<long long>(longest));
  if (summary.worst_ns > 0 && summary.failed == 0) {
    std::printf("latency_ns = %.4f\n", summary.worst_ns);
    std::printf("latency_spread_ui = %.4f\n", summary.spread_ui);
  } else {
    std::printf("latency not measured: a training did not deliver error-free words on every clear wire\n");
  }

  // Data sampler of wire 0, half A, offset beyond its trim range
  // Both signs are run: a trim range pushed off centre reaches one of them.
  unsigned flagged = 1;
  int others = 0;
  for (double sign : {1.0, -1.0}) {
    Options beyond = options;
    beyond.extra_offset_mv[0][0] = sign * 1.2 * params.trim_range_mv(0);
    Link failing(params, beyond);
    Training cal = train(failing, false);
    bits += failing.bits_simulated();
    std::printf("calibration run: offset %+.1f mV on wire 0's half-A data sampler, training %s, fail bits 0x%04x\n",
                beyond.extra_offset_mv[0][0], cal.trained ? "finished" : "not finished", cal.fail);
    flagged &= cal.fail & 1u;
    others = std::max(others, __builtin_popcount(cal.fail >> 1));
  }
  std::printf("cal_fail_flagged = %u\n", flagged);
  std::printf("cal_fail_others = %d\n", others);

  double cpu = cpu_seconds() - cpu_start;
  std::printf("wire-bits simulated: %.0f in %.2f CPU s\n", bits, cpu);
  std::printf("model_bits_per_cpu_s = %.0f\n", bits / std::max(cpu, 1e-3));
  std::printf("peak_memory_mb = %.1f\n", peak_memory_mb());
  return 0;
}

// LATENCY SUMMARY

// One training a line, one latency in ns per wire, "-" for a wire without error-free words.
int command_latency(const Arguments& args) {
  std::string path = args.text("table");
  double ui_ps = args.number("ui-ps", 625.0);
  if (ui_ps <= 0) throw UsageError("--ui-ps needs a positive number");
  std::ifstream in(path);
  if (!in) throw ParamError("cannot read latency table " + path);
  std::vector<Training> runs;
  std::string line;
  int columns = -1, number = 0;
  while (std::getline(in, line)) {
    ++number;
    std::istringstream fields(line);
    std::vector<std::string> values;
    for (std::string field; fields >> field;) values.push_back(field);
    if (values.empty()) continue;
    std::string where = "latency table " + path + " line " + std::to_string(number);
    if (values.size() > static_cast<size_t>(kWires)) throw ParamError(where + " has more than 16 wires");
    if (columns >= 0 && static_cast<int>(values.size()) != columns)
      throw ParamError(where + " has " + std::to_string(values.size()) + " wires, the first line " + std::to_string(columns));
    columns = static_cast<int>(values.size());
    Training run;
    run.trained = true;
    run.clear_wires = columns;
    for (int w = 0; w < columns; ++w) {
      if (values[w] == "-") continue;
      char* end = nullptr;
      double value = std::strtod(values[w].c_str(), &end);
      if (end == values[w].c_str() || *end != '\0' || !std::isfinite(value) || value <= 0)
        throw ParamError(where + ": '" + values[w] + "' is not a latency in ns");
      run.latency_ns[w] = value;
      run.error_free[w] = true;
      ++run.error_free_wires;
    }
    runs.push_back(run);
  }
  if (runs.empty()) throw ParamError("latency table " + path + " holds no training");
  LatencySummary summary = summarise(runs, ui_ps);
  std::printf("trainings = %d\n", summary.trainings);
  std::printf("trainings_short = %d\n", summary.failed);
  if (summary.worst_ns < 0) throw ParamError("latency table " + path + " holds no error-free wire");
  std::printf("latency_ns = %.4f\n", summary.worst_ns);
  std::printf("latency_spread_ui = %.4f\n", summary.spread_ui);
  return 0;
}

// TIME STAMPS

// Follows the first bit of one word on wire 0 from the driver's input to the word
// register, after a first training.
int command_stamps(const Arguments& args) {
  Params params = load_params(args.text("params"));
  Options options = options_from(args);
  Link link(params, options);
  Training first = train(link, false);
  if (!first.trained || !first.error_free[0])
    throw ParamError("wire 0 delivered no error-free words after the first training");
  link.record = true;
  link.start_checking();
  link.run_words(8);
  const WireState& wire = link.wire(0);
  if (wire.bad_words > 0 || wire.latency_ns < 0) throw ParamError("wire 0 delivered a wrong word while stamped");

  double ui = params.ui_ps;
  double word_edge = link.word_edge_ps();
  int64_t first_bit = std::llround(word_edge / ui - wire.latency_ns * 1e3 / ui);
  int64_t last_bit = first_bit + 15;
  const Decision* window = nullptr;
  for (const Decision& d : link.decisions[0])
    if (d.bit == last_bit) window = &d;
  const LoadStamp* load = nullptr;
  for (const LoadStamp& l : link.load_stamps[0])
    if (l.newest_bit >= last_bit && (!load || l.time < load->time)) load = &l;
  const CaptureStamp* capture = nullptr;
  if (load)
    for (const CaptureStamp& c : link.capture_stamps[0])
      if (c.load_time == load->time && (!capture || c.edge < capture->edge)) capture = &c;
  if (!window || !load || !capture) throw ParamError("the word's last bit was not followed into the capture");

  double driven = first_bit * ui;
  double arrival = driven + params.data_delay_ps + wire.skew_ps + link.drift_ps();
  struct Row { const char* name; const char* label; double ps; };
  Row rows[] = {
      {"stamp_input_ns", "driver, trace and receiver input", arrival - driven},
      {"stamp_bits_ns", "the 16 bits of the word, integration of the last", window->end_ps - arrival},
      {"stamp_sampler_ns", "integration end to the sampler clock", window->sample_ps - window->end_ps},
      {"stamp_deserialiser_ns", "sampler clock to the nibble load closing the word", load->time - window->sample_ps},
      {"stamp_capture_ns", "nibble load to the 200 MHz capture edge", capture->edge - load->time},
      {"stamp_word_ns", "capture edge to the 100 MHz word register", word_edge - capture->edge},
  };
  double total = 0;
  std::printf("wire 0, phase %d, bits %lld to %lld, half %c closes the word\n", link.phase_of(0),
              static_cast<long long>(first_bit), static_cast<long long>(last_bit), 'a' + window->half);
  for (const Row& row : rows) {
    std::printf("%-52s %7.3f ns\n", row.label, row.ps * 1e-3);
    total += row.ps;
  }
  for (const Row& row : rows) std::printf("%s = %.4f\n", row.name, row.ps * 1e-3);
  std::printf("stamp_total_ns = %.4f\n", total * 1e-3);
  std::printf("latency_ns = %.4f\n", wire.latency_ns);
  if (std::fabs(total * 1e-3 - wire.latency_ns) > 1e-6) throw ParamError("the stamps do not add up to the latency");
  return 0;
}

// REPLAY

std::vector<int> read_bits(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw ParamError("cannot read bit file " + path);
  std::vector<int> bits;
  char c;
  while (in.get(c)) {
    if (c == '0' || c == '1')
      bits.push_back(c - '0');
    else if (!std::isspace(static_cast<unsigned char>(c)))
      throw ParamError("bit file " + path + " holds '" + std::string(1, c) + "', not 0 or 1");
  }
  if (bits.size() < 3) throw ParamError("bit file " + path + " holds fewer than 3 bits");
  return bits;
}

int command_replay(const Arguments& args) {
  Params params = load_params(args.text("params"));
  std::string codes_path = args.text("codes");
  json::Value codes;
  int phase;
  try {
    codes = json::parse_file(codes_path);
    double value = codes.at("phase").as_number("phase");
    if (value != std::floor(value) || value < 0 || value > 15)
      throw ParamError("code file " + codes_path + ": phase must be an integer 0..15");
    phase = static_cast<int>(value);
    for (int s = 0; s < kSamplers; ++s) {
      double code = codes.at("codes").at(kSamplerNames[s]).as_number(kSamplerNames[s]);
      if (code != std::floor(code)) throw ParamError("code file " + codes_path + ": " + kSamplerNames[s] + " is not an integer");
      check_code(static_cast<int>(code), std::string("code file ") + codes_path + ": " + kSamplerNames[s]);
    }
  } catch (const json::Error& error) {
    throw ParamError("code file " + codes_path + ": " + error.what());
  }
  std::vector<int> bits = read_bits(args.text("bits"));
  double data_delay = args.number("data-delay-ps", params.data_delay_ps);
  std::string first = args.has("first-half") ? args.text("first-half") : "a";
  if (first != "a" && first != "b") throw UsageError("--first-half needs a or b");

  double ui = params.ui_ps;
  double offset[kHalves];
  for (int half = 0; half < kHalves; ++half) {
    double centre = params.clock_delay_ps + params.timing[half][phase].centre();
    double relative = centre - data_delay - 0.5 * ui;
    offset[half] = relative - ui * std::round(relative / ui);
    std::printf("half %c: window centre %.1f ps from the bit centre\n", 'a' + half, offset[half]);
  }

  double worst_one = 1e9, worst_zero = -1e9, margin = 1e9;
  int ones = 0, zeros = 0;
  for (size_t k = 0; k < bits.size(); ++k) {
    int half = (static_cast<int>(k) + (first == "b")) % 2;
    // An unknown neighbour at either end takes whichever value is worse for the bit.
    double level = bits[k] ? 1e9 : -1e9;
    for (int before = 0; before < 2; ++before)
      for (int after = 0; after < 2; ++after) {
        int previous = k > 0 ? bits[k - 1] : before;
        int next = k + 1 < bits.size() ? bits[k + 1] : after;
        double value = params.level(half, previous << 2 | bits[k] << 1 | next, offset[half]);
        level = bits[k] ? std::min(level, value) : std::max(level, value);
      }
    margin = std::min(margin, bits[k] ? level : -level);
    if (bits[k]) {
      worst_one = std::min(worst_one, level);
      ++ones;
    } else {
      worst_zero = std::max(worst_zero, level);
      ++zeros;
    }
  }
  if (!ones || !zeros) throw ParamError("bit file needs both ones and zeros for an eye height");
  std::printf("bits_compared = %zu\n", bits.size());
  std::printf("margin_mv = %.3f\n", margin);
  std::printf("eye_height_mv = %.3f\n", worst_one - worst_zero);
  return 0;
}

// LANE

// Recovers one half's data stream from the loaded nibbles and finds it inside the
// decisions of that half; returns false when no alignment reproduces it.
bool nibbles_follow_decisions(const Link& link, int wire, int half) {
  std::vector<uint8_t> stream, decided;
  const auto& loads = link.nibble_loads[wire];
  // The first loads after sync hold bits from before the first decisions.
  for (size_t i = 2; i < loads.size(); ++i)
    for (int q = 3; q >= 0; --q) stream.push_back((loads[i] >> (half * 12 + q)) & 1);
  for (const Decision& d : link.decisions[wire])
    if (d.half == half) decided.push_back(d.value);
  if (stream.size() < 64) return false;
  for (size_t start = 0; start + stream.size() <= decided.size() && start < 32; ++start)
    if (std::equal(stream.begin(), stream.end(), decided.begin() + start)) return true;
  return false;
}

// The data nibbles of both halves, interleaved half A first as the logic reads them,
// must form one unbroken run of the sent bits.
bool interleaved_stream_is_sent(const Link& link, int wire) {
  const auto& loads = link.nibble_loads[wire];
  std::vector<uint8_t> stream;
  for (size_t i = 2; i < loads.size(); ++i)
    for (int q = 3; q >= 0; --q) {
      stream.push_back((loads[i] >> q) & 1);
      stream.push_back((loads[i] >> (12 + q)) & 1);
    }
  if (stream.size() < 64 || link.decisions[wire].empty()) return false;
  int64_t anchor = link.decisions[wire].front().bit;
  for (int64_t start = anchor; start < anchor + 64; ++start) {
    bool match = true;
    for (size_t j = 0; j < stream.size() && match; ++j) match = stream[j] == link.sent_bit(wire, start + j);
    if (match) return true;
  }
  return false;
}

int command_lane(const Arguments& args) {
  Params params = load_params(args.text("params"));
  Options options = options_from(args);
  options.manual = true;
  options.random_offsets = false;
  options.skew_ps = args.number("skew-ps", 0);
  int words = static_cast<int>(args.number("words", 200));
  if (words < 20 || words > 100000) throw UsageError("--words outside 20..100000");
  std::vector<int> phases;
  if (args.has("phase")) {
    double phase = args.number("phase", 0);
    if (phase < 0 || phase > 15 || phase != std::floor(phase)) throw UsageError("--phase needs an integer 0..15");
    phases.push_back(static_cast<int>(phase));
  } else {
    for (int phase = 0; phase < kPhases; ++phase) phases.push_back(phase);
  }

  int64_t compared = 0, errors = 0;
  int deser_errors = 0, order_errors = 0;
  for (int phase : phases) {
    options.manual_phase = phase;
    Link link(params, options);
    link.record = true;
    link.release_resets();
    link.run_words(words);
    int64_t phase_bits = 0, phase_errors = 0;
    int inconsistent = 0, scrambled = 0;
    for (int w = 0; w < kWires; ++w) {
      if (!interleaved_stream_is_sent(link, w)) ++scrambled;
      phase_bits += static_cast<int64_t>(link.decisions[w].size());
      phase_errors += link.record_errors[w];
      for (int half = 0; half < kHalves; ++half)
        if (!nibbles_follow_decisions(link, w, half)) ++inconsistent;
    }
    std::printf("phase %2d: %lld errors in %lld bits, %d half-wires whose nibbles differ from their decisions, "
                "%d wires whose interleaved nibbles are not the sent bits\n",
                phase, static_cast<long long>(phase_errors), static_cast<long long>(phase_bits), inconsistent, scrambled);
    order_errors += scrambled;
    compared += phase_bits;
    errors += phase_errors;
    deser_errors += inconsistent;
  }
  std::printf("bits_compared = %lld\n", static_cast<long long>(compared));
  std::printf("bit_errors = %lld\n", static_cast<long long>(errors));
  std::printf("deser_errors = %d\n", deser_errors);
  std::printf("order_errors = %d\n", order_errors);
  return 0;
}

// LEVEL

int command_level(const Arguments& args) {
  Params params = load_params(args.text("params"));
  std::string half = args.text("half");
  std::string history = args.text("history");
  if (half != "a" && half != "b") throw UsageError("--half needs a or b");
  if (history.size() != 3 || history.find_first_not_of("01") != std::string::npos)
    throw UsageError("--history needs three bits, previous current next");
  int index = (history[0] - '0') << 2 | (history[1] - '0') << 1 | (history[2] - '0');
  std::printf("level_mv = %.4f\n", params.level(half == "b", index, args.number("offset-ps", 0)));
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  Verilated::commandArgs(argc, argv);
  if (argc < 2) {
    std::fputs(kUsage, stderr);
    return 2;
  }
  std::string command = argv[1];
  try {
    if (command == "train")
      return command_train(Arguments(argc, argv, {"params", "seed", "drift-ps", "codes-out", "noise-mv", "jitter-ps",
                                                  "sj-uipp", "sampler-sigma-mv", "trace", "skew-ps"}));
    if (command == "bench")
      return command_bench(Arguments(argc, argv, {"params", "seed", "drift-ps", "noise-mv", "jitter-ps", "sj-uipp",
                                                  "sampler-sigma-mv"}));
    if (command == "replay")
      return command_replay(Arguments(argc, argv, {"params", "codes", "bits", "data-delay-ps", "first-half"}));
    if (command == "logic") {
      Arguments args(argc, argv, {"params", "seed"});
      Params params = load_params(args.text("params"));
      return run_logic_bench(params, static_cast<uint64_t>(args.number("seed", 1)));
    }
    if (command == "lane")
      return command_lane(Arguments(argc, argv, {"params", "seed", "phase", "words", "skew-ps", "noise-mv", "jitter-ps",
                                                 "sj-uipp", "sampler-sigma-mv", "drift-ps"}));
    if (command == "stamps")
      return command_stamps(Arguments(argc, argv, {"params", "seed", "drift-ps", "noise-mv", "jitter-ps", "sj-uipp",
                                                   "sampler-sigma-mv"}));
    if (command == "latency") return command_latency(Arguments(argc, argv, {"table", "ui-ps"}));
    if (command == "level") return command_level(Arguments(argc, argv, {"params", "half", "history", "offset-ps"}));
    std::fprintf(stderr, "letnull_model: unknown command %s\n%s", command.c_str(), kUsage);
    return 2;
  } catch (const UsageError& error) {
    std::fprintf(stderr, "letnull_model: %s\n%s", error.what(), kUsage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "letnull_model: %s\n", error.what());
    return 1;
  }
}
