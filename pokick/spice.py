# SPICE netlists, decks and ngspice runs

import os
import re
import subprocess
from pathlib import Path

from pokick import measure

KIT = "ihp-sg13g2"
MODELS = Path(KIT) / "libs.tech/ngspice/models"
SPICEINIT = Path(KIT) / "libs.tech/ngspice/.spiceinit"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class SpiceError(Exception):
    pass


# Numbers

def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise SpiceError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


# Netlists

def read_subckt(text, cell):
    """Lines of one subcircuit, continuation lines joined, and its port list."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    body, ports, inside = [], None, False
    for line in joined:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports, inside = words[2:], True
            continue
        if inside and words[0].lower() == ".ends":
            return ports, body
        if inside and not line.startswith("*"):
            body.append(line)
    raise SpiceError(f"no complete subcircuit {cell} in the netlist")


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
    except SpiceError as error:
        raise SpiceError(f"{path}: {error}") from None
    return text, ports, body


def element_nets(line):
    """The nets of an instance (X, M) or capacitor (C) line, or None for other elements."""
    words = line.split()
    kind = words[0][0].upper()
    if kind in "XM":
        nets = [word for word in words[1:] if "=" not in word]
        return [net.lower() for net in nets[:-1]]
    if kind == "C":
        return [net.lower() for net in words[1:3]]
    return None


def rename_nets(line, names):
    words = line.split()
    nets = element_nets(line)
    count = len(nets)
    out, seen = [words[0]], 0
    for word in words[1:]:
        if seen < count and "=" not in word:
            out.append(names.get(word.lower(), word))
            seen += 1
        else:
            out.append(word)
    return " ".join(out)


# Decks

def kit_folder():
    return Path(os.environ.get("PDK_ROOT", "/nonexistent"))


def models_folder():
    return kit_folder() / MODELS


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


# Words that tie a bench line to one of its cells, such as xload_buf_4 or y_bsdrv_4_high
CELL_PREFIXES = ("xload_", "xppocket_", "xnpocket_", "vdd_", "drivers_", "y_", "x", "")
COPY_SUFFIX = "_high"


def bench_cells(body):
    """The cells that a bench instantiates, each as x<cell> on a subcircuit of the same name."""
    cells = []
    for line in body:
        words = [word for word in line.lower().split() if "=" not in word]
        if len(words) > 2 and words[0] == f"x{words[-1]}" and words[-1] not in cells:
            cells.append(words[-1])
    return cells


def line_cells(line, cells):
    """The cells whose instances, supplies, loads or waveform files a bench line names."""
    found = set()
    for word in re.findall(r"[a-z0-9_]+", line.lower()):
        for prefix in CELL_PREFIXES:
            if word.startswith(prefix):
                stem = word[len(prefix):].removesuffix(COPY_SUFFIX)
                if stem in cells:
                    found.add(stem)
    return found


def keep_cells(body, keep, bench="the bench"):
    """The bench's lines without those of every cell but the kept ones."""
    cells = bench_cells(body)
    unknown = [cell for cell in keep if cell not in cells]
    if unknown:
        raise SpiceError(f"{bench} has no instance of {', '.join(unknown)}")
    kept, dropping = [], False
    for line in body:
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        named = line_cells(line, cells) if not line.startswith("*") else set()
        if named & set(keep) and named - set(keep):
            raise SpiceError(f"{bench}: a line names both kept and dropped cells: {line!r}")
        dropping = bool(named) and not named & set(keep)
        if not dropping:
            kept.append(line)
    return kept


def bench_deck(header, includes, bench, elements=(), cells=None):
    """A bench behind a header and the included netlists, with extra elements placed before its .control block.

    With cells given, the bench keeps the lines of those cells only.
    """
    body = bench_body(bench)
    if cells is not None:
        body = keep_cells(body, cells, bench)
    if elements:
        controls = [index for index, line in enumerate(body) if line.strip().lower() == ".control"]
        if len(controls) != 1:
            raise SpiceError(f"{bench}: {len(controls)} .control lines, not one")
        body = body[:controls[0]] + list(elements) + body[controls[0]:]
    return "\n".join(list(header) + [f".include {path}" for path in includes] + body) + "\n"


def control_lines(vectors):
    """One run, its vectors written with one time column and their names."""
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        "run",
        "wrdata waves.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def nodeset_line(index, nodes, vdd):
    """A .nodeset of an instance's inner nets, from their shares of VDD."""
    if not nodes:
        return []
    return [".nodeset " + " ".join(f"v(x{index}.{net})={share * vdd:.6g}" for net, share in sorted(nodes.items()))]


# Runs

def run_deck(folder, deck, log, environment=None):
    """Run a deck of the folder in ngspice with one thread, and fail on its status or an error in its log."""
    folder = Path(folder)
    environment = dict(os.environ if environment is None else environment, OMP_NUM_THREADS="1")
    with open(folder / log, "w") as stream:
        try:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                    env=environment)
        except OSError as error:
            raise SpiceError(f"cannot start ngspice: {error.strerror}") from None

    # Check the exit status and the log, since ngspice may report an error and still exit 0
    text = (folder / log).read_text()
    if result.returncode != 0:
        raise SpiceError(f"ngspice ended with status {result.returncode}, see {folder / log}")
    failed = re.search(r"^\s*(error|.*fatal).*$", text, re.I | re.M)
    if failed:
        raise SpiceError(f"ngspice reported {failed[0].strip()!r}, see {folder / log}")


def run_ngspice(folder, deck, output="waves.txt"):
    """Write the deck and the kit's start-up file into the folder, run it, and read the waveforms that it writes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    spiceinit = kit_folder() / SPICEINIT
    try:
        (folder / ".spiceinit").write_text(spiceinit.read_text())
    except OSError as error:
        raise SpiceError(f"{spiceinit}: {error.strerror}") from None
    waves = folder / output
    waves.unlink(missing_ok=True)
    try:
        run_deck(folder, "deck.sp", "ngspice.log", dict(os.environ, PDK=KIT))
    except SpiceError as error:
        raise SpiceError(f"ngspice failed in {folder}: {error}") from None
    if not waves.exists():
        raise SpiceError(f"ngspice failed in {folder}: it wrote no {output}, see ngspice.log")
    return measure.read_wrdata(waves)
