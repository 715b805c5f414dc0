# Plain ngspice decks for the own checks
import concurrent.futures
import math
import os
import pathlib
import re
import subprocess

VDD = 1.8
MAX_JOBS = 2
SUPPLY_NODES = {"VPWR": "vpwr", "VPB": "vpb", "VGND": "vgnd", "VNB": "vnb", "VDD": "vpwr", "VSS": "vgnd"}
TIME_UNITS = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10, "1us": 1e-6}
CAPACITANCE_UNITS = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}


class CheckError(Exception):
    pass


# bound and comparisons

def allowed(reference_ns):
    """5 % of the reference value or 2 ps, whichever is larger (ns)."""
    return max(0.05 * abs(reference_ns), 0.002)


def compare(value_ns, reference_ns):
    """Error of value against reference, its bound, and whether it holds (ns)."""
    error = value_ns - reference_ns
    bound = allowed(reference_ns)
    return error, bound, abs(error) <= bound


def slowest(results):
    """The (state, value) pair with the largest value."""
    if not results:
        raise CheckError("no state to pick the slowest from")
    return max(results, key=lambda pair: pair[1])


# Liberty expressions

EXPRESSION_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_\[\]\.]*)|([01])|([!'&*|+^()]))")


def _expression_tokens(text):
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = EXPRESSION_TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CheckError(f"unreadable Liberty expression {text!r} at {text[position:]!r}")
        name, constant, operator = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("constant", constant == "1"))
        else:
            tokens.append(("operator", operator))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return tokens


class Expression:
    """A Liberty boolean expression: ! and postfix ' first, then ^, then & * or space, then | +."""

    def __init__(self, text):
        self.text = text
        self.tokens = _expression_tokens(text.strip().strip('"'))
        self.position = 0
        if not self.tokens:
            raise CheckError(f"empty Liberty expression {text!r}")
        self.tree = self._or()
        if self.position != len(self.tokens):
            raise CheckError(f"unreadable Liberty expression {text!r}")

    def _peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self.position += 1
        return token

    def _or(self):
        terms = [self._and()]
        while self._peek() in (("operator", "|"), ("operator", "+")):
            self._take()
            terms.append(self._and())
        return ("or", terms) if len(terms) > 1 else terms[0]

    def _and(self):
        factors = [self._xor()]
        while True:
            kind, value = self._peek()
            if (kind, value) in (("operator", "&"), ("operator", "*")):
                self._take()
            elif not (kind in ("name", "constant") or (kind, value) in (("operator", "("), ("operator", "!"))):
                break
            factors.append(self._xor())
        return ("and", factors) if len(factors) > 1 else factors[0]

    def _xor(self):
        operands = [self._unary()]
        while self._peek() == ("operator", "^"):
            self._take()
            operands.append(self._unary())
        return ("xor", operands) if len(operands) > 1 else operands[0]

    def _unary(self):
        if self._peek() == ("operator", "!"):
            self._take()
            return ("not", self._unary())
        node = self._primary()
        while self._peek() == ("operator", "'"):
            self._take()
            node = ("not", node)
        return node

    def _primary(self):
        kind, value = self._take()
        if kind == "name":
            return ("pin", value)
        if kind == "constant":
            return ("constant", value)
        if (kind, value) == ("operator", "("):
            node = self._or()
            if self._take() != ("operator", ")"):
                raise CheckError(f"unbalanced parentheses in Liberty expression {self.text!r}")
            return node
        raise CheckError(f"unreadable Liberty expression {self.text!r}")

    def pins(self):
        found = []

        def visit(node):
            if node[0] == "pin":
                if node[1] not in found:
                    found.append(node[1])
            elif node[0] == "not":
                visit(node[1])
            elif node[0] in ("and", "or", "xor"):
                for child in node[1]:
                    visit(child)

        visit(self.tree)
        return found

    def evaluate(self, values):
        def value_of(node):
            kind = node[0]
            if kind == "pin":
                if node[1] not in values:
                    raise CheckError(f"pin {node[1]} of {self.text!r} has no value")
                return bool(values[node[1]])
            if kind == "constant":
                return node[1]
            if kind == "not":
                return not value_of(node[1])
            if kind == "and":
                return all(value_of(child) for child in node[1])
            if kind == "or":
                return any(value_of(child) for child in node[1])
            result = False
            for child in node[1]:
                result ^= value_of(child)
            return result

        return value_of(self.tree)


def evaluate(text, values):
    return Expression(text).evaluate(values)


def vectors(pins):
    """Every assignment of 0/1 to the pins, first pin slowest."""
    for number in range(2 ** len(pins)):
        yield {pin: (number >> (len(pins) - 1 - index)) & 1 for index, pin in enumerate(pins)}


def state_text(vector, pins):
    return " ".join(f"{pin}={vector[pin]}" for pin in pins)


# Liberty reading

LIBERTY_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+')


class Group:
    def __init__(self, kind, arguments):
        self.kind = kind
        self.arguments = arguments
        self.attributes = {}
        self.complex = {}
        self.groups = []

    @property
    def name(self):
        return self.arguments[0] if self.arguments else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]

    def child(self, kind, name):
        return next((group for group in self.groups if group.kind == kind and group.name == name), None)


