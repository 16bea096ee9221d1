# Pinned package installer

import pytest

from pokick import packages
from pokick.packages import PackageError


def distribution(folder, name, version):
    info = folder / f"{name}-{version}.dist-info"
    info.mkdir(parents=True)
    (info / "METADATA").write_text(f"Metadata-Version: 2.1\nName: {name}\nVersion: {version}\n")


def requirements(tmp_path, text):
    path = tmp_path / "requirements.txt"
    path.write_text(text)
    return path


# Pins

def test_pins_are_read_with_comments_and_blank_lines(tmp_path):
    path = requirements(tmp_path, "# tools\nklayout==0.30.12\n\npytest==9.2.0  # tests\n")
    assert packages.read_pins(path) == {"klayout": "0.30.12", "pytest": "9.2.0"}


def test_project_requirements_pin_every_line():
    pins = packages.read_pins(packages.Path(__file__).resolve().parent.parent / "requirements.txt")
    assert set(pins) == {"klayout", "pytest"}


@pytest.mark.parametrize("line", ["klayout>=0.30", "klayout", "klayout==", "klayout==0.30 pytest==9.2.0",
                                  "-r other.txt"])
def test_unpinned_lines_fail(tmp_path, line):
    with pytest.raises(PackageError, match="does not pin one version"):
        packages.read_pins(requirements(tmp_path, line + "\n"))


def test_a_package_pinned_twice_fails(tmp_path):
    with pytest.raises(PackageError, match="pinned twice"):
        packages.read_pins(requirements(tmp_path, "pytest==9.2.0\nPytest==9.1.0\n"))


def test_an_empty_file_fails(tmp_path):
    with pytest.raises(PackageError, match="no package"):
        packages.read_pins(requirements(tmp_path, "# nothing\n"))


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(PackageError, match="No such file"):
        packages.read_pins(tmp_path / "absent.txt")


# Versions on the search paths

def test_the_pinned_version_present_needs_nothing(tmp_path):
    distribution(tmp_path, "alpha", "1.0")
    assert packages.missing({"alpha": "1.0"}, [str(tmp_path)]) == []


def test_another_version_or_none_is_wanted(tmp_path):
    distribution(tmp_path, "alpha", "1.0")
    assert packages.missing({"alpha": "1.1", "beta": "2.0"}, [str(tmp_path)]) == ["alpha==1.1", "beta==2.0"]


def test_the_first_path_wins(tmp_path):
    first, second = tmp_path / "first", tmp_path / "second"
    distribution(first, "alpha", "1.1")
    distribution(second, "alpha", "1.0")
    assert packages.missing({"alpha": "1.1"}, [str(first), str(second)]) == []
    assert packages.missing({"alpha": "1.1"}, [str(second), str(first)]) == ["alpha==1.1"]


# Whole runs, with pip replaced

def test_present_packages_run_no_pip(tmp_path, monkeypatch):
    target = tmp_path / "target"
    distribution(target, "alpha", "1.0")
    monkeypatch.setattr(packages, "install", lambda *arguments: pytest.fail("pip ran"))
    assert packages.main([str(requirements(tmp_path, "alpha==1.0\n")), "--target", str(target)]) == 0


def test_a_missing_package_is_installed_into_the_target(tmp_path, monkeypatch):
    target = tmp_path / "target"
    asked = []

    def install(wanted, folder):
        asked.append((wanted, folder))
        distribution(folder, "alpha", "1.0")

    monkeypatch.setattr(packages, "install", install)
    assert packages.main([str(requirements(tmp_path, "alpha==1.0\n")), "--target", str(target)]) == 0
    assert asked == [(["alpha==1.0"], target)]


def test_a_pip_that_installs_nothing_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(packages, "install", lambda wanted, folder: None)
    target = tmp_path / "target"
    assert packages.main([str(requirements(tmp_path, "alpha==1.0\n")), "--target", str(target)]) == 1
    assert "still missing after pip: alpha==1.0" in capsys.readouterr().err


def test_a_failing_pip_fails(tmp_path):
    failing = tmp_path / "failing.sh"
    failing.write_text("#!/bin/sh\nexit 3\n")
    failing.chmod(0o755)
    with pytest.raises(PackageError, match="status 3"):
        packages.install(["alpha==1.0"], tmp_path / "target", python=str(failing))


def test_a_missing_interpreter_fails(tmp_path):
    with pytest.raises(PackageError, match="No such file"):
        packages.install(["alpha==1.0"], tmp_path / "target", python=str(tmp_path / "absent"))


def test_a_garbled_file_fails_the_run(tmp_path, capsys):
    path = requirements(tmp_path, "alpha>=1.0\n")
    assert packages.main([str(path), "--target", str(tmp_path / "target")]) == 1
    assert "does not pin one version" in capsys.readouterr().err
