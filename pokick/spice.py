# SPICE decks on the kit's models

import os
from pathlib import Path

from pokick.charge_sharing import read_subckt
from pokick.measure import MeasureError

MODELS = Path("ihp-sg13g2/libs.tech/ngspice/models")


class SpiceError(Exception):
    pass


def models_folder():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent")) / MODELS


def kit_header(name, corner):
    """Model, temperature and supply lines of one corner, as signoff writes them for its benches."""
    missing = [key for key in ("process", "vdd", "temp") if key not in corner]
    if missing:
        raise SpiceError(f"corner {name} has no {', '.join(missing)}")
    folder = models_folder()
    if not folder.is_dir():
        raise SpiceError(f"{folder}: no such folder")
    process = corner["process"]
    resistors, capacitors = corner.get("res", "typ"), corner.get("cap", "typ")
    return [
        f"* run at {name}, {corner['vdd']:g} V, {corner['temp']:g} C",
        f".lib {folder}/cornerMOSlv.lib mos_{process}",
        f".lib {folder}/cornerMOShv.lib mos_{process}",
        f".lib {folder}/cornerRES.lib res_{resistors}",
        f".lib {folder}/cornerCAP.lib cap_{capacitors}",
        f".lib {folder}/cornerHBT.lib hbt_typ",
        f".lib {folder}/cornerDIO.lib dio_{process}",
        ".option seed=1",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ]


def bench_body(path):
    """A bench deck without its title line, which the header replaces."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    if not lines:
        raise SpiceError(f"{path}: empty deck")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise SpiceError(f"{path}: no .end line")
    return lines[1:]


def read_cell(path, cell):
    """A netlist file's text, and the ports and body lines of one subcircuit in it."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise SpiceError(f"{path}: not a text netlist") from None
    try:
        ports, body = read_subckt(text, cell)
    except MeasureError as error:
        raise SpiceError(f"{path}: {error}") from None
    return text, ports, body
