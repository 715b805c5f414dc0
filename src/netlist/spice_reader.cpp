// SPICE netlist reader
#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <optional>
#include <set>
#include <sstream>

#include <fmt/format.h>

#include "netlist/model_bins.h"
#include "netlist/netlist.h"
#include "netlist/spice_text.h"

namespace nesa {

double parse_spice_number(const std::string& token) {
  std::size_t i = 0;
  const std::size_t size = token.size();
  auto digit = [&](std::size_t at) { return at < size && std::isdigit(static_cast<unsigned char>(token[at])); };

  // mantissa
  std::string mantissa;
  if (i < size && (token[i] == '+' || token[i] == '-')) mantissa += token[i++];
  int digits = 0;
  while (digit(i)) mantissa += token[i++], ++digits;
  if (i < size && token[i] == '.') {
    mantissa += token[i++];
    while (digit(i)) mantissa += token[i++], ++digits;
  }
  if (digits == 0) throw NetlistError("not a number: '" + token + "'");

  // exponent
  long exponent = 0;
  if (i < size && (token[i] == 'e' || token[i] == 'E')) {
    std::size_t at = i + 1;
    bool negative = false;
    if (at < size && (token[at] == '+' || token[at] == '-')) negative = token[at++] == '-';
    if (!digit(at)) throw NetlistError("not a number: '" + token + "' (exponent without digits)");
    std::size_t start = at;
    while (digit(at)) ++at;
    if (at - start > 4) throw NetlistError("not a number: '" + token + "' (exponent out of range)");
    exponent = std::stol(token.substr(start, at - start));
    if (negative) exponent = -exponent;
    i = at;
  }

  // scale suffix; letters after it are ignored (10uF)
  std::string rest = to_lower(token.substr(i));
  double factor = 1;
  if (rest.rfind("meg", 0) == 0) {
    exponent += 6;
  } else if (rest.rfind("mil", 0) == 0) {
    factor = 25.4e-6;
  } else if (!rest.empty()) {
    switch (rest[0]) {
      case 't': exponent += 12; break;
      case 'g': exponent += 9; break;
      case 'k': exponent += 3; break;
      case 'm': exponent -= 3; break;
      case 'u': exponent -= 6; break;
      case 'n': exponent -= 9; break;
      case 'p': exponent -= 12; break;
      case 'f': exponent -= 15; break;
      default: break;
    }
  }
  for (char c : rest)
    if (!std::isalpha(static_cast<unsigned char>(c))) throw NetlistError("not a number: '" + token + "'");

  // fold the suffix into the exponent so that 650000u reads as exactly 0.65
  std::string text = mantissa + "e" + std::to_string(exponent);
  double value = std::strtod(text.c_str(), nullptr) * factor;
  if (!std::isfinite(value)) throw NetlistError("not a number: '" + token + "' (out of range)");
  return value;
}

namespace {

struct Card {
  std::vector<std::string> tokens;
  int line = 0;
};

struct Definition {
  std::string name;
  std::vector<std::string> ports;
  std::vector<std::pair<std::string, std::string>> params;  // defaults, lower-case key
  std::vector<Card> cards;
  int line = 0;
  int end_line = 0;
};

struct File {
  std::string origin;
  std::vector<std::string> lines;
  std::vector<Definition> definitions;
};

std::string at_line(const std::string& origin, int line) { return origin + ":" + std::to_string(line) + ": "; }

bool is_parameter(const std::string& token) { return token.find('=') != std::string::npos; }

// Split a file into logical cards and .subckt definitions
File scan(const std::string& text, const std::string& origin) {
  File file;
  file.origin = origin;
  std::istringstream in(text);
  std::string line;
  while (std::getline(in, line)) {
    if (!line.empty() && line.back() == '\r') line.pop_back();
    file.lines.push_back(line);
  }

  // join '+' lines onto their card
  std::vector<Card> cards;
  for (std::size_t index = 0; index < file.lines.size(); ++index) {
    int number = static_cast<int>(index) + 1;
    std::string body = strip_line_comment(file.lines[index]);
    std::size_t first = body.find_first_not_of(" \t");
    if (first == std::string::npos || body[first] == '*') continue;
    if (body[first] == '+') {
      if (cards.empty()) throw NetlistError(at_line(origin, number) + "continuation line with no card before it");
      for (std::string& token : split_tokens(body.substr(first + 1))) cards.back().tokens.push_back(token);
      continue;
    }
    cards.push_back({split_tokens(body), number});
  }

  // group cards by .subckt
  int open = -1;
  for (Card& card : cards) {
    std::string keyword = to_lower(card.tokens[0]);
    const std::string here = at_line(origin, card.line);

    if (keyword == ".subckt") {
      if (open >= 0)
        throw NetlistError(here + ".subckt inside .subckt " + file.definitions[open].name + " (line " +
                           std::to_string(file.definitions[open].line) + "), which has no .ends");
      if (card.tokens.size() < 2) throw NetlistError(here + ".subckt without a name");
      Definition definition;
      definition.name = card.tokens[1];
      definition.line = card.line;
      for (std::size_t i = 2; i < card.tokens.size(); ++i) {
        const std::string& token = card.tokens[i];
        if (equal_nocase(token, "params:")) continue;
        if (is_parameter(token)) {
          std::size_t equals = token.find('=');
          if (equals == 0 || equals + 1 == token.size() || token.find('=', equals + 1) != std::string::npos)
            throw NetlistError(here + "cannot parse parameter '" + token + "'");
          definition.params.emplace_back(to_lower(token.substr(0, equals)), token.substr(equals + 1));
          continue;
        }
        if (!definition.params.empty())
          throw NetlistError(here + "port " + token + " after the parameters of .subckt " + definition.name);
        for (const std::string& port : definition.ports)
          if (equal_nocase(port, token)) throw NetlistError(here + "port " + token + " listed twice");
        definition.ports.push_back(token);
      }
      for (const Definition& other : file.definitions)
        if (equal_nocase(other.name, definition.name))
          throw NetlistError(here + ".subckt " + definition.name + " is defined twice (first at line " +
                             std::to_string(other.line) + ")");
      file.definitions.push_back(definition);
      open = static_cast<int>(file.definitions.size()) - 1;
      continue;
    }

    if (keyword == ".ends") {
      if (open < 0) throw NetlistError(here + ".ends with no .subckt open");
      Definition& definition = file.definitions[open];
      if (card.tokens.size() > 1 && !equal_nocase(card.tokens[1], definition.name))
        throw NetlistError(here + ".ends " + card.tokens[1] + " closes .subckt " + definition.name);
      definition.end_line = card.line;
      open = -1;
      continue;
    }

    if (open >= 0) {
      if (keyword[0] == '.')
        throw NetlistError(here + "control card " + card.tokens[0] + " inside .subckt " +
                           file.definitions[open].name + " is not read");
      file.definitions[open].cards.push_back(card);
      continue;
    }

    if (keyword == ".end" || keyword == ".title") continue;
    throw NetlistError(here + "card " + card.tokens[0] + " outside any .subckt");
  }

  if (open >= 0) {
    const Definition& definition = file.definitions[open];
    int last = std::max<int>(1, static_cast<int>(file.lines.size()));
    throw NetlistError(at_line(origin, last) + "end of file inside .subckt " + definition.name + " (line " +
                       std::to_string(definition.line) + "): no .ends, the netlist is truncated");
  }
  return file;
}

using Scope = std::map<std::string, double>;

bool is_identifier(const std::string& text) {
  if (text.empty() || !(std::isalpha(static_cast<unsigned char>(text[0])) || text[0] == '_')) return false;
  return std::all_of(text.begin(), text.end(),
                     [](char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; });
}

// A number, or the name of a parameter in scope, optionally in braces or quotes
double evaluate(const std::string& raw, const Scope& scope, const std::string& here, const std::string& what) {
  std::string text = raw;
  if (text.size() >= 2 && ((text.front() == '{' && text.back() == '}') || (text.front() == '\'' && text.back() == '\'')))
    text = text.substr(1, text.size() - 2);
  if (is_identifier(text)) {
    auto found = scope.find(to_lower(text));
    if (found != scope.end()) return found->second;
  }
  try {
    return parse_spice_number(text);
  } catch (const NetlistError& error) {
    throw NetlistError(here + "cannot evaluate " + what + "=" + raw + " (" + error.what() + ")");
  }
}

struct Expansion {
  const File& file;
  std::vector<Device> devices;
  std::vector<int> used;  // definitions in first-call order
  std::vector<int> open;  // call stack
  std::set<std::string> device_names;