def _unquote(token):
    return token[1:-1] if len(token) >= 2 and token[0] == '"' and token[-1] == '"' else token


def _strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return text.replace("\\\n", " ").replace("\\\r\n", " ")


def parse_liberty(text, origin="Liberty"):
    tokens = LIBERTY_TOKEN.findall(text)
    position = 0

    def fail(message):
        raise CheckError(f"{origin}: {message}")

    def parse_body(group):
        nonlocal position
        while position < len(tokens):
            token = tokens[position]
            if token == "}":
                position += 1
                return
            if token == ";":
                position += 1
                continue
            name = token
            position += 1
            if position >= len(tokens):
                fail(f"file ends after {name}")
            if tokens[position] == ":":
                position += 1
                value = []
                while position < len(tokens) and tokens[position] not in (";", "}"):
                    value.append(_unquote(tokens[position]))
                    position += 1
                group.attributes[name] = " ".join(value)
            elif tokens[position] == "(":
                position += 1
                arguments = []
                while position < len(tokens) and tokens[position] != ")":
                    if tokens[position] != ",":
                        arguments.append(_unquote(tokens[position]))
                    position += 1
                position += 1
                if position < len(tokens) and tokens[position] == "{":
                    position += 1
                    child = Group(name, arguments)
                    parse_body(child)
                    group.groups.append(child)
                else:
                    group.complex.setdefault(name, []).append(arguments)
            else:
                fail(f"unexpected {tokens[position]!r} after {name}")
        if group.kind != "root":
            fail(f"group {group.kind} ({group.name}) is not closed")

    root = Group("root", [])
    parse_body(root)
    return root


def _cell_block(text, name, origin):
    """Text of one cell group, found without parsing the rest of the library."""
    match = re.search(r'\bcell\s*\(\s*"?' + re.escape(name) + r'"?\s*\)\s*\{', text)
    if not match:
        return None
    depth = 0
    for brace in re.finditer(r'"(?:[^"\\]|\\.)*"|[{}]', text[match.end() - 1:]):
        if brace.group() == "{":
            depth += 1
        elif brace.group() == "}":
            depth -= 1
            if depth == 0:
                return text[match.start():match.end() - 1 + brace.end()]
    raise CheckError(f"{origin}: cell {name} is not closed")


