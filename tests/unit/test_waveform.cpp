#include <cstdio>

#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include "spice/waveform.h"

using Catch::Approx;
using nesa::Edge;
using nesa::Waveform;

namespace {

// input: 0 V until 1.0 ns, a straight ramp to 1.8 V at 2.0 ns, then flat
Waveform input_ramp() { return {{0, 1.0e-9, 2.0e-9, 3.0e-9}, {0, 0, 1.8, 1.8}, "a"}; }

// output: a straight fall from 1.8 V at 1.2 ns to 0 V at 2.7 ns, sampled every 0.5 ns
Waveform output_fall() { return {{0, 1.2e-9, 1.7e-9, 2.2e-9, 2.7e-9, 3.0e-9}, {1.8, 1.8, 1.2, 0.6, 0, 0}, "y"}; }

}  // namespace

TEST_CASE("delay and slew of straight ramps", "[waveform]") {
  std::puts("waveform: 50 % delay and 20-80 % slew against the hand figures");
  nesa::Thresholds thresholds;  // 50 %, 20-80 %, derate 1
  double vdd = 1.8;

  // input 0.9 V at 1.0 + 0.5 x 1.0 = 1.5 ns
  // output 0.9 V between 1.7 ns (1.2 V) and 2.2 ns (0.6 V): 1.7 + (0.9 - 1.2) / (0.6 - 1.2) x 0.5 = 1.95 ns
  // delay 1.95 - 1.5 = 0.45 ns
  double delay = nesa::delay(input_ramp(), Edge::Rise, output_fall(), Edge::Fall, 0, vdd, thresholds);
  CHECK(delay == Approx(0.45e-9).epsilon(1e-12));

  // 80 % = 1.44 V: 1.2 + (1.44 - 1.8) / (1.2 - 1.8) x 0.5 = 1.5 ns
  // 20 % = 0.36 V: 2.2 + (0.36 - 0.6) / (0 - 0.6) x 0.5 = 2.4 ns
  // transition 0.9 ns (0.6 of the 1.5 ns fall)
  double slew = nesa::transition(output_fall(), Edge::Fall, 0, vdd, thresholds);
  CHECK(slew == Approx(0.9e-9).epsilon(1e-12));

  // a derate of 0.5 doubles the reported slew
  thresholds.slew_derate = 0.5;
  CHECK(nesa::transition(output_fall(), Edge::Fall, 0, vdd, thresholds) == Approx(1.8e-9).epsilon(1e-12));

  // the thresholds are parameters: 30 % input rise is 1.0 + 0.3 = 1.3 ns, so the delay is 0.65 ns
  nesa::Thresholds other;
  other.input_rise = 0.3;
  CHECK(nesa::delay(input_ramp(), Edge::Rise, output_fall(), Edge::Fall, 0, vdd, other) == Approx(0.65e-9).epsilon(1e-12));
}

TEST_CASE("crossing direction and start time are respected", "[waveform]") {
  std::puts("waveform: direction and the search start");
  // a pulse: rises 1 -> 2 ns, falls 3 -> 4 ns, rises 5 -> 6 ns
  Waveform pulse{{0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9, 7e-9}, {0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8}, "p"};
  CHECK(nesa::crossing(pulse, 0.9, Edge::Rise, 0) == Approx(1.5e-9));
  CHECK(nesa::crossing(pulse, 0.9, Edge::Fall, 0) == Approx(3.5e-9));
  CHECK(nesa::crossing(pulse, 0.9, Edge::Rise, 2e-9) == Approx(5.5e-9));
  // a start inside an edge finds the crossing of that edge only when it lies after the start
  CHECK(nesa::crossing(pulse, 0.9, Edge::Rise, 1.4e-9) == Approx(1.5e-9));
  CHECK(nesa::crossing(pulse, 0.9, Edge::Rise, 1.6e-9) == Approx(5.5e-9));
}

TEST_CASE("a waveform that never crosses fails loudly", "[waveform]") {
  std::puts("waveform: no crossing, wrong direction, garbled vectors");
  Waveform flat{{0, 1e-9, 2e-9}, {1.8, 1.8, 1.8}, "y"};
  CHECK_THROWS_AS(nesa::crossing(flat, 0.9, Edge::Fall, 0), nesa::WaveformError);
  CHECK_THROWS_AS(nesa::crossing(output_fall(), 0.9, Edge::Rise, 0), nesa::WaveformError);
  CHECK_THROWS_AS(nesa::crossing(output_fall(), 0.9, Edge::Fall, 2.5e-9), nesa::WaveformError);
  CHECK_THROWS_AS(nesa::transition(flat, Edge::Fall, 0, 1.8, nesa::Thresholds{}), nesa::WaveformError);
  CHECK_THROWS_AS(nesa::crossing(Waveform{{0, 1e-9}, {0}, "short"}, 0.5, Edge::Rise, 0), nesa::WaveformError);
  CHECK_THROWS_AS(nesa::crossing(Waveform{{0, 2e-9, 1e-9}, {0, 1, 2}, "back"}, 0.5, Edge::Rise, 0), nesa::WaveformError);
  CHECK_THROWS_AS(nesa::crossing(Waveform{{}, {}, "empty"}, 0.5, Edge::Rise, 0), nesa::WaveformError);
  CHECK_THROWS_AS(nesa::value_at(flat, 3e-9), nesa::WaveformError);
}

TEST_CASE("charge by the trapezoidal rule", "[waveform]") {
  std::puts("waveform: charge of a triangular current");
  // 0 A at 1 ns, 1 mA at 2 ns, 0 A at 3 ns: 0.5 x 1e-3 A x 2e-9 s = 1 pC
  Waveform current{{0, 1e-9, 2e-9, 3e-9, 4e-9}, {0, 0, 1e-3, 0, 0}, "i"};
  CHECK(nesa::integrate(current, 0, 4e-9) == Approx(1e-12));
  // from 1.5 ns to 2.5 ns: 0.5 mA at both ends, 1 mA at 2 ns: 0.5 x (0.5 + 1) x 0.5 x 2 = 0.75 pC
  CHECK(nesa::integrate(current, 1.5e-9, 2.5e-9) == Approx(0.75e-12));
  CHECK_THROWS_AS(nesa::integrate(current, 2e-9, 2e-9), nesa::WaveformError);
  CHECK_THROWS_AS(nesa::integrate(current, 0, 5e-9), nesa::WaveformError);
  // largest step that overlaps a window
  CHECK(nesa::largest_step(current, 1.5e-9, 1.6e-9) == Approx(1e-9));
}
