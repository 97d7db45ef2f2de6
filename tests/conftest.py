import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

# one thread per process, so the suite and its subprocesses stay within two cores
for variable in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(variable, "1")

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

MEASURE_CASES = ROOT / "tests" / "cases" / "measure"


class SpiceRuns:
    """Runs each deck of tests/cases/measure once and hands out its raw files."""

    def __init__(self, folder):
        self.folder = folder
        self.done = set()

    def run(self, deck):
        if deck not in self.done:
            ngspice = shutil.which("ngspice")
            assert ngspice, "ngspice is not on PATH"
            result = subprocess.run(
                [ngspice, "-b", str(MEASURE_CASES / deck)],
                cwd=self.folder, capture_output=True, text=True, timeout=120,
            )
            assert result.returncode == 0, f"ngspice failed on {deck}:\n{result.stdout}\n{result.stderr}"
            self.done.add(deck)

    def raw(self, deck, name):
        self.run(deck)
        path = self.folder / name
        assert path.is_file(), f"{deck} wrote no {name}"
        return path


@pytest.fixture(scope="session")
def spice(tmp_path_factory):
    return SpiceRuns(tmp_path_factory.mktemp("spice"))


def run_measure(*arguments, env=None, cwd=None):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    environment["PYTHONPATH"] = str(ROOT) + os.pathsep + environment.get("PYTHONPATH", "")
    environment.update(env or {})
    return subprocess.run(
        [sys.executable, "-m", "lna.measure", *map(str, arguments)],
        cwd=cwd or ROOT, env=environment, capture_output=True, text=True, timeout=120,
    )


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed output line {line!r}"
        figures[name] = float(value)
    return figures