class Library:
    def __init__(self, path, cells=None):
        self.path = str(path)
        try:
            text = _strip_comments(pathlib.Path(path).read_text())
        except OSError as error:
            raise CheckError(f"cannot read Liberty file {path}: {error.strerror}")

        # read the header alone, then the cells asked for or all of them
        first_cell = re.search(r"\bcell\s*\(", text)
        header_text = text[:first_cell.start()] if first_cell else text
        header = parse_liberty(header_text + "\n}", self.path)
        libraries = header.children("library")
        if len(libraries) != 1:
            raise CheckError(f"{path}: one library group expected")
        self.header = libraries[0]
        if cells is None:
            library = parse_liberty(text, self.path).children("library")[0]
            self.cells = {cell.name: cell for cell in library.children("cell")}
        else:
            self.cells = {}
            for name in cells:
                block = _cell_block(text, name, self.path)
                if block is not None:
                    self.cells[name] = parse_liberty(block, self.path).children("cell")[0]

        # units, and the supply the decks are written for
        self.time_unit = self._unit("time_unit", TIME_UNITS, "1ns")
        self.capacitance_unit = 1e-12
        load = self.header.complex.get("capacitive_load_unit")
        if load:
            if len(load[0]) != 2 or load[0][1].lower() not in CAPACITANCE_UNITS:
                raise CheckError(f"{path}: unknown capacitive_load_unit {load[0]}")
            self.capacitance_unit = numbers(load[0][0], self.path)[0] * CAPACITANCE_UNITS[load[0][1].lower()]
        if abs(self.number("nom_voltage", VDD) - VDD) > 1e-6:
            raise CheckError(f"{path}: nom_voltage is not the {VDD} V the decks are written for")

    def _unit(self, attribute, table, default):
        value = self.header.attributes.get(attribute, default).replace(" ", "")
        if value not in table:
            raise CheckError(f"{self.path}: unknown {attribute} {value}")
        return table[value]

    def number(self, attribute, default=None):
        value = self.header.attributes.get(attribute)
        if value is None:
            if default is None:
                raise CheckError(f"{self.path}: header has no {attribute}")
            return default
        try:
            return float(value)
        except ValueError:
            raise CheckError(f"{self.path}: {attribute} is {value!r}")

    def thresholds(self):
        return {
            "input_rise": self.number("input_threshold_pct_rise") / 100,
            "input_fall": self.number("input_threshold_pct_fall") / 100,
            "output_rise": self.number("output_threshold_pct_rise") / 100,
            "output_fall": self.number("output_threshold_pct_fall") / 100,
            "lower_rise": self.number("slew_lower_threshold_pct_rise") / 100,
            "upper_rise": self.number("slew_upper_threshold_pct_rise") / 100,
            "lower_fall": self.number("slew_lower_threshold_pct_fall") / 100,
            "upper_fall": self.number("slew_upper_threshold_pct_fall") / 100,
            "derate": self.number("slew_derate_from_library", 1.0),
        }

    def template(self, name):
        return self.header.child("lu_table_template", name)

    def driver_waveform(self, name):
        """The normalized_driver_waveform of that name (or the unnamed one)."""
        for group in self.header.children("normalized_driver_waveform"):
            if group.attributes.get("driver_waveform_name", "") == (name or ""):
                return read_table(group, self)
        return None


def numbers(text, origin):
    try:
        return [float(item) for item in text.replace("\\", " ").split(",") if item.strip()]
    except ValueError:
        raise CheckError(f"{origin}: unreadable numbers {text!r}")


class Table:
    def __init__(self, index_1, index_2, values):
        self.index_1 = index_1
        self.index_2 = index_2
        self.values = values

    def at(self, x, y):
        return interpolate(self.index_1, self.index_2, self.values, x, y)


def read_table(group, library):
    """The table with index_1 as the slew, whatever order its template gives the variables in."""
    origin = f"{library.path}: {group.kind} ({group.name})"
    template = library.template(group.name) if group.name else None

    def axis(key):
        for source in (group, template):
            if source is not None and key in source.complex:
                return numbers(",".join(source.complex[key][0]), origin)
        return []

    index_1, index_2 = axis("index_1"), axis("index_2")
    if "values" not in group.complex:
        raise CheckError(f"{origin}: no values")
    rows = [numbers(row, origin) for row in group.complex["values"][0]]

    # shape scalar and one-axis tables as n x 1
    if not index_1 and not index_2:
        index_1, index_2 = [0.0], [0.0]
    elif not index_2:
        rows = [[value] for row in rows for value in row]
        index_2 = [0.0]
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise CheckError(f"{origin}: values are not {len(index_1)} x {len(index_2)}")

    first = template.attributes.get("variable_1", "") if template is not None else ""
    if first.startswith("total_output") and len(index_2) > 1:
        rows = [list(column) for column in zip(*rows)]
        index_1, index_2 = index_2, index_1
    return Table(index_1, index_2, rows)


def _segment(axis, x):
    if len(axis) == 1:
        return 0, 0.0
    index = 0
    while index < len(axis) - 2 and x >= axis[index + 1]:
        index += 1
    return index, (x - axis[index]) / (axis[index + 1] - axis[index])


def interpolate(index_1, index_2, values, x, y):
    """Bilinear in both indices, extrapolated linearly past either end, as OpenSTA looks tables up."""
    row, fraction_1 = _segment(index_1, x)
    column, fraction_2 = _segment(index_2, y)
    next_row = min(row + 1, len(index_1) - 1)
    next_column = min(column + 1, len(index_2) - 1)
    low = values[row][column] + fraction_2 * (values[row][next_column] - values[row][column])
    high = values[next_row][column] + fraction_2 * (values[next_row][next_column] - values[next_row][column])
    return low + fraction_1 * (high - low)


