// Arc, pin and leakage measurement of one cell in one libngspice session per deck
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <memory>
#include <optional>
#include <string>
#include <utility>
#include <vector>

#include <nlohmann/json.hpp>

#include "arcs/arcs.h"
#include "pdk/corner.h"
#include "char/measurements.h"
#include "char/plan.h"
#include "logic/cell_logic.h"
#include "netlist/netlist.h"
#include "spice/cache.h"
#include "spice/deck.h"
#include "spice/session.h"
#include "spice/waveform.h"

namespace nesa {

// Raised with every change to what a run measures or how, and part of every cache key
constexpr int definitions_version = 3;

// Everything about a cell that the measurement needs
struct CellSetup {
  std::string name;     // cells.toml key, or the kit cell's name
  std::string netlist;  // absolute path of the netlist file
  Subckt subckt;
  CellLogic logic;
  std::vector<Arc> arcs;
  Corner corner;
  std::vector<std::string> models;  // model_lines(corner)
  Thresholds thresholds;            // from the kit Liberty header
  std::string grid_source;          // kit cell whose grid the cell takes
  Table kit_grid;                   // its index_1 and index_2
  double kit_output_capacitance = 0;  // the grid source's three-state output capacitance (pF), 0 if none
};

DeckCell deck_cell(const CellSetup& setup);

// The kit cell whose grid an own cell takes (cells.toml), or the cell itself
std::string grid_source(const std::string& cell, const std::string& cells_toml);

// Read, discover and set up one cell; an empty cell name reads the file's one .subckt
CellSetup prepare_cell(const std::string& netlist, const std::string& cell, const Corner& corner,
                       const std::vector<std::string>& models, const std::string& cells_toml,
                       const DiscoverOptions& options);

// Thresholds of the kit Liberty header (library group)
struct LibertyGroup;
Thresholds thresholds_from_liberty(const LibertyGroup& library, const std::string& origin);

// Counts, never seconds
struct RunLimits {
  int reruns = 3;                  // longer window or finer step, then the run fails
  int refine_rounds = 3;           // grid refinement rounds
  double settle_fraction = 0.01;   // of vdd, by the start of the next edge
  double period_multiple = 1.5;    // period = multiple x (ramp + estimated delay and settling)
  int steps_per_transition = 20;   // step limit = estimated transition / this
  int least_steps_per_transition = 10;  // fewer steps inside the 20-80 % span reruns finer
  double most_time_points = 5e5;   // stop time / step limit above this fails the run
  double least_step_ns = 0.001;    // a disable run's step limit need not go below this
  int steps_per_delay = 20;        // a disable run's step limit is at most its delay / this
};

// Period and step limit (ns) of a toggle run at the given slew, from the expected settling time
// (delay and three transitions) and the shortest expected transition
std::pair<double, double> toggle_window(double slew_ns, double settle_ns, double transition_ns, const RunLimits& limits);

// One transient of one input toggling in one side state: the input starts low, rises (history),
// falls (first measured edge) and rises again (second measured edge)
struct ToggleSpec {
  std::string pin;
  std::uint32_t vector = 0;  // input vector with pin low
  std::string output;        // output carrying the load (none: every output at base_load_pf)
  double slew_ns = 0;        // 20-80 % time of the ramp
  double load_pf = 0;
  double base_load_pf = 0;   // load of the other outputs
  double period_ns = 0;      // start of one input edge to the start of the next
  double step_ns = 0;        // largest tran step
};

// Start of the history edge, of the two measured edges, and the stop time, in seconds
struct ToggleTimes {
  double history = 0, first = 0, second = 0, stop = 0;
};
ToggleTimes toggle_times(double period_ns);

// Sources and loads of a toggle run: the pin's PWL with its three ramps, the other inputs held at
// their levels in spec.vector
Stimulus toggle_stimulus(const DeckCell& cell, double vdd, const ToggleSpec& spec, double period_ns);

// The edges of an enable pin's toggle (-1 history, 0 first measured, 1 second measured) that disable
// and enable an output, and the level it is enabled at
struct EnableEdges {
  bool enabled_high = true;  // the pin's high level enables
  Level level = Level::One;
  int disable_edge = 0, enable_edge = 1;
};
EnableEdges enable_edges(const CellLogic& logic, std::size_t output, std::uint32_t low, std::uint32_t high);

// Share of the time between the end of the disabling ramp and the enabling edge by which the pull lets
// go of the output before the enabling edge
constexpr double pull_release_share = 0.25;

// A disable ends when the current into the tie falls to this share of its enabled value
constexpr double disable_current_share = 0.1;

// The last time in [start, end] at which current / enabled falls through share, by linear
// interpolation; -1 when it is above the share at end
double last_fall(const Waveform& current, double enabled, double start, double end,
                 double share = disable_current_share);

// The current's fall that a disable run must resolve, from this share of its enabled value down to
// disable_current_share
constexpr double disable_fall_start_share = 0.9;

// The step limit (ns) a disable run must be rerun with, or 0 when it needs none. The step limit must be at
// most the larger of least_step_ns and the delay / steps_per_delay, and the current's fall must hold at
// least least_steps_per_transition time points; a rerun takes half the delay rule's step, or the fall
// over steps_per_transition, whichever is finer.
double disable_rerun_step(double step_ns, double delay_ns, int fall_points, double fall_ns, const RunLimits& limits);

// An enabled output drives at least this current into a tie at VDD/2
constexpr double least_enabled_amps = 1e-7;

// Sources and loads of one run of a deck kind: the toggle of the related pin, with the enable deck's
// pull holding the measured output at the rail opposite its enabled level while it is disabled, the
// disable deck's ties at VDD/2, or (disable deck, pin an output) the output swung through its tie with
// the inputs held at spec.vector
Stimulus run_stimulus(DeckKind kind, const DeckCell& cell, const CellLogic& logic, double vdd, const ToggleSpec& spec,
                      double period_ns);

struct EdgeResult {
  Edge input = Edge::Rise;
  double pin_charge_pc = 0;     // into the pin over the edge's window
  double supply_charge_pc = 0;  // from the supplies at vdd over the window
  double leakage_pc = 0;        // steady supply charge over the window
  double energy_pj = 0;         // vdd x (supply - leakage) less C vdd^2 of every rising load
  bool output_moves = false;    // the spec's output changes level
  Edge output = Edge::Rise;
  double delay_ns = 0;
  double transition_ns = 0;
};

struct ToggleResult {
  EdgeResult edges[2];  // input fall, then input rise
  double period_ns = 0;  // as finally run
  double step_ns = 0;
  int reruns = 0;
  bool cached = false;