  void expand(int index, const std::string& prefix, const std::map<std::string, std::string>& ports,
              const Scope& scope, double multiplier);
  void add_transistor(const Card& card, Channel channel, const std::string& model,
                      const std::vector<std::string>& nodes, const std::vector<std::pair<std::string, std::string>>& params,
                      const std::string& prefix, const Scope& scope, double multiplier,
                      const std::function<std::string(const std::string&)>& net);
};

// Channel of a kit device model by its name, or none for any other model
std::optional<Channel> kit_channel(const std::string& lower_model) {
  for (const char* prefix : {"sky130_fd_pr__nfet_", "sky130_fd_pr__special_nfet_"})
    if (lower_model.rfind(prefix, 0) == 0) return Channel::N;
  for (const char* prefix : {"sky130_fd_pr__pfet_", "sky130_fd_pr__special_pfet_"})
    if (lower_model.rfind(prefix, 0) == 0) return Channel::P;
  return std::nullopt;
}

void check_size(const Device& device, const std::string& here) {
  const ModelFamily* family = nullptr;
  try {
    family = &model_family(device.model);
  } catch (const NetlistError& error) {
    throw NetlistError(here + device.name + ": " + error.what());
  }

  // the simulator bins on total width, or on width per finger in HSPICE compatibility, so both must fit
  std::vector<double> widths{device.w_um};
  if (device.nf > 1) widths.push_back(device.w_um / device.nf);
  for (double width : widths) {
    bool fits = std::any_of(family->bins.begin(), family->bins.end(),
                            [&](const SizeBin& bin) { return fits_bin(bin, width, device.l_um); });
    if (fits) continue;

    double w_low = family->bins[0].w_min, w_high = family->bins[0].w_max;
    double l_low = family->bins[0].l_min, l_high = family->bins[0].l_max;
    for (const SizeBin& bin : family->bins) {
      w_low = std::min(w_low, bin.w_min), w_high = std::max(w_high, bin.w_max);
      l_low = std::min(l_low, bin.l_min), l_high = std::max(l_high, bin.l_max);
    }
    std::string size = fmt::format("W {:g} µm, L {:g} µm", width, device.l_um);
    if (width != device.w_um) size = fmt::format("W {:g} µm per finger (nf={}), L {:g} µm", width, device.nf, device.l_um);
    throw NetlistError(here + device.name + " (" + device.model + ") " + size + " lies in no size bin of " +
                       family->base_model +
                       fmt::format(" (W {:g} to {:g} µm, L {:g} to {:g} µm, read from {})", w_low * 1e6,
                                   w_high * 1e6, l_low * 1e6, l_high * 1e6, family->file));
  }
}

void Expansion::add_transistor(const Card& card, Channel channel, const std::string& model,
                               const std::vector<std::string>& nodes,
                               const std::vector<std::pair<std::string, std::string>>& params, const std::string& prefix,
                               const Scope& scope, double multiplier,
                               const std::function<std::string(const std::string&)>& net) {
  const std::string here = at_line(file.origin, card.line);
  const std::string& name = card.tokens[0];
  if (nodes.size() != 4)
    throw NetlistError(here + name + " has " + std::to_string(nodes.size()) + " nodes; a transistor needs D G S B");

  Device device;
  device.name = prefix + name;
  device.channel = channel;
  device.model = model;
  device.drain = net(nodes[0]);
  device.gate = net(nodes[1]);
  device.source = net(nodes[2]);
  device.bulk = net(nodes[3]);
  device.line = card.line;

  // sizes as written are micrometres
  bool has_w = false, has_l = false;
  double nf = 1, m = 1;
  for (const auto& [key, value] : params) {
    if (key == "w") device.w_um = evaluate(value, scope, here, key), has_w = true;
    if (key == "l") device.l_um = evaluate(value, scope, here, key), has_l = true;
    if (key == "nf") nf = evaluate(value, scope, here, key);
    if (key == "m") m = evaluate(value, scope, here, key);
  }
  if (!has_w || !has_l) throw NetlistError(here + name + " gives no " + (has_w ? "l" : "w"));
  if (device.w_um <= 0 || device.l_um <= 0) throw NetlistError(here + name + " has a size that is not positive");
  if (nf < 1 || std::fabs(nf - std::round(nf)) > 1e-9)
    throw NetlistError(here + name + fmt::format(" has nf={:g}; nf must be a whole number of fingers", nf));
  if (m <= 0) throw NetlistError(here + name + fmt::format(" has m={:g}; m must be positive", m));
  device.nf = static_cast<int>(std::round(nf));
  device.m = m * multiplier;

  if (!device_names.insert(to_lower(device.name)).second)
    throw NetlistError(here + "device name " + device.name + " is used twice");
  check_size(device, here);
  devices.push_back(device);
}

void Expansion::expand(int index, const std::string& prefix, const std::map<std::string, std::string>& ports,
                       const Scope& scope, double multiplier) {
  const Definition& definition = file.definitions[index];
  open.push_back(index);
  if (std::find(used.begin(), used.end(), index) == used.end()) used.push_back(index);

  // ports map to the caller's nets; inner nets take the instance path and their first spelling
  std::map<std::string, std::string> inner;
  auto net = [&](const std::string& node) -> std::string {
    std::string key = to_lower(node);
    auto port = ports.find(key);
    if (port != ports.end()) return port->second;
    if (node == "0")
      throw NetlistError(file.origin + ": .subckt " + definition.name + " uses the global node 0; connect a ground port");
    auto known = inner.find(key);
    if (known != inner.end()) return known->second;
    return inner.emplace(key, prefix + node).first->second;
  };

  for (const Card& card : definition.cards) {
    const std::string here = at_line(file.origin, card.line);
    const std::string& name = card.tokens[0];
    char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(name[0])));
    if (kind != 'x' && kind != 'm')
      throw NetlistError(here + "element " + name + " in .subckt " + definition.name +
                         " is not a transistor; only X and M cards of sky130_fd_pr__nfet_*, pfet_*, special_nfet_* "
                         "and special_pfet_* are read");

