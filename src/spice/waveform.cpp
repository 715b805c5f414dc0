// Waveform measurements
#include "spice/waveform.h"

#include <algorithm>
#include <cmath>

#include <fmt/format.h>

namespace nesa {

namespace {

void check(const Waveform& wave) {
  if (wave.time.empty() || wave.time.size() != wave.value.size())
    throw WaveformError(fmt::format("waveform {} has {} time points and {} values", wave.name, wave.time.size(),
                                    wave.value.size()));
  for (std::size_t i = 1; i < wave.time.size(); ++i)
    if (!(wave.time[i] >= wave.time[i - 1]))
      throw WaveformError(fmt::format("waveform {}: time goes back at point {} ({:g} after {:g})", wave.name, i,
                                      wave.time[i], wave.time[i - 1]));
}

double interpolate(double t0, double v0, double t1, double v1, double t) {
  if (t1 == t0) return v1;
  return v0 + (v1 - v0) * (t - t0) / (t1 - t0);
}

}  // namespace

double crossing(const Waveform& wave, double level, Edge direction, double after) {
  check(wave);
  const auto& t = wave.time;
  const auto& v = wave.value;
  auto begin = std::lower_bound(t.begin(), t.end(), after);
  std::size_t i = static_cast<std::size_t>(begin - t.begin());
  if (i == t.size())
    throw WaveformError(fmt::format("waveform {} ends at {:g} s, before {:g} s", wave.name, t.back(), after));

  // start from the interpolated value at time after
  double previous_time = after;
  double previous_value = i == 0 ? v[0] : interpolate(t[i - 1], v[i - 1], t[i], v[i], after);
  for (; i < t.size(); ++i) {
    bool crosses = direction == Edge::Rise ? previous_value < level && v[i] >= level
                                           : previous_value > level && v[i] <= level;
    if (crosses) {
      if (v[i] == previous_value) return t[i];
      return previous_time + (level - previous_value) * (t[i] - previous_time) / (v[i] - previous_value);
    }
    previous_time = t[i];
    previous_value = v[i];
  }
  throw WaveformError(fmt::format("{} does not {} through {:g} after {:g} s (last value {:g} at {:g} s)", wave.name,
                                  edge_name(direction), level, after, v.back(), t.back()));
}

double value_at(const Waveform& wave, double time) {
  check(wave);
  const auto& t = wave.time;
  if (time < t.front() || time > t.back())
    throw WaveformError(fmt::format("waveform {} has no value at {:g} s (it spans {:g} to {:g} s)", wave.name, time,
                                    t.front(), t.back()));
  auto upper = std::lower_bound(t.begin(), t.end(), time);
  std::size_t i = static_cast<std::size_t>(upper - t.begin());
  if (i == 0) return wave.value.front();
  return interpolate(t[i - 1], wave.value[i - 1], t[i], wave.value[i], time);
}

double delay(const Waveform& input, Edge input_edge, const Waveform& output, Edge output_edge, double after,
             double vdd, const Thresholds& thresholds) {
  double in_level = vdd * (input_edge == Edge::Rise ? thresholds.input_rise : thresholds.input_fall);
  double out_level = vdd * (output_edge == Edge::Rise ? thresholds.output_rise : thresholds.output_fall);
  double start = crossing(input, in_level, input_edge, after);
  return crossing(output, out_level, output_edge, after) - start;
}

double transition(const Waveform& output, Edge output_edge, double after, double vdd, const Thresholds& thresholds) {
  if (!(thresholds.slew_derate > 0)) throw WaveformError(fmt::format("slew derate {:g} is not positive", thresholds.slew_derate));
  if (output_edge == Edge::Rise) {
    double lower = crossing(output, vdd * thresholds.slew_lower_rise, Edge::Rise, after);
    double upper = crossing(output, vdd * thresholds.slew_upper_rise, Edge::Rise, lower);
    return (upper - lower) / thresholds.slew_derate;
  }
  double upper = crossing(output, vdd * thresholds.slew_upper_fall, Edge::Fall, after);
  double lower = crossing(output, vdd * thresholds.slew_lower_fall, Edge::Fall, upper);
  return (lower - upper) / thresholds.slew_derate;
}

double integrate(const Waveform& wave, double t0, double t1) {
  check(wave);
  if (!(t1 > t0)) throw WaveformError(fmt::format("empty window {:g} to {:g} s for {}", t0, t1, wave.name));
  double start = value_at(wave, t0);
  double end = value_at(wave, t1);
  const auto& t = wave.time;
  const auto& v = wave.value;

  // sum trapezoids, end pieces included
  double sum = 0;
  double previous_time = t0;
  double previous_value = start;
  for (std::size_t i = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), t0) - t.begin());
       i < t.size() && t[i] < t1; ++i) {
    sum += 0.5 * (previous_value + v[i]) * (t[i] - previous_time);
    previous_time = t[i];
    previous_value = v[i];
  }
  sum += 0.5 * (previous_value + end) * (t1 - previous_time);
  return sum;
}

double largest_step(const Waveform& wave, double t0, double t1) {
  check(wave);
  const auto& t = wave.time;
  double largest = 0;
  for (std::size_t i = 1; i < t.size(); ++i)
    if (t[i] >= t0 && t[i - 1] <= t1) largest = std::max(largest, t[i] - t[i - 1]);
  return largest;
}

}  // namespace nesa
