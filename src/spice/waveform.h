// Threshold crossings, slews and charges of sampled waveforms
#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace nesa {

// A waveform that does not cross a level, a garbled vector or an empty window
struct WaveformError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

enum class Edge { Rise, Fall };

inline Edge opposite(Edge edge) { return edge == Edge::Rise ? Edge::Fall : Edge::Rise; }
inline const char* edge_name(Edge edge) { return edge == Edge::Rise ? "rise" : "fall"; }

// Thresholds as fractions of the supply, from the library header's *_pct attributes
struct Thresholds {
  double input_rise = 0.5;
  double input_fall = 0.5;
  double output_rise = 0.5;
  double output_fall = 0.5;
  double slew_lower_rise = 0.2;
  double slew_upper_rise = 0.8;
  double slew_lower_fall = 0.2;
  double slew_upper_fall = 0.8;
  double slew_derate = 1.0;  // slew_derate_from_library
};

struct Waveform {
  std::vector<double> time;
  std::vector<double> value;
  std::string name;  // vector name, for messages
};

// First crossing of level in the given direction at or after time after, by linear
// interpolation between time points. Throws WaveformError when there is none.
double crossing(const Waveform& wave, double level, Edge direction, double after);

// Value at time t by linear interpolation (t inside the waveform)
double value_at(const Waveform& wave, double t);

// Input threshold to output threshold, both edges searched from time after
double delay(const Waveform& input, Edge input_edge, const Waveform& output, Edge output_edge, double after,
             double vdd, const Thresholds& thresholds);

// Time between the slew thresholds of the first output edge after time after, divided by the derate
double transition(const Waveform& output, Edge output_edge, double after, double vdd, const Thresholds& thresholds);

// Integral of a sampled quantity from t0 to t1 by the trapezoidal rule, ends interpolated
double integrate(const Waveform& wave, double t0, double t1);

// Largest time step that overlaps [t0, t1]
double largest_step(const Waveform& wave, double t0, double t1);

}  // namespace nesa
