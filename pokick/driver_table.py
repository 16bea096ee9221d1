# Driver comparison table

import argparse
import json
import os
import re
import sys
from pathlib import Path

from pokick import compare, drivers, liberty

KIT_CELL = "sg13g2_buf_16"
KIT_LIBRARIES = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p50V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p35V_125C.lib",
}
SUPPLY = {"tt": 1.5, "ss": 1.35}
CORNERS = ("tt", "ss")
BOOT15_CORNERS = ("tt", "ss", "ff")
DRIVERS = ("bsdrv_4", "buf_4")
CELLS = ("bsdrv_4", "bsconv_4", "bsee_4", "buf_4", "buf_16")
BOOTSTRAPPED = drivers.BOOTSTRAPPED
BENCH_FIGURES = ("rise_ns", "fall_ns", "cap_rise_ns", "cap_fall_ns", "power_uw", "energy_pj", "pdp_fj")

# The bench's load, its input edge and its frequency. The kit's cell is read at the
# edge's 0.1 ns, and the project's Liberty at its 20% to 80% time
LOAD_PF = 1.0
SLEW_NS = 0.1
BENCH_SLEW_NS = 0.06
FREQUENCY_MHZ = 10.0

# Netlists of the boost comparison: the run's own folder, and its schematic twin
NETLISTS = (("extracted, with CJP and CJN", "extracted"), ("schematic, no pocket junctions", "schematic"))

# The letter's Fig. 3(e), at 0.4 V into 2.5 pF, for the drivers of its Fig. 1(a), Fig. 1(b) and Fig. 2.
# No test reads these figures, so check a change against the row of Fig. 3(e) that each one copies.
LETTER = [
    ("Device count", "12", "16", "12"),
    ("Input capacitance (fF)", "2.5", "3.4", "2.5"),
    ("Positive boost (mV)", "270", "337", "350"),  # positive delta V_BOOST
    ("Negative boost (mV)", "-270", "-317", "-325"),  # negative delta V_BOOST
    ("Rise delay (ns)", "13.2", "11.5", "11.0"),  # t_p for the output rising
    ("Fall delay (ns)", "16.1", "12.5", "11.3"),  # t_p for the output falling
    ("Power (nW)", "4.45", "2.88", "2.44"),  # power consumption
    ("Power-delay product (aJ)", "71.7", "35.9", "27.6"),
]


class TableError(Exception):
    pass


def read_post_log(path):
    """The 'name = number' figures that the bench's post script printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    figures = {}
    for line in lines:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            figures[match[1]] = float(match[2])
        except ValueError:
            raise TableError(f"{path}: not a number: {line!r}") from None
    return figures


def need(figures, name, where):
    if name not in figures:
        raise TableError(f"{where}: no figure {name}")
    return figures[name]


def kit_figures(corner):
    path = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_LIBRARIES[corner]
    cell = liberty.read(path).one("cell", KIT_CELL)
    output = output_pin(cell, path)
    timing, power = output.one("timing"), output.one("internal_power")

    def value(group, kind):
        return compare.interpolate(liberty.read_table(group.one(kind)), SLEW_NS, LOAD_PF)

    rise, fall = value(timing, "cell_rise"), value(timing, "cell_fall")
    energy = value(power, "rise_power") + value(power, "fall_power") + LOAD_PF * SUPPLY[corner] ** 2
    watts = energy * FREQUENCY_MHZ
    return {"rise_ns": rise, "fall_ns": fall, "power_uw": watts, "energy_pj": energy,
            "pdp_fj": watts * max(rise, fall), "area": float(cell.attribute("area")),
            "input_ff": input_capacitance(cell)}


def input_capacitance(cell):
    """The larger of a one-input cell's rise and fall capacitance, in fF."""
    inputs = [pin for pin in cell.find("pin") if pin.attribute("direction") == "input"]
    if len(inputs) != 1:
        raise TableError(f"{cell.names[0]}: {len(inputs)} inputs, not one")
    pin = inputs[0]
    values = [pin.attribute(key) for key in ("capacitance", "rise_capacitance", "fall_capacitance")]
    try:
        return max(float(value) for value in values if value is not None) * 1e3
    except ValueError:
        raise TableError(f"{cell.names[0]}: a capacitance is not a number") from None