  // The measured edge whose output moves in the given direction, or nullptr
  const EdgeResult* output_edge(Edge output) const;
};

void to_json(nlohmann::json& j, const ToggleResult& r);
void from_json(const nlohmann::json& j, ToggleResult& r);

struct UnitStats {
  int runs = 0;       // toggles and operating points asked for (cache hits included)
  int simulated = 0;  // of those, simulated here
  int cache_hits = 0;
  int reruns = 0;
  int dc_points = 0;  // operating points for the steady supply current
  int loads = 0;
  double run_seconds = 0;   // CPU time of the simulated runs
  double load_seconds = 0;  // CPU time of the deck loads

  // The counts made since before
  UnitStats since(const UnitStats& before) const;
};

void to_json(nlohmann::json& j, const UnitStats& s);

// Progress lines by count ("oai21_a arc: 25/25 screen, 189/315 grid")
class Progress {
 public:
  Progress(std::string cell, std::string kind, int every = 25) : cell_(std::move(cell)), kind_(std::move(kind)), every_(every) {}
  void plan(const std::string& phase, int runs);
  void done(const std::string& phase);
  void print();

 private:
  std::string cell_, kind_;
  int every_;
  int since_print_ = 0;
  std::vector<std::string> order_;
  std::map<std::string, std::pair<int, int>> counts_;  // done, planned
};

// Runs of one deck kind of one cell. The deck is loaded into the session at the first run that the
// cache does not hold, and every later run alters sources and loads.
class Runner {
 public:
  Runner(const CellSetup& setup, DeckKind kind, Cache& cache, std::string run_dir, RunLimits limits = {});
  ~Runner();

