# Driver comparison table

import argparse
import os
import re
import sys
from pathlib import Path

from pokick import compare, liberty

KIT_CELL = "sg13g2_buf_16"
KIT_LIBRARIES = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p50V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p35V_125C.lib",
}
SUPPLY = {"tt": 1.5, "ss": 1.35}
CORNERS = ("tt", "ss")
BOOT15_CORNERS = ("tt", "ss", "ff")
DRIVERS = ("bsdrv_4", "buf_4")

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


def lef_area(path):
    """Area of a cell from the SIZE line of its LEF, in um2."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise TableError(f"{path}: {error.strerror}") from None
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if len(sizes) != 1:
        raise TableError(f"{path}: {len(sizes)} SIZE lines, not one")
    try:
        width, height = (float(value) for value in sizes[0])
    except ValueError:
        raise TableError(f"{path}: not a size: {sizes[0]}") from None
    return width * height


def rows(folder, lef_folder, lib_folder):
    table = []
    for corner in CORNERS:
        log = Path(folder) / corner / "post.log"
        figures = read_post_log(log)
        for cell in DRIVERS:
            row = {key: need(figures, f"{cell}_{key}", log)
                   for key in ("rise_ns", "fall_ns", "power_uw", "energy_pj", "pdp_fj")}
            row["input_ff"] = input_capacitance(library_cell(Path(lib_folder) / f"boot15_{corner}.lib", cell))
            if cell != "buf_4":
                row["boost"] = f"-{need(figures, f'{cell}_boost_neg_mv', log):.0f} / +{need(figures, f'{cell}_boost_pos_mv', log):.0f}"
            table.append((cell, corner, row, f"{lef_area(Path(lef_folder) / f'{cell}.lef'):.1f}"))
        kit = kit_figures(corner)
        table.append((f"{KIT_CELL} (kit, context)", corner, kit, f"{kit['area']:.1f}"))
    return table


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


def hold_rows(folder):
    """bsdrv_4's hold, peaks and forward bias at each corner of the run."""
    table = []
    for corner in BOOT15_CORNERS:
        log = Path(folder) / corner / "post.log"
        figures = read_post_log(log)
        keys = ("droop_mv_per_us", "nn_peak_v", "pp_peak_v", "forward_bias_v")
        droop, high, low, forward = (need(figures, f"bsdrv_4_{key}", log) for key in keys)
        table.append([corner, f"{droop:.2f}", f"{high:.3f}", f"{low:.3f}", f"{forward:.3f}"])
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


def sharing_rows(folder):
    table = []
    for corner in BOOT15_CORNERS:
        log = Path(folder) / corner / "post.log"
        figures = read_post_log(log)
        for side in ("p", "n"):
            keys = ("cb_ff", "cpar_ff", "cpre_ff", "k", "step_ratio", "level_ratio")
            values = [need(figures, f"bsdrv_4_{side}_{key}", log) for key in keys]
            table.append([corner, side.upper()] + [f"{value:.1f}" for value in values[:3]]
                         + [f"{value:.3f}" for value in values[3:]])
    return table


def grid(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    out = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    out += ["  ".join(str(text).ljust(width) for text, width in zip(line, widths)).rstrip() for line in lines]
    return out + [rule]


def render(folder, run, schematic_folder, schematic_run, lef_folder="lef", lib_folder="lib"):
    header = ["Cell", "Corner", "Rise (ns)", "Fall (ns)", "Power (uW)", "Energy (pJ)", "PDP (fJ)",
              "Boost (mV)", "Input (fF)", "Area (um2)"]
    lines = [[cell, corner, f"{row['rise_ns']:.3f}", f"{row['fall_ns']:.3f}", f"{row['power_uw']:.2f}",
              f"{row['energy_pj']:.3f}", f"{row['pdp_fj']:.2f}", row.get("boost", ""), f"{row['input_ff']:.1f}",
              area]
             for cell, corner, row, area in rows(folder, lef_folder, lib_folder)]
    text = [
        ".. Generated by python3 -m pokick.driver_table; do not edit.",
        "",
        f"Made by ``{run}``, from the post script's figures at tt and ss, with the areas of the drawn cells'"
        " LEF views and the input capacitance of the boot15 Liberty (the kit's cell, of its own Liberty).",
        "",
    ]
    text += grid(header, lines)
    text += ["", f"bsdrv_4's hold, peaks and pocket forward bias in the same run, at each corner. buf_4 has no"
             " boosted node.", ""]
    text += grid(["Corner", "Droop (mV/us)", "High-side peak (V)", "Low-side peak (V)", "Forward bias (V)"],
                 hold_rows(folder))
    text += ["", "The bench's first edges from the DC state and its settled edges, each after an opposite edge, into"
             " rcload at each corner of the same run, beside the boot15 Liberty that ``make lib`` wrote, at the"
             " bench's edge and rcload's 1 pF. Liberty takes the slower of the two states at each point of its"
             " tables, on the same netlist as the bench, with the pocket junctions as CJP and CJN. rcload's series"
             " resistance keeps part of the load off Y, so the bench's delays are the shorter.", ""]
    text += grid(["Cell", "Corner", "First rise (ns)", "Settled rise (ns)", "Liberty rise (ns)", "First fall (ns)",
                  "Settled fall (ns)", "Liberty fall (ns)"], liberty_rows(folder, lib_folder))
    text += ["", f"bsdrv_4's boost on the extracted netlist of the same run and on the schematic, made by"
             f" ``{schematic_run}``. The extracted netlist carries the pocket junctions as CJP and CJN, and the"
             " schematic carries none, so the schematic's k is the higher.", ""]
    text += grid(["Corner", "Netlist", "Negative boost (mV)", "Positive boost (mV)", "k, P side", "k, N side"],
                 boost_rows(folder, schematic_folder))
    text += ["", "Charge sharing of bsdrv_4 on the extracted netlist of the first run, at each corner.", ""]
    text += grid(["Corner", "Side", "C_b (fF)", "C_par (fF)", "C_pre (fF)", "k", "Step ratio", "Level ratio"],
                 sharing_rows(folder))
    text += ["", "The letter's Fig. 3(e), at 0.4 V into 2.5 pF, printed as context only.", ""]
    text += grid(["Figure", "Fig. 1(a)", "Fig. 1(b)", "Fig. 2"], LETTER)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="bsdrv_4 beside buf_4 and the kit's buffer")
    parser.add_argument("folder", help="the drivers bench's folder of a signoff run")
    parser.add_argument("--run", required=True, help="the command that made the run, for the table's caption")
    parser.add_argument("--schematic", required=True, help="the drivers bench's folder of a run on the schematic")
    parser.add_argument("--schematic-run", required=True, help="the command that made the schematic run")
    parser.add_argument("--lef", default="lef", help="the folder of the cells' LEF views")
    parser.add_argument("--lib", default="lib", help="the folder of the boot15 Liberty files")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args(argv)
    print(f"driver_table: reading {arguments.folder} and {arguments.schematic}")
    try:
        text = render(arguments.folder, arguments.run, arguments.schematic, arguments.schematic_run, arguments.lef,
                      arguments.lib)
    except (TableError, liberty.LibertyError) as error:
        print(f"driver_table: error: {error}", file=sys.stderr)
        return 1
    Path(arguments.out).write_text(text)
    print(f"driver_table: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
