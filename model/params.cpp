#include "params.hpp"

#include <algorithm>
#include <cmath>

#include "json.hpp"

namespace {

const char* kHalfNames[kHalves] = {"a", "b"};
const char* kHistories[8] = {"000", "001", "010", "011", "100", "101", "110", "111"};

double wrap_period(double value, double period) {
  double wrapped = std::fmod(value, period);
  return wrapped < 0 ? wrapped + period : wrapped;
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
  if (at <= x.front()) return y.front();
  if (at >= x.back()) return y.back();
  size_t upper = std::upper_bound(x.begin(), x.end(), at) - x.begin();
  size_t lower = upper - 1;
  double fraction = (at - x[lower]) / (x[upper] - x[lower]);
  return y[lower] + fraction * (y[upper] - y[lower]);
}

void require(bool condition, const std::string& message) {
  if (!condition) throw ParamError(message);
}

void require_ascending(const std::vector<double>& values, const std::string& what) {
  for (size_t i = 1; i < values.size(); ++i)
    require(values[i] > values[i - 1], what + " is not strictly ascending");
}

void require_finite(const std::vector<double>& values, const std::string& what) {
  for (double value : values) require(std::isfinite(value), what + " holds a value that is not finite");
}

}  // namespace

double Params::level(int half, int history, double offset_ps) const {
  return interpolate(offsets_ps, level_mv[half][history], offset_ps);
}

double Params::trim_range_mv(int half) const {
  return 0.5 * (threshold(half, kCodeMax) - threshold(half, -kCodeMax));
}

void check_code(int code, const std::string& what) {
  if (code < -kCodeMax || code > kCodeMax)
    throw ParamError(what + " code " + std::to_string(code) + " is out of range (-127..127)");
}