  ToggleResult toggle(const ToggleSpec& spec, const std::string& what);
  double leakage_nw(std::uint32_t vector);

  // Cache keys of the runs
  std::string toggle_key(const ToggleSpec& spec) const;
  std::string leakage_key(std::uint32_t vector) const;

  const UnitStats& stats() const { return stats_; }
  UnitStats& stats() { return stats_; }
  const RunLimits& limits() const { return limits_; }
  DeckKind kind() const { return kind_; }
  const CellSetup& setup() const { return setup_; }

 private:
  Session& session();
  std::string key(const nlohmann::json& parameters) const;
  double steady_supply_current(std::uint32_t vector);
  enum class Verdict { Good, Longer, Finer };
  Verdict simulate(const ToggleSpec& spec, double period_ns, double step_ns, ToggleResult& result, std::string& reason);

  const CellSetup& setup_;
  DeckKind kind_;
  Cache& cache_;
  std::string run_dir_;
  RunLimits limits_;
  DeckCell deck_;
  std::string template_text_;
  std::string base_key_;
  std::unique_ptr<Session> session_;
  std::map<std::uint32_t, double> steady_;
  UnitStats stats_;
};

// The deck of a worker process: one Runner at a time, kept while units come from the same cell and deck
// kind, in the worker's run folder run_root/wSLOT
class HeldDeck {
 public:
  HeldDeck(std::string run_root, std::string cache_folder)
      : run_root_(std::move(run_root)), cache_folder_(std::move(cache_folder)) {}
  Runner& runner(const CellSetup& setup, std::size_t cell, DeckKind kind, int slot);

 private:
  std::string run_root_, cache_folder_;
  std::unique_ptr<Cache> cache_;
  std::unique_ptr<Runner> runner_;
  std::size_t cell_ = 0;
  DeckKind kind_ = DeckKind::Arc;
};

// Input vector as a minterm over every input in port order (!A1&!A2&B1)
std::string full_minterm(const CellLogic& logic, std::uint32_t vector);

// The toggle run of an arc's state at (slew ns, load pF), the other outputs at base_load, with the
// given period and step limit (ns)
ToggleSpec arc_toggle_spec(const Arc& arc, const ArcState& state, double slew, double load, double base_load,
                           std::pair<double, double> period_step);

// Period and step estimates of one state, from the runs it has made. Inside the rectangle of the four
// screening corners the estimate is bilinear over them. Elsewhere the nearest run is scaled by load.
class Estimates {
 public:
  struct Seen {
    double slew, load, settle, transition;
  };
  void add(double slew, double load, const ToggleResult& result);
  // period and step limit (ns) for a run at (slew ns, load pF)
  std::pair<double, double> period_step(double slew, double load, const RunLimits& limits) const;
  const std::vector<Seen>& seen() const { return seen_; }
  std::vector<Seen>& seen() { return seen_; }

