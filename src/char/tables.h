// Table arithmetic: checks, lookup, worst-of and error figures
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "char/table.h"

namespace nesa {

// A scalar table has no index and one value: values = {{v}}
bool is_scalar(const Table& table);

// Throws, naming `what`, on an empty or unsorted index, a ragged row or a value that is not finite
void check_table(const Table& table, const std::string& what);

bool same_grid(const Table& a, const Table& b);

// Lookup as OpenSTA's TableModel does it: linear in each axis between the two points around the value;
// outside the grid the first or last interval is extended, and an axis of one point is constant
double interpolate(const Table& table, double slew, double load);
double interpolate(const Table& table, double slew);

// Entry-wise slowest of several delay tables on one grid
struct WorstOf {
  Table delay;
  std::vector<std::vector<std::size_t>> source;  // [index_1][index_2]: which input gave the entry
};

// The first table wins a tie
WorstOf worst_of(const std::vector<const Table*>& delays);

// Companion tables (transition, power) entry by entry from the tables a worst-of chose
Table pick(const std::vector<const Table*>& companions, const WorstOf& choice);

// Error of a model value against a reference
struct ErrorFigure {
  double absolute = 0;  // model - reference
  double relative = 0;  // absolute / |reference|
};

ErrorFigure error_figure(double model, double reference);

// The larger of percent of |reference| and floor
double allowed_error(double reference, double percent, double floor);
bool within_bound(double model, double reference, double percent, double floor);

// Median, 95th percentile and largest of the magnitudes; the percentile is linear between order statistics
struct ErrorSummary {
  std::size_t count = 0;
  double median = 0;
  double p95 = 0;
  double worst = 0;
};

// Throws on an empty list or a value that is not finite
ErrorSummary summarize_errors(const std::vector<double>& errors);

}  // namespace nesa