# cells and timing groups

class Cell:
    def __init__(self, library, group):
        self.library = library
        self.group = group
        self.name = group.name
        self.pins = {pin.name: pin for pin in group.children("pin")}
        self.inputs = [name for name, pin in self.pins.items() if pin.attributes.get("direction") == "input"]

    def output(self, name):
        pin = self.pins.get(name)
        if pin is None or pin.attributes.get("direction") not in ("output", "inout"):
            raise CheckError(f"{self.library.path}: cell {self.name} has no output pin {name}")
        return pin

    def output_level(self, pin, vector):
        """0, 1 or None (high impedance) for the pin under the input vector."""
        three_state = pin.attributes.get("three_state")
        if three_state and evaluate(three_state, vector):
            return None
        function = pin.attributes.get("function")
        if not function:
            raise CheckError(f"{self.library.path}: {self.name} pin {pin.name} has no function")
        return int(evaluate(function, vector))

    def pin_capacitance(self, pin):
        if "capacitance" not in pin.attributes:
            raise CheckError(f"{self.library.path}: {self.name} pin {pin.name} has no capacitance")
        return float(pin.attributes["capacitance"]) * self.library.capacitance_unit

    def waveform(self, edge):
        name = self.group.attributes.get(f"driver_waveform_{edge}")
        table = self.library.driver_waveform(name)
        if table is None:
            raise CheckError(f"{self.library.path}: {self.name} names no normalized_driver_waveform {name or ''}")
        return table


def arc_states(cell, pin, related, timing_type, sense=None, when=None):
    """Input vectors before the related pin's edge whose edge makes the timing_type's change.

    Each entry is (vector before, related pin edge, output level before, output level after)."""
    states = []
    for vector in vectors(cell.inputs):
        after = dict(vector, **{related: 1 - vector[related]})
        edge = "rise" if after[related] else "fall"
        before_level, after_level = cell.output_level(pin, vector), cell.output_level(pin, after)
        if timing_type == "three_state_disable":
            wanted = before_level is not None and after_level is None
        elif timing_type == "three_state_enable":
            wanted = before_level is None and after_level is not None
        else:
            wanted = before_level is not None and after_level is not None and before_level != after_level

        # the sense names the related edge of an enable or disable, and the output's direction otherwise
        if timing_type == "combinational":
            rising = after_level == after[related]
        else:
            rising = edge == "rise"
        if sense == "positive_unate" and not rising or sense == "negative_unate" and rising:
            wanted = False
        if wanted and when and not evaluate(when, vector):
            wanted = False
        if wanted:
            states.append((vector, edge, before_level, after_level))
    return states


# netlists

def _subckt_blocks(text):
    blocks = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = words[1]
            blocks[current] = [line]
        elif current is not None:
            blocks[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return blocks


def extract_subckt(netlist, cell, folder):
    """Copy the cell's .subckt, and any it calls from the same file, into folder; return path and ports."""
    try:
        text = pathlib.Path(netlist).read_text()
    except OSError as error:
        raise CheckError(f"cannot read netlist {netlist}: {error.strerror}")
    blocks = _subckt_blocks(text)
    if cell not in blocks:
        raise CheckError(f"{netlist} holds no .subckt {cell}")

    # follow X cards to subcircuits of the same file
    wanted, pending = [], [cell]
    while pending:
        name = pending.pop()
        if name in wanted:
            continue
        wanted.append(name)
        for line in blocks[name][1:]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0] in "xX" and words[-1] in blocks:
                pending.append(words[-1])

    ports = [word for word in _continued(blocks[cell])[0].split()[2:] if "=" not in word]
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell}.spice"
    path.write_text(f"* {cell} from {netlist}\n" + "\n".join("\n".join(blocks[name]) for name in reversed(wanted)) + "\n")
    return path.resolve(), ports


def _continued(lines):
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def netlist_path(pattern, cell):
    return pattern.replace("{cell}", cell)


def port_nodes(ports, inputs, output, cell):
    """Deck node for every port of the .subckt."""
    nodes = []
    for port in ports:
        if port.upper() in SUPPLY_NODES:
            nodes.append(SUPPLY_NODES[port.upper()])
        elif port in inputs or port == output:
            nodes.append(node_name(port))
        else:
            raise CheckError(f"port {port} of {cell} is neither a supply, an input nor {output}")
    for pin in inputs + [output]:
        if pin not in ports:
            raise CheckError(f"the .subckt of {cell} has no port {pin}")
    return nodes