def output_pin(cell, where):
    """The one output pin of a cell."""
    outputs = [pin for pin in cell.find("pin") if pin.attribute("direction") == "output"]
    if len(outputs) != 1:
        raise TableError(f"{where}: {cell.names[0]} has {len(outputs)} outputs, not one")
    return outputs[0]


def library_cell(path, name):
    cells = [cell for cell in liberty.read(path).find("cell") if cell.names[0] == name]
    if len(cells) != 1:
        raise TableError(f"{path}: {len(cells)} cells named {name}")
    return cells[0]


# Baselines of the second simulation

def read_baselines(path):
    """The baselines' run, its cells' areas and input gates, and each baseline's figures at tt and ss."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: not JSON: {error}") from None
    for key in ("run", "simulation", "cells", "baselines"):
        if key not in data:
            raise TableError(f"{path}: no {key!r}")
    for cell in CELLS:
        found = data["cells"].get(cell)
        if not found or not all(key in found for key in ("area_um2", "area_from", "input_gate_um2")):
            raise TableError(f"{path}: no area and input gate of {cell}")
    for label, baseline in data["baselines"].items():
        for corner in CORNERS:
            figures = baseline.get("figures", {}).get(corner, {})
            missing = [name for name in BENCH_FIGURES if name not in figures]
            if missing:
                raise TableError(f"{path}: {label} has no {', '.join(missing)} at {corner}")
    return data


def bench_line(name, corner, figures, boost, area, gate, input_ff):
    return [name, corner] + [f"{figures[key]:.3f}" for key in BENCH_FIGURES[:4]] + [
        f"{figures['power_uw']:.2f}", f"{figures['energy_pj']:.3f}", f"{figures['pdp_fj']:.2f}", boost,
        f"{area:.1f}", gate, input_ff]


def comparison_rows(folder, baselines, lib_folder):
    """Every driver of the bench and every baseline of the second simulation, at tt and ss."""
    table = []
    for corner in CORNERS:
        log = Path(folder) / corner / "post.log"
        figures = read_post_log(log)
        for cell in CELLS:
            found = {key: need(figures, f"{cell}_{key}", log) for key in BENCH_FIGURES}
            boost = ""
            if cell in BOOTSTRAPPED:
                boost = f"-{need(figures, f'{cell}_boost_neg_mv', log):.0f} / +{need(figures, f'{cell}_boost_pos_mv', log):.0f}"
            areas = baselines["cells"][cell]
            input_ff = ""
            if areas["area_from"] == "drawn":
                path = Path(lib_folder) / f"boot15_{corner}.lib"
                input_ff = f"{input_capacitance(library_cell(path, cell)):.1f}"
            table.append(bench_line(cell, corner, found, boost, areas["area_um2"], f"{areas['input_gate_um2']:.2f}",
                                    input_ff))
        for label, baseline in baselines["baselines"].items():
            table.append(bench_line(f"{label} (second simulation)", corner, baseline["figures"][corner], "",
                                    baseline["area_um2"], f"{baseline['input_gate_um2']:.2f}", ""))
        kit = kit_figures(corner)
        table.append([f"{KIT_CELL} (kit, context)", corner, f"{kit['rise_ns']:.3f}", f"{kit['fall_ns']:.3f}", "", "",
                      f"{kit['power_uw']:.2f}", f"{kit['energy_pj']:.3f}", f"{kit['pdp_fj']:.2f}", "",
                      f"{kit['area']:.1f}", "", f"{kit['input_ff']:.1f}"])
    return table


def area_notes(baselines):
    """How each area was found, a sentence a cell or a baseline."""
    notes = [f"{cell}: {baselines['cells'][cell]['area_from']}." for cell in CELLS
             if baselines["cells"][cell]["area_from"] != "drawn"]
    notes += [f"{label}: {baseline['rule']}; {baseline['area_from']}." for label, baseline in
              baselines["baselines"].items()]
    return notes


def liberty_rows(folder, lib_folder):
    """Each cell's first and settled bench edges beside its boot15 Liberty at the bench's edge and rcload's 1 pF."""
    table = []
    for corner in BOOT15_CORNERS:
        log = Path(folder) / corner / "post.log"
        figures = read_post_log(log)
        path = Path(lib_folder) / f"boot15_{corner}.lib"
        for cell in DRIVERS:
            arc = output_pin(library_cell(path, cell), path).one("timing")
            row = [cell, corner]
            for edge in ("rise", "fall"):
                first = f"{need(figures, f'{cell}_first_{edge}_ns', log):.3f}" if cell != "buf_4" else ""
                delays = liberty.read_table(arc.one(f"cell_{edge}"))
                settled = need(figures, f"{cell}_{edge}_ns", log)
                row += [first, f"{settled:.3f}", f"{compare.interpolate(delays, BENCH_SLEW_NS, LOAD_PF):.3f}"]
            table.append(row)
    return table


