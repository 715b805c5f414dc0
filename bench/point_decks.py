#!/usr/bin/env python3
"""Point decks for the measurement-cost benchmark."""
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "cells" / "oai21_a.spice"
LIBERTY = ROOT / "lib" / "tt" / "oai21_a.lib"
VDD = 1.8

# Entries of the cell_rise and cell_fall tables of lib/tt/oai21_a.lib (index_1 slew in ns, index_2
# load in pF). B1 is taken in its "A1&A2" group (12 x 11 grid) and A1 in its only group (14 x 10 grid).
SAMPLE = [
    # pin, slew, load, side inputs held
    ("B1", 0.01, 0.0005, {"A1": 1, "A2": 1}),           # first / first
    ("B1", 0.2023925, 0.0063473, {"A1": 1, "A2": 1}),   # middle / middle
    ("B1", 1.5, 0.0805764, {"A1": 1, "A2": 1}),         # last / last
    ("B1", 1.5, 0.0005, {"A1": 1, "A2": 1}),            # last / first
    ("B1", 0.0531329, 0.0246739, {"A1": 1, "A2": 1}),   # third / ninth
    ("A1", 0.122474, 0.0148068, {"A2": 0, "B1": 1}),    # fifth / seventh
]


def fail(message):
    sys.exit(f"point_decks.py: {message}")


def header_value(text, name):
    match = re.search(rf"^\s*{name}\s*:\s*([-0-9.eE+]+)\s*;", text, re.MULTILINE)
    if not match:
        fail(f"{name} is not in the header of {LIBERTY}")
    return float(match.group(1))


def thresholds():
    text = LIBERTY.read_text()
    names = ["input_threshold_pct_rise", "input_threshold_pct_fall", "output_threshold_pct_rise",
             "output_threshold_pct_fall", "slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
             "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall", "slew_derate_from_library"]
    return {name: header_value(text, name) for name in names}


def section_lines(path, section, seen=()):
    """The .include and .param lines of one .lib section, nested .lib calls followed."""
    if (path, section) in seen:
        fail(f"{path} section {section} calls itself")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if not inside:
            inside = keyword == ".lib" and len(words) == 2 and words[1].lower() == section.lower()
            continue
        if keyword == ".endl":
            return lines
        if keyword in (".include", ".inc"):
            lines.append(f'.include "{(path.parent / words[1].strip(chr(34) + chr(39))).resolve()}"')
        elif keyword == ".lib" and len(words) == 3:
            nested = (path.parent / words[1].strip(chr(34) + chr(39))).resolve()
            lines += section_lines(nested, words[2], seen + ((path, section),))
        elif keyword == ".param":
            lines.append(line.strip())
        elif not keyword.startswith("*"):
            fail(f"{path} section {section}: cannot carry '{line.strip()}'")
    fail(f"{path} has no section {section} ended by .endl")


def ports():
    for line in NETLIST.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            return words[1], [word.lower() for word in words[2:]]
    fail(f"no .subckt in {NETLIST}")


def deck(title, models, cell, nodes, pin, slew, load, side, limits):
    derate = limits["slew_derate_from_library"]
    span = (limits["slew_upper_threshold_pct_rise"] - limits["slew_lower_threshold_pct_rise"]) / 100
    ramp = slew * derate / span
    edge = ramp + 30 * load + 0.5  # kOhm x pF is ns

    # The faster output edge is taken as 0.01 ns + 7 kOhm x load + 5 % of the slew, a rough fit to
    # the cell's own transitions, and the step limit is a twentieth of it.
    step = (0.01 + 7 * load + 0.05 * slew) / 20
    stop = 3 * edge
    pin = pin.lower()

    # toggle the input up (history), down and up
    points = [(0, 0), (ramp, VDD), (edge, VDD), (edge + ramp, 0), (2 * edge, 0), (2 * edge + ramp, VDD)]
    pwl = " ".join(f"{time:.6g}n {volt:g}" for time, volt in points)

    def level(pct):
        return f"{VDD * pct / 100:.6g}"

    fall_at, rise_at = f"{edge:.6g}n", f"{2 * edge:.6g}n"
    low_r, high_r = level(limits["slew_lower_threshold_pct_rise"]), level(limits["slew_upper_threshold_pct_rise"])
    low_f, high_f = level(limits["slew_lower_threshold_pct_fall"]), level(limits["slew_upper_threshold_pct_fall"])
    lines = [
        f"* {title}",
        models,
        f'.include "{NETLIST}"',
        ".temp 25",
        "",
        "* supplies",
        f"Vvpwr vpwr 0 {VDD}",
        f"Vvpb vpb 0 {VDD}",
        "Vvgnd vgnd 0 0",
        "Vvnb vnb 0 0",
        "",
        "* inputs",
        *[f"V{name.lower()} {name.lower()} 0 {VDD * value:g}" for name, value in side.items()],
        f"V{pin} {pin} 0 pwl({pwl})",
        "",
        f"Xdut {' '.join(nodes)} {cell}",
        f"Cload y 0 {load:g}p",
        "",
        "* output rise after the input fall, output fall after the second input rise",
        f".meas tran cell_rise trig v({pin}) val={level(limits['input_threshold_pct_fall'])} td={fall_at} fall=1"
        f" targ v(y) val={level(limits['output_threshold_pct_rise'])} td={fall_at} rise=1",
        f".meas tran rise_span trig v(y) val={low_r} td={fall_at} rise=1 targ v(y) val={high_r} td={fall_at} rise=1",
        f".meas tran rise_transition param='rise_span/{derate:g}'",
        f".meas tran cell_fall trig v({pin}) val={level(limits['input_threshold_pct_rise'])} td={rise_at} rise=1"
        f" targ v(y) val={level(limits['output_threshold_pct_fall'])} td={rise_at} fall=1",
        f".meas tran fall_span trig v(y) val={high_f} td={rise_at} fall=1 targ v(y) val={low_f} td={rise_at} fall=1",
        f".meas tran fall_transition param='fall_span/{derate:g}'",
        "",
        ".options method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 chgtol=1e-14 trtol=7",
        f".tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
        "",
        "* Batch mode runs this block before the .tran, so the setting holds for the run. A tran command",
        "* in the block would be run a second time by batch mode.",
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("lib", "files"):
        sys.exit("usage: point_decks.py lib|files FOLDER")
    mode, folder = sys.argv[1], Path(sys.argv[2])
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    combined = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    kit_lib = combined / "sky130.lib.spice"
    if not kit_lib.is_file():
        fail(f"{kit_lib} is missing")

    # choose the model lines
    if mode == "lib":
        models = f'.lib "{kit_lib}" tt'
    else:
        models = "\n".join(section_lines(kit_lib, "tt"))

    # The kit's spinit must be read before the deck (ngbehavior=hsa changes how instances are read),
    # so it goes beside the decks as .spiceinit, as the kit tells.
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(combined / "spinit", folder / ".spiceinit")

    # write one deck per entry
    cell, nodes = ports()
    limits = thresholds()
    for number, (pin, slew, load, side) in enumerate(SAMPLE, 1):
        state = " ".join(f"{name}={value}" for name, value in side.items())
        title = f"{cell} {pin} to Y, {state}, slew {slew:g} ns, load {load:g} pF"
        path = folder / f"{number:02d}_{pin}_{slew:g}_{load:g}.sp"
        path.write_text(deck(title, models, cell, nodes, pin, slew, load, side, limits))
    print(f"point_decks: {len(SAMPLE)} decks in {folder} (models: {mode})")


if __name__ == "__main__":
    main()
