// Index grids, screening points, slowest members and grid refinement
#pragma once

#include <cstddef>
#include <functional>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "char/table.h"

namespace nesa {

// Index grid of one arc: index_1 slews (ns) and index_2 loads (pF)
struct Grid {
  std::vector<double> slews;
  std::vector<double> loads;
};

// A value rounded to 7 significant digits, as points nesa adds are written
double round_index(double value);

// The kit grid with the thirds of its last slew interval added
Grid base_grid(const Table& kit);

// Screening points as (slew, load): the four grid corners in the order (first, first),
// (first, last), (last, first), (last, last), then the centre (middle index of each axis)
std::vector<std::pair<double, double>> screen_points(const Grid& grid);

// Screen figures of one state by name (the delays of output edge "rise" or "fall", and also the
// transitions as "rise transition", "fall transition"), one value per screening point
using EdgeDelays = std::map<std::string, std::vector<double>>;

// Members that have the largest value of some figure at some screening point, in member order. Of
// equal values the earlier member is taken
std::vector<std::size_t> slowest_members(const std::vector<EdgeDelays>& members);

// Index of the largest value (the first of equal ones)
std::size_t index_of_largest(const std::vector<double>& values);

// The value closest to target (the first of two as close)
double nearest_value(const std::vector<double>& values, double target);

// Entry-wise bound on a delay or transition: max(relative x |value|, absolute_ns)
struct Bound {
  double relative = 0.05;
  double absolute_ns = 0.002;
  double allowed(double measured) const;
  Bound half() const { return {relative / 2, absolute_ns / 2}; }
};

// Members whose full grid fills a class's tables: the one with the largest sum of screening delays (the
// earlier of equal sums), then, figure by figure and point by point, the member with the largest value
// wherever it passes every member taken so far by more than the agreement bound. Members that agree within
// the bound everywhere are thus one state.
std::vector<std::size_t> full_grid_members(const std::vector<EdgeDelays>& members, const Bound& agreement);

// Figures the grid must hold at one point: the delays and transitions of every table of the arc
using Figures = std::vector<double>;
using Point = std::pair<double, double>;  // (slew, load)

// Which figures a point needs; empty for every figure
using Wanted = std::vector<char>;

// The grid points a check point is interpolated from; empty for a grid point
using Around = std::vector<Point>;

// Measures a batch of points, each giving Figures of one fixed length. A figure that the point's Wanted
// does not ask for may be NaN, and is then not measured there.
using MeasureBatch =
    std::function<std::vector<Figures>(const std::vector<Point>&, const std::vector<Wanted>&, const std::vector<Around>&)>;

// Merge when classes whose states agree: classes lists each class's states, and figures gives each
// state's screening figures (for every output edge, the delays and the transitions at every screening
// point). A class joins the first merged group in which every pair of states, its own included, has
// figures of equal length agreeing within the bound at every entry; otherwise it opens a group. Groups
// list class indices in order.
std::vector<std::vector<std::size_t>> merge_classes(const std::vector<std::vector<std::size_t>>& classes,
                                                    const std::vector<Figures>& figures, const Bound& bound);

struct Addition {
  int round = 0;
  int axis = 1;  // 1: slew, 2: load
  double value = 0;
  double error_ns = 0;    // interpolated minus measured, of the figure that missed most
  double allowed_ns = 0;  // the half bound it missed
  bool centre = false;    // found at a grid-cell centre rather than on a grid line
  std::size_t figure = 0; // the figure that missed most
  Point at{};             // where it missed
};

struct Refinement {
  Grid grid;
  std::vector<Addition> additions;
  int rounds = 0;           // rounds that checked midpoints
  int unchecked = 0;        // points the last round added without a further check
  int candidates = 0;       // midpoints and centres of every round
  int checked = 0;          // of those, simulated because some figure's predicted miss passed the quarter bound
  int figures_checked = 0;  // figures asked for at those points
  std::map<Point, Figures> figures;  // every point measured, grid and midpoints
};

// Predicted miss of linear interpolation at the midpoint of interval `interval` of an axis, from the
// second divided differences of the values on the neighbouring point triples: h^2 / 8 times the larger
// curvature. Infinite where the axis has no triple (two points).
double predicted_midpoint_miss(const std::vector<double>& axis, const std::vector<double>& values, std::size_t interval);

// Every point a refinement round may simulate on the grid: the midpoint of each slew interval at every
// load, of each load interval at every slew, and each grid-cell centre, rounded as added points are
std::vector<Point> check_locations(const Grid& grid);

// Measure the grid, then per round list every interval midpoint of each axis at every point of the
// other and every grid-cell centre. Each figure predicts its miss there from the second differences of
// its own grid values (a centre: the mean of its two slew and two load midpoints, summed), and a
// candidate is simulated only for the figures whose prediction passes the quarter bound (half of
// half_bound). A simulated midpoint whose linear (bilinear at centres) interpolation misses a measured
// figure by more than the half bound joins its axis, the new rows and columns are measured, and the
// next round checks again, for at most max_rounds rounds. A missed centre adds both its midpoints,
// unless an axis check already adds a midpoint of its cell.
Refinement refine_grid(const Grid& start, const MeasureBatch& measure, const Bound& half_bound, int max_rounds);

}  // namespace nesa