def hold_rows(folder, cells=("bsdrv_4",)):
    """Each bootstrapped driver's hold, held levels, peaks, forward bias and k at each corner of the run."""
    table = []
    for corner in BOOT15_CORNERS:
        log = Path(folder) / corner / "post.log"
        figures = read_post_log(log)
        for cell in cells:
            keys = ("droop_mv_per_us", "held_p_mv", "held_n_mv", "nn_peak_v", "pp_peak_v", "forward_bias_v", "p_k",
                    "n_k")
            droop, held_p, held_n, high, low, forward, p_k, n_k = (need(figures, f"{cell}_{key}", log) for key in keys)
            table.append([cell, corner, f"{droop:.2f}", f"{held_p:.0f}", f"{held_n:.0f}", f"{high:.3f}", f"{low:.3f}",
                          f"{forward:.3f}", f"{p_k:.3f}", f"{n_k:.3f}"])
    return table


def held_ratio_rows(folder):
    """bsdrv_4's held levels over bsconv_4's at the end of each hold, at tt and ss."""
    table = []
    for corner in CORNERS:
        log = Path(folder) / corner / "post.log"
        figures = read_post_log(log)
        table.append([corner] + [f"{need(figures, f'bsdrv_4_held_{side}_ratio', log):.2f}" for side in ("p", "n")])
    return table


def boost_rows(folder, schematic_folder):
    """bsdrv_4's boost and k on the extracted netlist and on the schematic."""
    table = []
    for corner in CORNERS:
        logs = {"extracted": Path(folder) / corner / "post.log",
                "schematic": Path(schematic_folder) / corner / "post.log"}
        for name, kind in NETLISTS:
            figures, log = read_post_log(logs[kind]), logs[kind]
            values = [need(figures, f"bsdrv_4_{key}", log) for key in ("boost_neg_mv", "boost_pos_mv", "p_k", "n_k")]
            table.append([corner, name, f"-{values[0]:.0f}", f"+{values[1]:.0f}", f"{values[2]:.3f}", f"{values[3]:.3f}"])
    return table


# Each netlist of the charge-sharing table, as its label and the prefix of its figures
SHARING = (("bsdrv_4", "bsdrv_4"), ("bsee_4", "bsee_4"), ("bsconv_4", "bsconv_4"),
           ("bsconv_4 without MN4 and MP4", "bsconv_4_unclamped"))


def sharing_rows(folder, netlists=SHARING[:1]):
    table = []
    for corner in BOOT15_CORNERS:
        log = Path(folder) / corner / "post.log"
        figures = read_post_log(log)
        for name, prefix in netlists:
            for side in ("p", "n"):
                keys = ("cb_ff", "cpar_ff", "cpre_ff", "step_ratio", "level_ratio")
                values = [need(figures, f"{prefix}_{side}_{key}", log) for key in keys]
                table.append([name, corner, side.upper()] + [f"{value:.1f}" for value in values[:3]]
                             + [f"{value:.3f}" for value in values[3:]])
    return table


