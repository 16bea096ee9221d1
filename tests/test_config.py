# Signoff configuration files

import pytest

from pokick import config
from pokick.config import ConfigError


def write(root, name, text):
    path = root / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def test_includes_follow_the_file(tmp_path):
    top = write(tmp_path, "signoff/top.toml", 'include = ["signoff/one.toml", "signoff/two.toml"]\n'
                '[[spec]]\nname = "top"\n')
    write(tmp_path, "signoff/one.toml", '[[spec]]\nname = "one"\n')
    write(tmp_path, "signoff/two.toml", '[[spec]]\nname = "two"\n[[fault]]\nname = "cut"\n')
    names = [entry["name"] for entry in config.tables(top, "spec", tmp_path)]
    print(f"spec rows in order: {names}")
    assert names == ["top", "one", "two"]
    assert [entry["name"] for entry in config.tables(top, "fault", tmp_path)] == ["cut"]


def test_single_include_as_text(tmp_path):
    top = write(tmp_path, "signoff/top.toml", 'include = "signoff/one.toml"\n')
    write(tmp_path, "signoff/one.toml", '[[corner]]\nname = "tt"\n')
    assert [path.name for path, _ in config.documents(top, tmp_path)] == ["top.toml", "one.toml"]


def test_file_that_includes_itself_fails(tmp_path):
    top = write(tmp_path, "signoff/top.toml", 'include = "signoff/top.toml"\n')
    with pytest.raises(ConfigError, match="included twice"):
        config.documents(top, tmp_path)


def test_missing_include_fails(tmp_path):
    top = write(tmp_path, "signoff/top.toml", 'include = "signoff/absent.toml"\n')
    with pytest.raises(ConfigError, match="absent.toml: No such file"):
        config.documents(top, tmp_path)


def test_garbled_file_fails(tmp_path):
    top = write(tmp_path, "signoff/top.toml", '[[spec]\nname = "top"\n')
    with pytest.raises(ConfigError, match="top.toml"):
        config.documents(top, tmp_path)
