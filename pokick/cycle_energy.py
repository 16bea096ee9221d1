# Switching energy of bsdrv_4 against the driver bench

import argparse
import sys
from pathlib import Path

from pokick import compare, liberty
from pokick.driver_table import BENCH_SLEW_NS, LOAD_PF, TableError, library_cell, need, output_pin, read_post_log

# Bound of signoff's own energy comparison
FACTOR = 1.35

DRIVER = "bsdrv_4"
BASELINE = "buf_4"


class EnergyError(Exception):
    pass


def liberty_energy(path, cell_name):
    """Rise plus fall internal energy of a cell's output, in pJ, at the bench's edge and load."""
    groups = output_pin(library_cell(path, cell_name), path).find("internal_power")
    if not groups:
        raise EnergyError(f"{path}: {cell_name} has no internal_power")
    total = 0.0
    for group in groups:
        for kind in ("rise_power", "fall_power"):
            total += compare.interpolate(liberty.read_table(group.one(kind)), BENCH_SLEW_NS, LOAD_PF)
    return total


def compare_corner(log, library_path):
    """The bench's and Liberty's energy of bsdrv_4 above buf_4's, in pJ, and their ratio."""
    figures = read_post_log(log)
    bench = need(figures, f"{DRIVER}_energy_pj", log) - need(figures, f"{BASELINE}_energy_pj", log)
    table = liberty_energy(library_path, DRIVER) - liberty_energy(library_path, BASELINE)
    if bench <= 0 or table <= 0:
        raise EnergyError(f"{log}: {DRIVER} takes no more energy than {BASELINE} "
                          f"(bench {bench:.4g} pJ, Liberty {table:.4g} pJ)")
    return bench, table, bench / table


def worst(ratios):
    """The corner whose ratio lies farthest from 1, either way."""
    return max(ratios, key=lambda corner: max(ratios[corner], 1 / ratios[corner]))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.cycle_energy")
    parser.add_argument("runs", type=Path, help="the driver bench's folder of a boot15 run, one folder per corner")
    parser.add_argument("--libraries", type=Path, default=Path("lib"), help="folder of boot15_CORNER.lib")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"])
    arguments = parser.parse_args(argv)

    ratios = {}
    try:
        for corner in arguments.corners:
            path = arguments.libraries / f"boot15_{corner}.lib"
            bench, table, ratio = compare_corner(arguments.runs / corner / "post.log", path)
            ratios[corner] = ratio
            print(f"cycle_energy: {corner}: {DRIVER} above {BASELINE}, bench {bench:.3f} pJ, "
                  f"Liberty {table:.3f} pJ, ratio {ratio:.3f}", flush=True)
    except (EnergyError, TableError, liberty.LibertyError) as error:
        print(f"cycle_energy: FAIL {error}")
        return 1

    corner = worst(ratios)
    if not 1 / FACTOR <= ratios[corner] <= FACTOR:
        print(f"cycle_energy: FAIL at {corner}, ratio {ratios[corner]:.3f} lies outside 1/{FACTOR} to {FACTOR}")
        return 1
    print(f"cycle_energy: PASS, worst ratio {ratios[corner]:.3f} at {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
