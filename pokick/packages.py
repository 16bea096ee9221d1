# Pinned Python packages

import argparse
import importlib.metadata
import re
import subprocess
import sys
from pathlib import Path

PIN = re.compile(r"^([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9][A-Za-z0-9.+!-]*)$")


class PackageError(Exception):
    pass


def read_pins(path):
    """Each name and version of a requirements file whose lines all pin one version."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PackageError(f"{path}: {error.strerror}") from None
    pins = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = PIN.match(line)
        if not match:
            raise PackageError(f"{path}:{number}: {line!r} does not pin one version as NAME==VERSION")
        name = match.group(1).lower().replace("_", "-")
        if name in pins:
            raise PackageError(f"{path}:{number}: {name} is pinned twice")
        pins[name] = match.group(2)
    if not pins:
        raise PackageError(f"{path}: no package is pinned")
    return pins


def installed_version(name, paths):
    """The version of a distribution found on the given search paths, or None."""
    found = next(importlib.metadata.distributions(name=name, path=paths), None)
    return None if found is None else found.version


def missing(pins, paths):
    """The pins whose exact version the search paths lack, as pip's NAME==VERSION arguments."""
    wanted = []
    for name, version in pins.items():
        present = installed_version(name, paths)
        if present != version:
            print(f"packages: {name} {present or 'absent'}, {version} wanted")
            wanted.append(f"{name}=={version}")
    return wanted


def install(wanted, target, python=sys.executable):
    # Install into a folder of the project's own, because CI runs with an empty HOME
    # and the system's site-packages may need root
    command = [python, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
               "--no-input", "--target", str(target), *wanted]
    print("packages: " + " ".join(command), flush=True)
    try:
        result = subprocess.run(command)
    except OSError as error:
        raise PackageError(f"{python}: {error.strerror}") from None
    if result.returncode:
        raise PackageError(f"pip ended with status {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pokick.packages")
    parser.add_argument("requirements")
    parser.add_argument("--target", required=True, help="folder that PYTHONPATH names first")
    args = parser.parse_args(argv)
    target = Path(args.target)
    try:
        pins = read_pins(args.requirements)

        # Look in the target first, as PYTHONPATH does, then in the interpreter's own paths
        paths = [str(target)] + [entry for entry in sys.path if entry != str(target)]
        wanted = missing(pins, paths)
        if not wanted:
            print(f"packages: {len(pins)} pinned packages present")
            return 0
        target.mkdir(parents=True, exist_ok=True)
        install(wanted, target)

        # Check the install itself, so that a pip that reports success without the pins fails here
        if still := missing(pins, paths):
            raise PackageError(f"still missing after pip: {' '.join(still)}")
        print(f"packages: installed {' '.join(wanted)} into {target}")
    except PackageError as error:
        print(f"packages: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
