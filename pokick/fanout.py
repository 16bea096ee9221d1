# Fanout-of-4 delay of inv_1

import argparse
import sys
from pathlib import Path

from pokick import characterise, measure, spice

BENCH = characterise.ROOT / "benches/fanout4.sp"


def schematic_netlist(cdl, out, pre_layout=None):
    """The CDL schematic with its devices written as the kit's ngspice subcircuits."""
    try:
        lines = Path(cdl).read_text().splitlines()
    except OSError as error:
        raise characterise.CharacteriseError(f"{cdl}: {error.strerror}") from None
    converted = []
    for line in lines:
        if line.startswith("*.PININFO"):
            continue
        if line[:1].upper() == "M":
            line = "X" + line[1:]
            if pre_layout is not None:
                line += f" pre_layout={pre_layout}"
        converted.append(line)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(converted) + "\n")
    return Path(out)


def deck(corner, netlist):
    try:
        body = BENCH.read_text().splitlines()
    except OSError as error:
        raise characterise.CharacteriseError(f"{BENCH}: {error.strerror}") from None
    if not body or body[-1].strip().lower() != ".end":
        raise characterise.CharacteriseError(f"{BENCH}: the bench does not end with .end")
    lines = [body[0], f".param vdd={corner['vdd']}"]
    lines += characterise.model_lines(corner)
    lines.append(f".include {Path(netlist).resolve()}")
    lines += body[1:-1]
    lines += spice.control_lines(["v(a)", "v(b)"])
    return "\n".join(lines) + "\n"


def measure_fanout(waves, vdd):
    """Fall and rise delay in ps of the stage under test, on the second pair of its input's edges."""
    time, source, target = waves["time"], waves["v(a)"], waves["v(b)"]
    first_rise = measure.crossing(time, source, vdd / 2, "rise")
    first_fall = measure.crossing(time, source, vdd / 2, "fall", first_rise)
    second_rise = measure.crossing(time, source, vdd / 2, "rise", first_fall)
    second_fall = measure.crossing(time, source, vdd / 2, "fall", second_rise)
    fall = measure.delay(time, source, target, vdd, "rise", "fall", first_fall)
    rise = measure.delay(time, source, target, vdd, "fall", "rise", second_rise)
    return fall * 1e12, rise * 1e12


def fanout4(corner, netlist, folder):
    waves = spice.run_ngspice(folder, deck(corner, netlist))
    return measure_fanout(waves, corner["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.fanout")
    parser.add_argument("config", help="signoff configuration, for its corners")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--extracted", default="build/extracted/inv_1.spice")
    parser.add_argument("--schematic", default="cells/inv_1/inv_1.cdl")
    parser.add_argument("--work", default="build/fanout")
    arguments = parser.parse_args(argv)

    try:
        corners = characterise.read_corners(arguments.config)
        if arguments.corner not in corners:
            raise characterise.CharacteriseError(f"{arguments.config}: no corner {arguments.corner}")
        corner = corners[arguments.corner]
        work = Path(arguments.work) / arguments.corner
        # Run the schematic also as the kit models an extracted device, with
        # pre_layout = 0, so that the wiring's own cost shows
        netlists = {
            "extracted": Path(arguments.extracted),
            "schematic": schematic_netlist(arguments.schematic, work / "schematic.spice"),
            "bare": schematic_netlist(arguments.schematic, work / "bare.spice", pre_layout=0),
        }
        results = {}
        for view, netlist in netlists.items():
            print(f"fanout: simulating the {view} netlist at {arguments.corner}", flush=True)
            results[view] = fanout4(corner, netlist, work / view)
    except (characterise.CharacteriseError, measure.MeasureError, spice.SpiceError) as error:
        print(f"fanout: error: {error}", file=sys.stderr)
        return 1

    print(f"{'netlist':<10} {'fall ps':>8} {'rise ps':>8} {'mean ps':>8}")
    for view, (fall, rise) in results.items():
        print(f"{view:<10} {fall:8.1f} {rise:8.1f} {(fall + rise) / 2:8.1f}")
    extracted, schematic, bare = (sum(results[view]) for view in ("extracted", "schematic", "bare"))
    print(f"extracted over schematic: {extracted / schematic:.3f}")
    print(f"extracted over bare: {extracted / bare:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