 private:
  const Seen& closest(double slew, double load) const;
  const Seen* at(double slew, double load) const;
  std::pair<double, double> from_corners(double slew, double load) const;
  std::vector<Seen> seen_;
};

// Runs of one state of an arc at points, in order, with the estimates the state had when they were asked
struct StateRuns {
  std::size_t state = 0;
  std::vector<Point> points;
  Estimates estimates;
};

// One unit of an arc's runs: some states of one class at some points. A point's load is index_2, and
// the capacitor placed outside the cell is index_2 less load_offset_pf.
struct ArcUnit {
  std::size_t arc = 0;
  std::string label;
  std::vector<StateRuns> runs;
  DeckKind kind = DeckKind::Arc;
  double load_offset_pf = 0;
  long size() const;
};

// The deck an arc's runs take: arc, enable or disable
DeckKind arc_deck(const Arc& arc);

// Period and step limit (ns) of a disable run at the given slew; the load plays no part
std::pair<double, double> disable_window(double slew_ns, const RunLimits& limits);

// Index grid of the arcs to one output, and the capacitor placed outside the cell. index_2 is the total
// capacitance on the output net as OpenSTA sums it, which holds the output's own written capacitance.
// An output that never floats writes none, so its external capacitor is index_2. A three-state output
// writes C_Z, so its external capacitor is index_2 - C_Z: an own cell takes its grid source's external
// loads (index_2 less the source's C_Z) plus its own C_Z as index_2, and a kit cell keeps its index_2.
// A kit cell's index_2 entries below nesa's C_Z are reached by no net: they are written by extrapolation
// from the first two run loads, and C_Z with nothing outside is run instead.
struct ArcGrid {
  Grid start;                  // with the thirds of the last slew interval
  double own_capacitance = 0;  // C_Z, subtracted from index_2 in every run
  std::vector<double> below;   // shipped index_2 entries below C_Z, increasing
};
ArcGrid arc_grid(const CellSetup& setup, const std::string& output, double own_capacitance);

// The table with columns at the given loads below its first, on the straight line through its first two
// loads in each row
Table extend_below(const Table& table, const std::vector<double>& below);

// The capacitor outside an output in pin runs: its first index_2, or for a three-state output its grid
// source's first index_2 less the source's C_Z (the source's smallest external load)
double pin_run_load(const CellSetup& setup, const ArcGrid& grid);

// C_Z of a three-state output, pF: the charge into it over a swing of its tie divided by VDD, with the
// driver off, the largest over the states that disable it, rise and fall apart
struct OutputCapacitance {
  double rise = 0, fall = 0;
  double written() const;  // the larger, rounded as Liberty writes it
};
OutputCapacitance measure_output_capacitance(Runner& runner, const std::string& output, Progress& progress);

void to_json(nlohmann::json& j, const ArcUnit& unit);
void from_json(const nlohmann::json& j, ArcUnit& unit);

// Results of a unit, one list per StateRuns in its order
using ArcUnitResults = std::vector<std::vector<ToggleResult>>;

// Runs units and returns their results in the order given
using RunArcUnits = std::function<std::vector<ArcUnitResults>(const std::vector<ArcUnit>&)>;

// The capacitor placed outside the cell at index_2 (pF) in a run of the deck kind: index_2 less the
// output's own capacitance, and 0 for a disable run, which ties the output to VDD/2. Throws naming what
// when nothing is left.
double external_load(DeckKind kind, double index_2, double own_capacitance, const std::string& what);
double external_load(const ArcUnit& unit, double index_2);  // with the unit's kind, load offset and label

// The worker's part: each state's points in order, the state's estimates updated run by run
ArcUnitResults run_arc_unit(Runner& runner, const ArcUnit& unit);

// One output edge of a class at one point: the largest delay and the largest transition over the members,
// each on its own, and the energy of the member with the largest delay (the first of equal ones)
struct ClassEntry {
  double delay_ns = 0, transition_ns = 0, energy_pj = 0;
};
ClassEntry class_entry(const std::vector<const EdgeResult*>& members);

// One arc measured through units: screening by stack class, merging, then the grid and its refinement
// by when class. Units hold at most chunk_runs runs.
struct ArcOutcome {
  ArcMeasurement measurement;
  int states = 0, stack_classes = 0, classes = 0;
  long screen_runs = 0, grid_runs = 0;  // asked, cache hits included; grid_runs holds the refinement checks
  long entries = 0;                     // when classes x points of the final grid
};
ArcOutcome measure_arc(const CellSetup& setup, std::size_t arc_index, const ArcGrid& grid, const RunArcUnits& run,
                       const RunLimits& limits, long chunk_runs);

// The pin and leakage units of a cell; base_load_pf is the capacitor outside each output in pin runs
std::vector<PinMeasurement> measure_pins(Runner& runner, double base_load_pf, Progress& progress);
std::vector<LeakageState> measure_leakage(Runner& runner, Progress& progress);

}  // namespace nesa
