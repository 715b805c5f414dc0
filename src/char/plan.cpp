// Grids and screening
#include "char/plan.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <set>
#include <stdexcept>

#include <fmt/format.h>

namespace nesa {

double round_index(double value) { return std::stod(fmt::format("{:.7g}", value)); }

Grid base_grid(const Table& kit) {
  if (kit.index_1.size() < 2 || kit.index_2.empty())
    throw std::runtime_error(fmt::format("kit grid has {} slews and {} loads; at least 2 and 1 are needed",
                                         kit.index_1.size(), kit.index_2.size()));
  for (const auto* axis : {&kit.index_1, &kit.index_2})
    for (std::size_t i = 1; i < axis->size(); ++i)
      if (!((*axis)[i] > (*axis)[i - 1])) throw std::runtime_error("kit grid index is not increasing");

  Grid grid{kit.index_1, kit.index_2};
  double low = kit.index_1[kit.index_1.size() - 2];
  double high = kit.index_1.back();
  double third = (high - low) / 3;
  grid.slews.insert(grid.slews.end() - 1, {round_index(low + third), round_index(low + 2 * third)});
  return grid;
}

std::vector<std::pair<double, double>> screen_points(const Grid& grid) {
  if (grid.slews.empty() || grid.loads.empty()) throw std::runtime_error("empty grid has no screening points");
  double s0 = grid.slews.front(), s1 = grid.slews.back();
  double c0 = grid.loads.front(), c1 = grid.loads.back();
  return {{s0, c0}, {s0, c1}, {s1, c0}, {s1, c1}, {grid.slews[grid.slews.size() / 2], grid.loads[grid.loads.size() / 2]}};
}

std::vector<std::size_t> slowest_members(const std::vector<EdgeDelays>& members) {
  if (members.empty()) throw std::runtime_error("no members to screen");
  std::set<std::size_t> chosen;
  for (const auto& [edge, first] : members.front()) {
    for (std::size_t point = 0; point < first.size(); ++point) {
      std::size_t best = 0;
      double slowest = 0;
      for (std::size_t m = 0; m < members.size(); ++m) {
        auto found = members[m].find(edge);
        if (found == members[m].end() || found->second.size() != first.size())
          throw std::runtime_error(fmt::format("member {} has no {} screen delay at every point", m, edge));
        double value = found->second[point];
        if (!std::isfinite(value)) throw std::runtime_error(fmt::format("member {} {} screen delay is not finite", m, edge));
        if (m == 0 || value > slowest) {
          best = m;
          slowest = value;
        }
      }
      chosen.insert(best);
    }
  }
  return {chosen.begin(), chosen.end()};
}

std::vector<std::size_t> full_grid_members(const std::vector<EdgeDelays>& members, const Bound& agreement) {
  // every member must have every figure at every point
  slowest_members(members);

  // start from the largest sum of delays
  std::vector<double> sums;
  for (const auto& member : members) {
    double sum = 0;
    for (const auto& [name, values] : member)
      if (name.find("transition") == std::string::npos)
        for (double value : values) sum += value;
    sums.push_back(sum);
  }
  std::set<std::size_t> chosen{index_of_largest(sums)};

  // add a figure's leader wherever it passes every chosen member by more than the bound
  for (const auto& [name, first] : members.front())
    for (std::size_t k = 0; k < first.size(); ++k) {
      std::vector<double> values;
      for (const auto& member : members) values.push_back(member.at(name).at(k));
      std::size_t leader = index_of_largest(values);
      double best = -std::numeric_limits<double>::infinity();
      for (std::size_t m : chosen) best = std::max(best, values[m]);
      if (values[leader] - best > agreement.allowed(values[leader])) chosen.insert(leader);
    }
  return {chosen.begin(), chosen.end()};
}

std::vector<std::vector<std::size_t>> merge_classes(const std::vector<std::vector<std::size_t>>& classes,
                                                    const std::vector<Figures>& figures, const Bound& bound) {
  auto agree = [&](std::size_t a, std::size_t b) {
    const Figures& x = figures.at(a);
    const Figures& y = figures.at(b);
    if (x.empty() || x.size() != y.size()) return false;
    for (std::size_t k = 0; k < x.size(); ++k) {
      if (!std::isfinite(x[k]) || !std::isfinite(y[k]))
        throw std::runtime_error(fmt::format("screening figure {} of state {} or {} is not finite", k, a, b));
      if (std::fabs(x[k] - y[k]) > bound.allowed(std::max(std::fabs(x[k]), std::fabs(y[k])))) return false;
    }
    return true;
  };

  std::vector<std::vector<std::size_t>> groups;
  std::vector<std::vector<std::size_t>> group_states;
  for (std::size_t c = 0; c < classes.size(); ++c) {
    if (classes[c].empty()) throw std::runtime_error(fmt::format("class {} has no states", c));
    std::vector<std::size_t> joined = classes[c];
    bool placed = false;
    for (std::size_t g = 0; g < groups.size() && !placed; ++g) {
      std::vector<std::size_t> together = group_states[g];
      together.insert(together.end(), joined.begin(), joined.end());
      bool all = true;
      for (std::size_t i = 0; i < together.size() && all; ++i)
        for (std::size_t j = i + 1; j < together.size() && all; ++j) all = agree(together[i], together[j]);
      if (!all) continue;
      groups[g].push_back(c);
      group_states[g] = together;
      placed = true;
    }
    if (placed) continue;

    // a class whose own states disagree still stands alone
    groups.push_back({c});
    group_states.push_back(joined);
  }
  return groups;
}

std::size_t index_of_largest(const std::vector<double>& values) {
  if (values.empty()) throw std::runtime_error("no values to take the largest of");
  std::size_t best = 0;
  for (std::size_t i = 1; i < values.size(); ++i)
    if (values[i] > values[best]) best = i;
  return best;
}

double nearest_value(const std::vector<double>& values, double target) {
  if (values.empty()) throw std::runtime_error("no values to take the nearest of");
  double best = values.front();
  for (double value : values)
    if (std::fabs(value - target) < std::fabs(best - target)) best = value;
  return best;
}

double Bound::allowed(double measured) const { return std::max(relative * std::fabs(measured), absolute_ns); }

namespace {

struct Check {
  Point point;
  std::vector<std::pair<Point, double>> around;  // grid points and their weights in the interpolation
  std::vector<std::pair<int, double>> adds;      // axis and value a miss adds
  Figures predicted;                             // predicted miss of each figure, ns
};

// weight of the upper point of [low, high] at value
double upper_weight(double low, double high, double value) { return (value - low) / (high - low); }

// second divided difference over three points, twice the quadratic's leading coefficient
double curvature(const std::vector<double>& x, const std::vector<double>& v, std::size_t first) {
  double left = (v[first + 1] - v[first]) / (x[first + 1] - x[first]);
  double right = (v[first + 2] - v[first + 1]) / (x[first + 2] - x[first + 1]);
  return 2 * (right - left) / (x[first + 2] - x[first]);
}

}  // namespace

double predicted_midpoint_miss(const std::vector<double>& axis, const std::vector<double>& values, std::size_t interval) {
  if (axis.size() != values.size() || interval + 1 >= axis.size())
    throw std::runtime_error(fmt::format("no interval {} on an axis of {} points with {} values", interval, axis.size(),
                                         values.size()));
  if (axis.size() < 3) return std::numeric_limits<double>::infinity();
  double largest = 0;
  if (interval >= 1) largest = std::max(largest, std::fabs(curvature(axis, values, interval - 1)));
  if (interval + 2 < axis.size()) largest = std::max(largest, std::fabs(curvature(axis, values, interval)));
  double width = axis[interval + 1] - axis[interval];
  return width * width / 8 * largest;
}

std::vector<Point> check_locations(const Grid& grid) {
  std::vector<double> slew_middles, load_middles;
  for (std::size_t i = 0; i + 1 < grid.slews.size(); ++i) slew_middles.push_back(round_index((grid.slews[i] + grid.slews[i + 1]) / 2));
  for (std::size_t j = 0; j + 1 < grid.loads.size(); ++j) load_middles.push_back(round_index((grid.loads[j] + grid.loads[j + 1]) / 2));
  std::vector<Point> points;
  for (double slew : slew_middles)
    for (double load : grid.loads) points.push_back({slew, load});
  for (double load : load_middles)
    for (double slew : grid.slews) points.push_back({slew, load});
  for (double slew : slew_middles)
    for (double load : load_middles) points.push_back({slew, load});
  return points;
}

Refinement refine_grid(const Grid& start, const MeasureBatch& measure, const Bound& half_bound, int max_rounds) {
  Refinement result;
  result.grid = start;
  std::size_t width = 0;

  // Measure what each point still lacks of the figures it wants. A check point's figures may come from
  // fewer runs than a grid point's, so a point that joins the grid is measured again in full.
  std::set<Point> complete;
  auto ensure = [&](const std::vector<Point>& points, const std::vector<Wanted>& wanted, const std::vector<Around>& around) {
    auto lacks = [&](const Point& point, const Wanted& want) {
      if (want.empty()) return !complete.count(point);
      if (complete.count(point)) return false;
      auto found = result.figures.find(point);
      if (found == result.figures.end()) return true;
      for (std::size_t k = 0; k < found->second.size(); ++k)
        if ((want.empty() || want[k]) && !std::isfinite(found->second[k])) return true;
      return false;
    };
    std::vector<Point> missing;
    std::vector<Wanted> asked;
    std::vector<Around> from;
    std::set<Point> queued;
    for (std::size_t i = 0; i < points.size(); ++i)
      if (lacks(points[i], wanted[i]) && queued.insert(points[i]).second) {
        missing.push_back(points[i]);
        asked.push_back(wanted[i]);
        from.push_back(around[i]);
      }
    if (missing.empty()) return;
    auto values = measure(missing, asked, from);
    if (values.size() != missing.size())
      throw std::runtime_error(fmt::format("{} figures returned for {} points", values.size(), missing.size()));
    for (std::size_t i = 0; i < missing.size(); ++i) {
      if (width == 0) width = values[i].size();
      if (values[i].empty() || values[i].size() != width)
        throw std::runtime_error(fmt::format("point ({:g} ns, {:g} pF) gave {} figures, not {}", missing[i].first,
                                             missing[i].second, values[i].size(), width));
      auto& stored = result.figures[missing[i]];
      if (stored.empty()) stored.assign(width, std::numeric_limits<double>::quiet_NaN());
      for (std::size_t k = 0; k < width; ++k) {
        if (std::isfinite(values[i][k])) stored[k] = values[i][k];
        if ((asked[i].empty() || asked[i][k]) && !std::isfinite(stored[k]))
          throw std::runtime_error(fmt::format("point ({:g} ns, {:g} pF) gave no figure {}", missing[i].first,
                                               missing[i].second, k));
      }
      if (asked[i].empty()) complete.insert(missing[i]);
    }
  };

  auto grid_points = [&] {
    std::vector<Point> points;
    for (double slew : result.grid.slews)
      for (double load : result.grid.loads) points.push_back({slew, load});
    return points;
  };

  auto measure_grid = [&] {
    auto points = grid_points();
    ensure(points, std::vector<Wanted>(points.size()), std::vector<Around>(points.size()));
  };
  measure_grid();
  const Bound quarter_bound = half_bound.half();
  for (int round = 1; round <= max_rounds; ++round) {
    const auto& slews = result.grid.slews;
    const auto& loads = result.grid.loads;

    // predict each figure's midpoint misses along both axes
    auto column = [&](std::size_t k, double load) {
      std::vector<double> values;
      for (double slew : slews) values.push_back(result.figures.at({slew, load})[k]);
      return values;
    };
    auto row = [&](std::size_t k, double slew) {
      std::vector<double> values;
      for (double load : loads) values.push_back(result.figures.at({slew, load})[k]);
      return values;
    };
    // [k][interval][line]: miss at the midpoint of a slew interval on a load line, and the reverse
    std::vector<std::vector<std::vector<double>>> slew_miss(width), load_miss(width);
    for (std::size_t k = 0; k < width; ++k) {
      slew_miss[k].assign(slews.size() - 1, std::vector<double>(loads.size()));
      load_miss[k].assign(loads.size() - 1, std::vector<double>(slews.size()));
      for (std::size_t j = 0; j < loads.size(); ++j) {
        auto values = column(k, loads[j]);
        for (std::size_t i = 0; i + 1 < slews.size(); ++i) slew_miss[k][i][j] = predicted_midpoint_miss(slews, values, i);
      }
      for (std::size_t i = 0; i < slews.size(); ++i) {
        auto values = row(k, slews[i]);
        for (std::size_t j = 0; j + 1 < loads.size(); ++j) load_miss[k][j][i] = predicted_midpoint_miss(loads, values, j);
      }
    }

    // list axis midpoints, then centres
    std::vector<Check> checks;
    for (std::size_t i = 0; i + 1 < slews.size(); ++i) {
      double middle = round_index((slews[i] + slews[i + 1]) / 2);
      double w = upper_weight(slews[i], slews[i + 1], middle);
      for (std::size_t j = 0; j < loads.size(); ++j) {
        Figures predicted;
        for (std::size_t k = 0; k < width; ++k) predicted.push_back(slew_miss[k][i][j]);
        double load = loads[j];
        checks.push_back({{middle, load}, {{{slews[i], load}, 1 - w}, {{slews[i + 1], load}, w}}, {{1, middle}}, predicted});
      }
    }
    for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
      double middle = round_index((loads[j] + loads[j + 1]) / 2);
      double w = upper_weight(loads[j], loads[j + 1], middle);
      for (std::size_t i = 0; i < slews.size(); ++i) {
        Figures predicted;
        for (std::size_t k = 0; k < width; ++k) predicted.push_back(load_miss[k][j][i]);
        double slew = slews[i];
        checks.push_back({{slew, middle}, {{{slew, loads[j]}, 1 - w}, {{slew, loads[j + 1]}, w}}, {{2, middle}}, predicted});
      }
    }
    for (std::size_t i = 0; i + 1 < slews.size(); ++i)
      for (std::size_t j = 0; j + 1 < loads.size(); ++j) {
        double slew = round_index((slews[i] + slews[i + 1]) / 2);
        double load = round_index((loads[j] + loads[j + 1]) / 2);
        double u = upper_weight(slews[i], slews[i + 1], slew);
        double v = upper_weight(loads[j], loads[j + 1], load);
        Figures predicted;
        for (std::size_t k = 0; k < width; ++k)
          predicted.push_back((slew_miss[k][i][j] + slew_miss[k][i][j + 1]) / 2 +
                              (load_miss[k][j][i] + load_miss[k][j][i + 1]) / 2);
        checks.push_back({{slew, load},
                          {{{slews[i], loads[j]}, (1 - u) * (1 - v)},
                           {{slews[i + 1], loads[j]}, u * (1 - v)},
                           {{slews[i], loads[j + 1]}, (1 - u) * v},
                           {{slews[i + 1], loads[j + 1]}, u * v}},
                          {{1, slew}, {2, load}},
                          predicted});
      }

    // keep the checks whose predicted miss passes the quarter bound in some figure
    auto interpolated = [&](const Check& check, std::size_t k) {
      double value = 0;
      for (const auto& [point, weight] : check.around) value += weight * result.figures.at(point)[k];
      return value;
    };
    std::vector<Check> kept;
    std::vector<Point> points;
    std::vector<Wanted> wanted;
    std::vector<Around> around;
    for (auto& check : checks) {
      Wanted want(width, 0);
      int count = 0;
      for (std::size_t k = 0; k < width; ++k) {
        want[k] = !(check.predicted[k] <= quarter_bound.allowed(interpolated(check, k)));
        count += want[k];
      }
      if (count == 0) continue;
      result.figures_checked += count;
      points.push_back(check.point);
      wanted.push_back(want);
      around.emplace_back();
      for (const auto& [grid_point, weight] : check.around) around.back().push_back(grid_point);
      kept.push_back(std::move(check));
    }
    result.candidates += static_cast<int>(checks.size());
    result.checked += static_cast<int>(kept.size());
    checks = std::move(kept);
    ensure(points, wanted, around);
    result.rounds = round;

    // Keep each added value once, with its worst figure. A centre adds nothing of its own when an axis
    // check already splits its cell, and the next round checks the new cells.
    std::map<std::pair<int, double>, Addition> added;
    auto miss = [&](const Check& check, double& error, double& allowed, std::size_t& figure) {
      const Figures& measured = result.figures.at(check.point);
      double worst_ratio = 0;
      for (std::size_t k = 0; k < width; ++k) {
        if (!std::isfinite(measured[k])) continue;
        double e = interpolated(check, k) - measured[k];
        double a = half_bound.allowed(measured[k]);
        if (std::fabs(e) / a > worst_ratio) {
          worst_ratio = std::fabs(e) / a;
          error = e;
          allowed = a;
          figure = k;
        }
      }
      return worst_ratio > 1;
    };
    auto add = [&](int axis, double value, double error, double allowed, bool centre, std::size_t figure, Point at) {
      auto& entry = added[{axis, value}];
      if (entry.round == 0 || std::fabs(error) / allowed > std::fabs(entry.error_ns) / entry.allowed_ns)
        entry = {round, axis, value, error, allowed, centre, figure, at};
    };
    for (const auto& check : checks) {
      double error = 0, allowed = 0;
      std::size_t figure = 0;
      if (check.adds.size() == 1 && miss(check, error, allowed, figure))
        add(check.adds[0].first, check.adds[0].second, error, allowed, false, figure, check.point);
    }
    for (const auto& check : checks) {
      double error = 0, allowed = 0;
      std::size_t figure = 0;
      if (check.adds.size() != 2 || !miss(check, error, allowed, figure)) continue;
      if (added.count(check.adds[0]) || added.count(check.adds[1])) continue;
      for (const auto& [axis, value] : check.adds) add(axis, value, error, allowed, true, figure, check.point);
    }
    if (added.empty()) break;

    for (const auto& [where, addition] : added) {
      auto& axis = addition.axis == 1 ? result.grid.slews : result.grid.loads;
      auto place = std::lower_bound(axis.begin(), axis.end(), addition.value);
      if (place != axis.end() && *place == addition.value) continue;
      axis.insert(place, addition.value);
      result.additions.push_back(addition);
    }
    measure_grid();
    if (round == max_rounds) result.unchecked = static_cast<int>(added.size());
  }
  return result;
}

}  // namespace nesa
