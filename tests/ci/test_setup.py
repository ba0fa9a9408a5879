import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
FAKES = ROOT / "tests" / "cases" / "ci" / "bin"
END_OF_SETUP = "# Tools that come with the machine"


def setup_part():
    text = (ROOT / ".ci" / "run").read_text()
    assert END_OF_SETUP in text, ".ci/run has no tool check to end its set-up at"
    return text[:text.index(END_OF_SETUP)]


@pytest.fixture
def run_setup(tmp_path):
    """Runs the set-up part of .ci/run with fake python3, apt-get and dpkg first on the PATH."""
    script = tmp_path / "checkout" / ".ci" / "run"
    script.parent.mkdir(parents=True)
    script.write_text(setup_part())
    state = tmp_path / "state"
    state.mkdir()
    environment = {name: value for name, value in os.environ.items() if name != "PYTHON"}
    environment.update(PATH=f"{FAKES}:{os.environ['PATH']}", STATE=str(state), HOME=str(tmp_path))

    def run(*flags, installed=()):
        for flag in flags:
            (state / flag).touch()
        (state / "installed").write_text("".join(f"{module}\n" for module in installed))
        done = subprocess.run(["bash", str(script)], env=environment, capture_output=True, text=True)
        calls = (state / "calls").read_text().splitlines() if (state / "calls").exists() else []
        return done, calls
    return run


def test_refused_pip_falls_back_to_debian_packages(run_setup):
    done, calls = run_setup()
    assert done.returncode == 0, done.stderr
    assert "apt-get update -qq" in calls
    assert "apt-get install -y -qq python3-pytest python3-matplotlib" in calls


def test_working_pip_leaves_apt_get_alone(run_setup):
    done, calls = run_setup("pip_works")
    assert done.returncode == 0, done.stderr
    assert "python3 -m pip install -q pytest" in calls
    assert not [call for call in calls if call.startswith("apt-get")]


def test_present_packages_need_neither_pip_nor_apt_get(run_setup):
    done, calls = run_setup(installed=("pytest", "matplotlib"))
    assert done.returncode == 0, done.stderr
    assert not [call for call in calls if "pip" in call or call.startswith("apt-get")]


def test_only_the_missing_package_is_asked_for(run_setup):
    done, calls = run_setup(installed=("pytest",))
    assert done.returncode == 0, done.stderr
    assert "apt-get install -y -qq python3-matplotlib" in calls


def test_package_still_missing_after_apt_get_fails_the_run(run_setup):
    done, calls = run_setup("apt_empty")
    assert done.returncode != 0
    assert "cannot import pytest" in done.stderr


def test_failed_apt_get_fails_the_run(run_setup):
    done, calls = run_setup("apt_fails")
    assert done.returncode != 0
    assert "apt-get install -y -qq python3-pytest python3-matplotlib" in calls