def grid(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    return out + [rule]


def render(folder, run, schematic_folder, schematic_run, baselines_path, lib_folder="lib"):
    baselines = read_baselines(baselines_path)
    text = [
        ".. Generated by python3 -m pokick.driver_table; do not edit.",
        "",
        f"Made by ``{run}``, from the driver bench's figures at tt and ss, and by ``{baselines['run']}``, the "
        f"{baselines['simulation']}. Each cell is printed with its area, drawn or estimated, its gate area on A and, "
        "where it has a Liberty, its input capacitance. bsconv_4, bsee_4 and buf_16 are schematics, and the bench "
        "adds bsdrv_4's drawn pocket junctions to the two drivers. The kit's cell is read from its own Liberty.",
        "",
    ]
    text += grid(["Cell", "Corner", "Rise at Y (ns)", "Fall at Y (ns)", "Rise at C (ns)", "Fall at C (ns)",
                  "Power (uW)", "Energy (pJ)", "PDP (fJ)", "Boost (mV)", "Area (um2)", "Gate on A (um2)",
                  "Input (fF)"], comparison_rows(folder, baselines, lib_folder))
    text += ["", "Areas that are not drawn, and how each was estimated:", ""]
    text += [f"- {note}" for note in area_notes(baselines)]
    text += ["", "The bootstrapped drivers' hold, held levels at the end of each 2 us hold, peaks, pocket forward "
             "bias and boost ratio k in the same run, at each corner.", ""]
    text += grid(["Cell", "Corner", "Droop (mV/us)", "Held P (mV)", "Held N (mV)", "High-side peak (V)",
                  "Low-side peak (V)", "Forward bias (V)", "k, P side", "k, N side"], hold_rows(folder, BOOTSTRAPPED))
    text += ["", "bsdrv_4's held level over bsconv_4's at the end of each hold, in the same run.", ""]
    text += grid(["Corner", "P, bsdrv_4 over bsconv_4", "N, bsdrv_4 over bsconv_4"], held_ratio_rows(folder))
    text += ["", "The bench's first edges from the DC state and its settled edges, each after an opposite edge, into"
             " rcload at each corner of the same run, beside the boot15 Liberty that ``make lib`` wrote, at the"
             " bench's edge and rcload's 1 pF, for the drawn cells. Liberty takes the slower of the two states at"
             " each point of its tables, on the same netlist as the bench, with the pocket junctions as CJP and CJN."
             " rcload's series resistance keeps part of the load off Y, so the bench's delays are the shorter.", ""]
    text += grid(["Cell", "Corner", "First rise (ns)", "Settled rise (ns)", "Liberty rise (ns)", "First fall (ns)",
                  "Settled fall (ns)", "Liberty fall (ns)"], liberty_rows(folder, lib_folder))
    text += ["", f"bsdrv_4's boost on its own netlist in the same run and on its schematic, made by"
             f" ``{schematic_run}``. The own netlist carries the pocket junctions as CJP and CJN, and the"
             " schematic carries none, so the schematic's k is the higher.", ""]
    text += grid(["Corner", "Netlist", "Negative boost (mV)", "Positive boost (mV)", "k, P side", "k, N side"],
                 boost_rows(folder, schematic_folder))
    text += ["", "Charge sharing in the same run, at each corner. bsee_4's P1 and N1 count in C_pre. bsconv_4's"
             " clamps conduct during INB's swing, so its formulas are held on a second simulation without MN4 and"
             " MP4, and its own ratios show the leak's loss.", ""]
    text += grid(["Netlist", "Corner", "Side", "C_b (fF)", "C_par (fF)", "C_pre (fF)", "Step ratio", "Level ratio"],
                 sharing_rows(folder, SHARING))
    text += ["", "The letter's Fig. 3(e), at 0.4 V into 2.5 pF, printed as context only.", ""]
    text += grid(["Figure", "Fig. 1(a)", "Fig. 1(b)", "Fig. 2"], LETTER)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the bootstrapped drivers beside the plain buffers, the baselines and the kit's buffer")
    parser.add_argument("folder", help="the drivers bench's folder of a signoff run")
    parser.add_argument("--run", required=True, help="the command that made the run, for the table's caption")
    parser.add_argument("--schematic", required=True, help="the drivers bench's folder of a run on the schematic")
    parser.add_argument("--schematic-run", required=True, help="the command that made the schematic run")
    parser.add_argument("--baselines", required=True, help="the baselines' figures.json of make baselines")
    parser.add_argument("--lib", default="lib", help="the folder of the boot15 Liberty files")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    print(f"driver_table: reading {arguments.folder} and {arguments.schematic}")
    try:
        text = render(arguments.folder, arguments.run, arguments.schematic, arguments.schematic_run,
                      arguments.baselines, arguments.lib)
    except (TableError, liberty.LibertyError) as error:
        print(f"driver_table: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"driver_table: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
