# hv33 cells beside the kit's

import argparse
import os
import sys
from bisect import bisect_right
from pathlib import Path

from pokick import liberty

KIT_LIBRARY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
PAIRS = {"inv_1": "sg13g2_inv_1", "buf_4": "sg13g2_buf_4"}
SLEW_NS = 0.1


def interpolate(table, slew, load):
    """Bilinear value of a Liberty table inside its index range."""
    slews, loads, values = table
    if len(slews) < 2 or len(loads) < 2:
        raise liberty.LibertyError("a table needs two points on each index to interpolate")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise liberty.LibertyError(f"{slew} ns, {load} pF lies outside the table")
    row = min(max(bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    column = min(max(bisect_right(loads, load) - 1, 0), len(loads) - 2)
    across = (slew - slews[row]) / (slews[row + 1] - slews[row])
    down = (load - loads[column]) / (loads[column + 1] - loads[column])
    low = values[row][column] + down * (values[row][column + 1] - values[row][column])
    high = values[row + 1][column] + down * (values[row + 1][column + 1] - values[row + 1][column])
    return low + across * (high - low)


def figures(cell):
    pins = cell.find("pin")
    inputs = [pin for pin in pins if pin.attribute("direction") == "input"]
    outputs = [pin for pin in pins if pin.attribute("direction") == "output"]
    if len(inputs) != 1 or len(outputs) != 1:
        raise liberty.LibertyError(f"{cell.names[0]}: expected one input and one output")
    capacitance = float(inputs[0].attribute("capacitance"))
    load = 4 * capacitance
    timing = outputs[0].one("timing")
    power = outputs[0].one("internal_power")

    def value(group, kind):
        return interpolate(liberty.read_table(group.one(kind)), SLEW_NS, load)

    return {
        "area": float(cell.attribute("area")),
        "capacitance_ff": capacitance * 1e3,
        "load_ff": load * 1e3,
        "rise_ps": value(timing, "cell_rise") * 1e3,
        "fall_ps": value(timing, "cell_fall") * 1e3,
        "energy_fj": (value(power, "rise_power") + value(power, "fall_power")) * 1e3,
        "leakage_pw": float(cell.attribute("cell_leakage_power")),
    }


def table(rows):
    header = ["Cell", "Area (um2)", "A (fF)", "Load (fF)", "Rise (ps)", "Fall (ps)", "Energy (fJ)", "Leakage (pW)"]
    lines = [[name, f"{f['area']:.3f}", f"{f['capacitance_ff']:.2f}", f"{f['load_ff']:.1f}", f"{f['rise_ps']:.1f}",
              f"{f['fall_ps']:.1f}", f"{f['energy_fj']:.1f}", f"{f['leakage_pw']:.1f}"] for name, f in rows]
    widths = [max(len(line[index]) for line in [header] + lines) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(word.ljust(width) for word, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(word.ljust(width) for word, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.compare")
    parser.add_argument("library", help="the project's typical Liberty file")
    parser.add_argument("--kit", default=str(Path(os.environ.get("PDK_ROOT", "/nonexistent")) / KIT_LIBRARY))
    arguments = parser.parse_args(argv)
    try:
        ours = liberty.read(arguments.library)
        kit = liberty.read(arguments.kit)
        rows = []
        for name, kit_name in PAIRS.items():
            rows.append((name, figures(ours.one("cell", name))))
            rows.append((kit_name, figures(kit.one("cell", kit_name))))
    except liberty.LibertyError as error:
        print(f"compare: error: {error}", file=sys.stderr)
        return 1
    print(f"compare: {ours.names[0]} beside {kit.names[0]}, at {SLEW_NS} ns input slew and four times "
          "each cell's own input capacitance")
    print(table(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