Params load_params(const std::string& path) {
  json::Value root;
  try {
    root = json::parse_file(path);
  } catch (const json::Error& error) {
    throw ParamError("parameter file " + path + ": " + error.what());
  }

  Params p;
  try {
    p.corner = root.at("corner").as_string("corner");
    p.process = root.at("process").as_string("process");
    const std::vector<std::string> processes = {"tt", "ss", "ff", "sf", "fs"};
    require(std::find(processes.begin(), processes.end(), p.process) != processes.end(),
            "process \"" + p.process + "\" is not a SKY130 process corner (tt ss ff sf fs)");
    p.vdd = root.at("vdd").as_number("vdd");
    p.temp = root.at("temp").as_number("temp");
    p.source = root.at("source").as_string("source");
    p.ui_ps = root.at("ui_ps").as_number("ui_ps");
    require(std::fabs(p.ui_ps - 625.0) < 1e-6, "ui_ps must be 625 (1.6 Gb/s)");
    p.data_delay_ps = root.at("data_delay_ps").as_number("data_delay_ps");
    p.clock_delay_ps = root.at("clock_delay_ps").as_number("clock_delay_ps");
    require(p.data_delay_ps >= 0 && p.data_delay_ps < 5000, "data_delay_ps outside 0..5000");
    require(p.clock_delay_ps >= 0 && p.clock_delay_ps < 5000, "clock_delay_ps outside 0..5000");

    const std::string missing = "corner " + p.corner + " has no ";
    require(root.has("pulse") && root.at("pulse").has("mv"), missing + "pulse response");
    const json::Value& pulse = root.at("pulse");
    p.pulse_step_ps = pulse.at("step_ps").as_number("pulse.step_ps");
    p.pulse_mv = pulse.at("mv").as_numbers("pulse.mv");
    require(p.pulse_step_ps > 0, "pulse.step_ps must be positive");
    require(p.pulse_mv.size() >= 2, missing + "pulse response (fewer than 2 points)");
    require_finite(p.pulse_mv, "pulse.mv");

    require(root.has("integrator") && root.at("integrator").kind == json::Value::Kind::Object,
            missing + "integrator table");
    const json::Value& integrator = root.at("integrator");
    require(integrator.has("offsets_ps"), missing + "integrator table");
    p.offsets_ps = integrator.at("offsets_ps").as_numbers("integrator.offsets_ps");
    require(p.offsets_ps.size() >= 2, missing + "integrator table (fewer than 2 offsets)");
    require_ascending(p.offsets_ps, "integrator.offsets_ps");
    for (int half = 0; half < kHalves; ++half) {
      std::string name = std::string("integrator.") + kHalfNames[half];
      require(integrator.has(kHalfNames[half]), missing + name + " table");
      for (int history = 0; history < 8; ++history) {
        std::string field = name + "." + kHistories[history];
        require(integrator.at(kHalfNames[half]).has(kHistories[history]), missing + field + " table");
        p.level_mv[half][history] = integrator.at(kHalfNames[half]).at(kHistories[history]).as_numbers(field);
        require(p.level_mv[half][history].size() == p.offsets_ps.size(),
                field + " has " + std::to_string(p.level_mv[half][history].size()) + " values for " +
                    std::to_string(p.offsets_ps.size()) + " offsets");
        require_finite(p.level_mv[half][history], field);
      }
    }

    require(root.has("samplers") && root.at("samplers").kind == json::Value::Kind::Object,
            missing + "sampler table");
    for (int half = 0; half < kHalves; ++half) {
      std::string name = std::string("samplers.") + kHalfNames[half];
      require(root.at("samplers").has(kHalfNames[half]), missing + name + " table");
      const json::Value& table = root.at("samplers").at(kHalfNames[half]);
      p.codes[half] = table.at("codes").as_numbers(name + ".codes");
      p.threshold_table_mv[half] = table.at("threshold_mv").as_numbers(name + ".threshold_mv");
      require(p.codes[half].size() >= 9, name + " has fewer than 9 codes");
      require(p.codes[half].size() == p.threshold_table_mv[half].size(),
              name + ": codes and threshold_mv differ in length");
      require_ascending(p.codes[half], name + ".codes");
      require_finite(p.threshold_table_mv[half], name + ".threshold_mv");
      for (double code : p.codes[half]) {
        require(code == std::floor(code), name + ".codes holds a code that is not an integer");
        check_code(static_cast<int>(code), name);
      }
      require(p.codes[half].front() == -kCodeMax && p.codes[half].back() == kCodeMax,
              name + ".codes must run from -127 to 127");
      for (int code = -kCodeMax; code <= kCodeMax; ++code)
        p.threshold_mv[half][code + kCodeMax] = interpolate(p.codes[half], p.threshold_table_mv[half], code);
      require(p.threshold(half, kCodeMax) > p.threshold(half, -kCodeMax),
              name + ": threshold does not rise with code");
    }

    require(root.has("clock") && root.at("clock").kind == json::Value::Kind::Object, missing + "clock table");
    for (int half = 0; half < kHalves; ++half) {
      std::string name = std::string("clock.") + kHalfNames[half];
      require(root.at("clock").has(kHalfNames[half]), missing + name + " table");
      const json::Value& table = root.at("clock").at(kHalfNames[half]);
      std::vector<double> rise = table.at("int_rise_ps").as_numbers(name + ".int_rise_ps");
      std::vector<double> fall = table.at("int_fall_ps").as_numbers(name + ".int_fall_ps");
      std::vector<double> sample = table.at("smp_ps").as_numbers(name + ".smp_ps");
      for (const auto* list : {&rise, &fall, &sample}) {
        require(list->size() == kPhases, name + " needs 16 values per edge");
        for (double value : *list) require(value >= 0 && value < 2 * p.ui_ps, name + " holds an edge outside [0, 1250)");
      }
      for (int phase = 0; phase < kPhases; ++phase) {
        HalfTiming& t = p.timing[half][phase];
        t.rise = rise[phase];
        t.fall = t.rise + wrap_period(fall[phase] - rise[phase], 2 * p.ui_ps);
        t.sample = t.rise + wrap_period(sample[phase] - rise[phase], 2 * p.ui_ps);
        require(t.fall - t.rise > 100 && t.fall - t.rise < p.ui_ps + 50,
                name + " phase " + std::to_string(phase) + ": window length outside 100..675 ps");
      }
    }
    // Half B's edges are taken in the same selected-clock cycle as half A's.
    for (int phase = 0; phase < kPhases; ++phase) {
      HalfTiming& a = p.timing[0][phase];
      HalfTiming& b = p.timing[1][phase];
      double shift = a.rise + wrap_period(b.rise - a.rise, 2 * p.ui_ps) - b.rise;
      b.rise += shift;
      b.fall += shift;
      b.sample += shift;
    }

    require(root.has("noise"), missing + "noise statement");
    const json::Value& noise = root.at("noise");
    p.noise_mv_rms = noise.at("input_mv_rms").as_number("noise.input_mv_rms");
    p.jitter_ps_rms = noise.at("jitter_ps_rms").as_number("noise.jitter_ps_rms");
    p.basis = noise.at("basis").as_string("noise.basis");
    require(p.noise_mv_rms >= 0 && p.jitter_ps_rms >= 0, "noise values must not be negative");
    require(!p.basis.empty(), "noise.basis is empty");
  } catch (const json::Error& error) {
    throw ParamError("parameter file " + path + ": " + error.what());
  } catch (const ParamError& error) {
    throw ParamError("parameter file " + path + ": " + error.what());
  }
  return p;
}