def node_name(pin):
    return "p_" + re.sub(r"[^A-Za-z0-9_]", "_", pin).lower()


# input edges and sources

def ramp_time(slew_ns, thresholds, edge):
    """0 to 100 % time of a straight ramp whose lower to upper threshold time is the slew."""
    span = thresholds[f"upper_{edge}"] - thresholds[f"lower_{edge}"]
    return slew_ns * thresholds["derate"] / span


def edge_points(start_ns, slew_ns, edge, thresholds, waveform=None):
    """(time ns, volts) of one input edge starting at start_ns."""
    if waveform is None:
        shape = [(0.0, 0.0), (ramp_time(slew_ns, thresholds, edge), 1.0)]
    else:
        # times at each normalised voltage, linear in the slew
        shape = []
        for column, level in enumerate(waveform.index_2):
            times = [[row[column]] for row in waveform.values]
            shape.append((interpolate(waveform.index_1, [0.0], times, slew_ns, 0.0), level))
        shape = [(time - shape[0][0], level) for time, level in shape]
        if any(later[0] <= earlier[0] for earlier, later in zip(shape, shape[1:])):
            raise CheckError(f"driver waveform times do not rise at slew {slew_ns} ns")
    return [(start_ns + time, VDD * (level if edge == "rise" else 1 - level)) for time, level in shape]


def pwl_text(points):
    if len(points) == 1:
        return f"{points[0][1]:.6g}"
    lines = ["pwl("] + [f"+ {time:.9g}n {value:.6g}" for time, value in points]
    return "\n".join(lines) + ")"


def pwl_source(name, node, points):
    return f"v{name} {node} 0 {pwl_text(points)}"


def supply_sources():
    return "\n".join([f"vvpwr vpwr 0 {VDD}", f"vvpb vpb 0 {VDD}", "vvgnd vgnd 0 0", "vvnb vnb 0 0"])


# templates, runs and measurements

def pdk_root():
    return os.environ.get("PDK_ROOT", "/opt/pdk")


def read_template(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise CheckError(f"missing deck template {path}: {error.strerror}")


def fill(template, values, origin="template"):
    text = template
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if left:
        raise CheckError(f"{origin}: placeholders left unfilled: {' '.join(left)}")
    return text


MEASURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)(?:\s.*)?$")
FAILED_LINE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([A-Za-z_][A-Za-z0-9_]*)\b.*failed!?\s*$", re.I)


def read_measures(log_text, names, origin):
    """The named measurement results of an ngspice log, in seconds or amperes."""
    found = {}
    failed = set()
    for line in log_text.splitlines():
        failure = FAILED_LINE.match(line)
        if failure:
            failed.add(failure.group(1).lower())
            continue
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            name, value = match.group(1).lower(), match.group(2)
            if value.lower().startswith("failed"):
                failed.add(name)
                continue
            try:
                number = float(value)
            except ValueError:
                raise CheckError(f"{origin}: cannot parse measurement line {line.strip()!r}")
            if not math.isfinite(number):
                raise CheckError(f"{origin}: measurement {name} is {value}")
            found[name] = number
    for name in names:
        if name in failed:
            raise CheckError(f"{origin}: measurement {name} failed")
        if name not in found:
            raise CheckError(f"{origin}: measurement {name} is missing")
    return found


def run_deck(path, log_path):
    """Run one deck in ngspice -b and return its log."""
    path = pathlib.Path(path).resolve()
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", str(path)], cwd=str(pathlib.Path(path).parent),
                                    stdout=log, stderr=subprocess.STDOUT)
        except OSError as error:
            raise CheckError(f"cannot start ngspice: {error.strerror}")
    text = pathlib.Path(log_path).read_text(errors="replace")
    if result.returncode != 0:
        raise CheckError(f"ngspice failed on {path} (exit {result.returncode}, log {log_path})")
    return text


def run_all(jobs, work, workers=MAX_JOBS):
    """Call work(job) for every job, at most two at a time; results in job order."""
    workers = max(1, min(workers, MAX_JOBS))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(work, job) for job in jobs]
        try:
            return [future.result() for future in futures]
        except BaseException:
            for future in futures:
                future.cancel()
            raise


def safe_name(text):
    return re.sub(r"[^A-Za-z0-9_.-]+", "_", text).strip("_")
