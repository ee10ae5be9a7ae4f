"""ngspice session tests"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

DECK = """* divider
v1 top 0 1
r1 top mid 1k
r2 mid 0 3k
.end
"""


def session(tmp_path, steps):
    """Run steps against one session in a fresh interpreter, since the library holds one circuit per process."""
    (tmp_path / "divider.sp").write_text(DECK)
    script = "\n".join([
        "import sys",
        f"sys.path.insert(0, {str(ROOT)!r})",
        "from sustainbitcells.ngspice import NgspiceError, Session",
        f"spice = Session({str(tmp_path / 'session.log')!r})",
        f"spice.command('source {tmp_path / 'divider.sp'}')",
        "try:",
        *[f"    {step}" for step in steps],
        "except NgspiceError as error:",
        "    print('refused:', error)",
        "    sys.exit(3)",
    ])
    done = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, cwd=tmp_path)
    print(done.stdout.strip() or done.stderr.strip()[-500:])
    return done


def test_operating_point_by_hand(tmp_path):
    done = session(tmp_path, ["spice.command('op')", "print(float(spice.vector('v(mid)')[0]))"])

    assert done.returncode == 0
    assert float(done.stdout.split()[-1]) == pytest.approx(0.75)


@pytest.mark.parametrize("step, problem", [
    ("spice.command('dc vnothere 0 1 0.1')", "not in the circuit"),
    ("spice.command('nosuchcommand')", "no such command"),
    ("spice.command('op'); spice.vector('v(nowhere)')", "no vector v(nowhere)"),
])
def test_failure_is_refused(tmp_path, step, problem):
    done = session(tmp_path, [step])

    assert done.returncode == 3
    assert problem in done.stdout
    assert (tmp_path / "session.log").is_file()


def test_second_session_is_refused(tmp_path):
    done = session(tmp_path, ["Session('other.log')"])

    assert done.returncode == 3
    assert "already running" in done.stdout