    // split nodes and model from key=value parameters
    std::vector<std::string> positional;
    std::vector<std::pair<std::string, std::string>> params;
    for (std::size_t i = 1; i < card.tokens.size(); ++i) {
      const std::string& token = card.tokens[i];
      if (is_parameter(token)) {
        std::size_t equals = token.find('=');
        if (equals == 0 || equals + 1 == token.size() || token.find('=', equals + 1) != std::string::npos)
          throw NetlistError(here + "cannot parse parameter '" + token + "' of " + name);
        params.emplace_back(to_lower(token.substr(0, equals)), token.substr(equals + 1));
      } else if (!params.empty()) {
        throw NetlistError(here + "cannot parse " + name + ": '" + token + "' after its parameters");
      } else {
        positional.push_back(token);
      }
    }
    if (positional.size() < 2) throw NetlistError(here + "cannot parse " + name + ": no nodes or no model");
    std::string model = positional.back();
    positional.pop_back();

    // transistor of the kit
    std::string lower_model = to_lower(model);
    std::optional<Channel> channel = kit_channel(lower_model);
    if (channel) {
      add_transistor(card, *channel, lower_model, positional, params, prefix, scope, multiplier, net);
      continue;
    }

    // instance of another .subckt of the file
    int callee = -1;
    for (std::size_t i = 0; i < file.definitions.size(); ++i)
      if (equal_nocase(file.definitions[i].name, model)) callee = static_cast<int>(i);
    if (kind != 'x' || callee < 0)
      throw NetlistError(here + "element " + name + ": model " + model +
                         " is neither a sky130_fd_pr__nfet_*/pfet_*/special_nfet_*/special_pfet_* device nor a "
                         ".subckt of this file");
    if (std::find(open.begin(), open.end(), callee) != open.end())
      throw NetlistError(here + name + " calls .subckt " + model + " recursively");
    const Definition& called = file.definitions[callee];
    if (called.ports.size() != positional.size())
      throw NetlistError(here + name + fmt::format(" connects {} nodes to .subckt {}, which has {} ports",
                                                   positional.size(), called.name, called.ports.size()));

