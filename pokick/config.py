# Signoff configuration files

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class ConfigError(Exception):
    pass


def documents(path, root=ROOT):
    """Each TOML document of a configuration, the file itself first and then the files that it includes."""
    found, seen, pending = [], set(), [Path(path)]
    while pending:
        path = pending.pop(0)
        if path.resolve() in seen:
            raise ConfigError(f"{path} is included twice")
        seen.add(path.resolve())
        try:
            data = tomllib.loads(path.read_text())
        except OSError as error:
            raise ConfigError(f"{path}: {error.strerror}") from None
        except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
            raise ConfigError(f"{path}: {error}") from None
        found.append((path, data))
        includes = data.get("include", [])
        pending += [Path(root) / name for name in ([includes] if isinstance(includes, str) else includes)]
    return found


def tables(path, kind, root=ROOT):
    """The [[KIND]] entries of a configuration and of the files that it includes."""
    return [entry for _, data in documents(path, root) for entry in data.get(kind, [])]


def named(path, kind, name, root=ROOT):
    """The one [[KIND]] entry of a configuration called name."""
    found = [entry for entry in tables(path, kind, root) if entry.get("name") == name]
    if len(found) != 1:
        raise ConfigError(f"{path}: {len(found)} [[{kind}]] rows named {name}, not one")
    return found[0]


def spec_row(path, name, figure, root=ROOT):
    """The [[spec]] row called name, which must judge figure."""
    row = named(path, "spec", name, root)
    if row.get("figure") != figure:
        raise ConfigError(f"{path}: [[spec]] {name} judges {row.get('figure')}, not {figure}")
    return row
