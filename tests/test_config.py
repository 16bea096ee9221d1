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


# Named rows

def test_spec_row_found_in_an_include(tmp_path):
    top = write(tmp_path, "signoff/top.toml", 'include = "signoff/one.toml"\n[[spec]]\nname = "a"\nfigure = "b.a"\n')
    write(tmp_path, "signoff/one.toml", '[[spec]]\nname = "peak"\nfigure = "drivers.peak_v"\nmax = 3.3\n')
    assert config.spec_row(top, "peak", "drivers.peak_v", tmp_path)["max"] == 3.3


@pytest.mark.parametrize("text, message", [
    ('[[spec]]\nname = "other"\nfigure = "drivers.peak_v"\n', "0 \\[\\[spec\\]\\] rows named peak"),
    ('[[spec]]\nname = "peak"\nfigure = "drivers.peak_v"\n[[spec]]\nname = "peak"\nfigure = "drivers.peak_v"\n',
     "2 \\[\\[spec\\]\\] rows named peak"),
    ('[[spec]]\nname = "peak"\nfigure = "drivers.low_v"\n', "judges drivers.low_v, not drivers.peak_v"),
])
def test_spec_row_missing_twice_or_judging_another_figure(tmp_path, text, message):
    top = write(tmp_path, "signoff/top.toml", text)
    with pytest.raises(ConfigError, match=message):
        config.spec_row(top, "peak", "drivers.peak_v", tmp_path)


def test_named_fault(tmp_path):
    top = write(tmp_path, "signoff/top.toml", '[[fault]]\nname = "cut"\nfails = "lvs"\n')
    assert config.named(top, "fault", "cut", tmp_path)["fails"] == "lvs"
    with pytest.raises(ConfigError, match="0 \\[\\[fault\\]\\] rows named open"):
        config.named(top, "fault", "open", tmp_path)