    std::map<std::string, std::string> mapped;
    for (std::size_t i = 0; i < positional.size(); ++i) mapped[to_lower(called.ports[i])] = net(positional[i]);

    // callee defaults, then the instance's own values
    Scope inner_scope;
    const std::string called_here = at_line(file.origin, called.line);
    for (const auto& [key, value] : called.params) inner_scope[key] = evaluate(value, Scope{}, called_here, key);
    double instance_multiplier = 1;
    for (const auto& [key, value] : params) {
      double number = evaluate(value, scope, here, key);
      if (key == "m")
        instance_multiplier = number;
      else
        inner_scope[key] = number;
    }
    if (instance_multiplier <= 0) throw NetlistError(here + name + " has an m that is not positive");
    expand(callee, prefix + name + ".", mapped, inner_scope, multiplier * instance_multiplier);
  }
  open.pop_back();
}

std::string definition_text(const File& file, const Definition& definition) {
  std::string text;
  for (int line = definition.line; line <= definition.end_line; ++line) text += file.lines[line - 1] + "\n";
  return text;
}

}  // namespace

Subckt parse_subckt(const std::string& text, const std::string& origin, const std::string& cell) {
  File file = scan(text, origin);
  int last = std::max<int>(1, static_cast<int>(file.lines.size()));
  if (file.definitions.empty()) throw NetlistError(at_line(origin, last) + "no .subckt in the file (empty netlist)");

  // pick the cell
  int index = -1;
  if (cell.empty()) {
    if (file.definitions.size() > 1) {
      std::string names;
      for (std::size_t i = 0; i < file.definitions.size() && i < 5; ++i)
        names += (i ? ", " : "") + file.definitions[i].name;
      if (file.definitions.size() > 5) names += ", ...";
      throw NetlistError(origin + fmt::format(" holds {} .subckt definitions ({}); name the cell with --cell",
                                              file.definitions.size(), names));
    }
    index = 0;
  } else {
    for (std::size_t i = 0; i < file.definitions.size(); ++i)
      if (equal_nocase(file.definitions[i].name, cell)) index = static_cast<int>(i);
    if (index < 0) throw NetlistError("no .subckt " + cell + " in " + origin);
  }
  const Definition& top = file.definitions[index];

  Scope scope;
  const std::string here = at_line(origin, top.line);
  for (const auto& [key, value] : top.params) scope[key] = evaluate(value, Scope{}, here, key);

  std::map<std::string, std::string> ports;
  for (const std::string& port : top.ports) ports[to_lower(port)] = port;

  Expansion expansion{file, {}, {}, {}, {}};
  expansion.expand(index, "", ports, scope, 1);
  if (expansion.devices.empty()) throw NetlistError(here + ".subckt " + top.name + " holds no transistor");

  Subckt result;
  result.name = top.name;
  result.path = origin;
  result.ports = top.ports;
  result.devices = std::move(expansion.devices);
  for (int used : expansion.used) result.text += definition_text(file, file.definitions[used]);
  return result;
}

Subckt read_subckt(const std::string& path, const std::string& cell) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw NetlistError("cannot read netlist " + path);
  std::ostringstream text;
  text << in.rdbuf();
  return parse_subckt(text.str(), path, cell);
}

}  // namespace nesa
