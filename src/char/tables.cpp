// Table arithmetic
#include "char/tables.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include <fmt/format.h>

namespace nesa {

namespace {

void check_axis(const std::vector<double>& axis, const std::string& what, const char* name) {
  if (axis.empty()) throw std::runtime_error(fmt::format("{}: {} is empty", what, name));
  for (std::size_t i = 0; i < axis.size(); ++i) {
    if (!std::isfinite(axis[i])) throw std::runtime_error(fmt::format("{}: {} point {} is not finite", what, name, i));
    if (i > 0 && !(axis[i] > axis[i - 1]))
      throw std::runtime_error(fmt::format("{}: {} is not strictly increasing at point {} ({} after {})", what, name, i,
                                           axis[i], axis[i - 1]));
  }
}

// OpenSTA's findValueIndex: the lower point of the interval, clamped to the first and last interval
std::size_t lower_index(const std::vector<double>& axis, double value) {
  std::size_t size = axis.size();
  if (size <= 1 || value <= axis.front()) return 0;
  if (value >= axis.back()) return size - 2;
  auto upper = std::upper_bound(axis.begin(), axis.end(), value);
  return static_cast<std::size_t>(upper - axis.begin()) - 1;
}

double fraction(const std::vector<double>& axis, std::size_t lower, double value) {
  return (value - axis[lower]) / (axis[lower + 1] - axis[lower]);
}

}  // namespace

bool is_scalar(const Table& table) {
  return table.index_1.empty() && table.index_2.empty() && table.values.size() == 1 && table.values[0].size() == 1;
}

void check_table(const Table& table, const std::string& what) {
  if (is_scalar(table)) {
    if (!std::isfinite(table.values[0][0])) throw std::runtime_error(what + ": scalar value is not finite");
    return;
  }
  check_axis(table.index_1, what, "index_1");
  if (!table.index_2.empty()) check_axis(table.index_2, what, "index_2");

  std::size_t columns = table.index_2.empty() ? 1 : table.index_2.size();
  if (table.values.size() != table.index_1.size())
    throw std::runtime_error(
        fmt::format("{}: {} rows for {} index_1 points", what, table.values.size(), table.index_1.size()));
  for (std::size_t row = 0; row < table.values.size(); ++row) {
    if (table.values[row].size() != columns)
      throw std::runtime_error(
          fmt::format("{}: row {} has {} values for {} index_2 points", what, row, table.values[row].size(), columns));
    for (double value : table.values[row])
      if (!std::isfinite(value)) throw std::runtime_error(fmt::format("{}: row {} holds a value that is not finite", what, row));
  }
}

bool same_grid(const Table& a, const Table& b) { return a.index_1 == b.index_1 && a.index_2 == b.index_2; }

double interpolate(const Table& table, double slew, double load) {
  check_table(table, "interpolated table");
  if (is_scalar(table)) return table.values[0][0];
  if (table.one_dimensional()) return interpolate(table, slew);

  const auto& axis1 = table.index_1;
  const auto& axis2 = table.index_2;
  const auto& y = table.values;

  // hold an axis of one point constant
  if (axis1.size() == 1 && axis2.size() == 1) return y[0][0];
  if (axis1.size() == 1) {
    std::size_t j = lower_index(axis2, load);
    double d2 = fraction(axis2, j, load);
    return (1 - d2) * y[0][j] + d2 * y[0][j + 1];
  }
  if (axis2.size() == 1) {
    std::size_t i = lower_index(axis1, slew);
    double d1 = fraction(axis1, i, slew);
    return (1 - d1) * y[i][0] + d1 * y[i + 1][0];
  }

  // interpolate over the enclosing cell, extended past the edges
  std::size_t i = lower_index(axis1, slew);
  std::size_t j = lower_index(axis2, load);
  double d1 = fraction(axis1, i, slew);
  double d2 = fraction(axis2, j, load);
  return (1 - d1) * (1 - d2) * y[i][j] + d1 * (1 - d2) * y[i + 1][j] + d1 * d2 * y[i + 1][j + 1] +
         (1 - d1) * d2 * y[i][j + 1];
}

double interpolate(const Table& table, double slew) {
  check_table(table, "interpolated table");
  if (is_scalar(table)) return table.values[0][0];
  if (!table.one_dimensional()) throw std::runtime_error("one-axis lookup on a two-axis table");
  const auto& axis = table.index_1;
  if (axis.size() == 1) return table.values[0][0];
  std::size_t i = lower_index(axis, slew);
  double d = fraction(axis, i, slew);
  return (1 - d) * table.values[i][0] + d * table.values[i + 1][0];
}

WorstOf worst_of(const std::vector<const Table*>& delays) {
  if (delays.empty()) throw std::runtime_error("worst-of over no tables");
  for (std::size_t k = 0; k < delays.size(); ++k) {
    check_table(*delays[k], fmt::format("worst-of input {}", k));
    if (!same_grid(*delays[k], *delays[0]))
      throw std::runtime_error(fmt::format("worst-of input {} is on another grid than input 0", k));
  }

  WorstOf result;
  result.delay = *delays[0];
  result.source.assign(result.delay.values.size(), std::vector<std::size_t>(result.delay.values[0].size(), 0));
  for (std::size_t k = 1; k < delays.size(); ++k)
    for (std::size_t i = 0; i < result.delay.values.size(); ++i)
      for (std::size_t j = 0; j < result.delay.values[i].size(); ++j)
        if (delays[k]->values[i][j] > result.delay.values[i][j]) {
          result.delay.values[i][j] = delays[k]->values[i][j];
          result.source[i][j] = k;
        }
  return result;
}

Table pick(const std::vector<const Table*>& companions, const WorstOf& choice) {
  std::size_t inputs = 0;
  for (const auto& row : choice.source)
    for (std::size_t k : row) inputs = std::max(inputs, k + 1);
  if (companions.size() < inputs)
    throw std::runtime_error(fmt::format("worst-of chose input {} of {} companion tables", inputs - 1, companions.size()));
  for (std::size_t k = 0; k < companions.size(); ++k) {
    check_table(*companions[k], fmt::format("companion table {}", k));
    if (!same_grid(*companions[k], choice.delay))
      throw std::runtime_error(fmt::format("companion table {} is on another grid than the delays", k));
  }

  Table result = choice.delay;
  for (std::size_t i = 0; i < result.values.size(); ++i)
    for (std::size_t j = 0; j < result.values[i].size(); ++j) result.values[i][j] = companions[choice.source[i][j]]->values[i][j];
  return result;
}

ErrorFigure error_figure(double model, double reference) {
  if (!std::isfinite(model) || !std::isfinite(reference))
    throw std::runtime_error(fmt::format("error figure of a value that is not finite ({} against {})", model, reference));
  ErrorFigure figure;
  figure.absolute = model - reference;
  if (reference != 0)
    figure.relative = figure.absolute / std::fabs(reference);
  else
    figure.relative = figure.absolute == 0 ? 0 : std::copysign(std::numeric_limits<double>::infinity(), figure.absolute);
  return figure;
}

double allowed_error(double reference, double percent, double floor) {
  return std::max(std::fabs(reference) * percent / 100.0, floor);
}

bool within_bound(double model, double reference, double percent, double floor) {
  return std::fabs(error_figure(model, reference).absolute) <= allowed_error(reference, percent, floor);
}

ErrorSummary summarize_errors(const std::vector<double>& errors) {
  if (errors.empty()) throw std::runtime_error("error summary of no values");
  std::vector<double> sorted;
  for (double error : errors) {
    if (!std::isfinite(error)) throw std::runtime_error("error summary of a value that is not finite");
    sorted.push_back(std::fabs(error));
  }
  std::sort(sorted.begin(), sorted.end());

  // interpolate between order statistics at rank q (n - 1)
  auto quantile = [&](double q) {
    double rank = q * static_cast<double>(sorted.size() - 1);
    auto below = static_cast<std::size_t>(std::floor(rank));
    std::size_t above = std::min(below + 1, sorted.size() - 1);
    double weight = rank - static_cast<double>(below);
    return sorted[below] + weight * (sorted[above] - sorted[below]);
  };

  ErrorSummary summary;
  summary.count = sorted.size();
  summary.median = quantile(0.5);
  summary.p95 = quantile(0.95);
  summary.worst = sorted.back();
  return summary;
}

}  // namespace nesa
