"""What signoff gives a command bench, and the bench's ngspice session"""

import math
import os
from dataclasses import dataclass
from pathlib import Path

from .ngspice import Session

# one thread for each run, as signoff shares the cores among runs
SETTINGS = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")


class BenchError(RuntimeError):
    """An environment that signoff should have set and did not, or a figure that is no number."""


@dataclass(frozen=True)
class Setup:
    corner: str
    seed: str
    vdd: float
    folder: Path
    header: Path
    netlist: Path

    @property
    def sample(self):
        return f"sample {self.seed}" if self.seed else "nominal"


def setup(environment=None):
    """Return the corner, sample, supply and files that signoff set for one run of a command bench."""
    environment = os.environ if environment is None else environment
    try:
        found = Setup(environment["SIGNOFF_CORNER"], environment.get("SIGNOFF_SEED", ""),
                      float(environment["SIGNOFF_VDD"]), Path(environment["SIGNOFF_DIR"]),
                      Path(environment["SIGNOFF_HEADER"]), Path(environment["SIGNOFF_NETLIST"]))
    except KeyError as error:
        raise BenchError(f"environment variable {error.args[0]} is not set") from None
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {environment['SIGNOFF_VDD']!r}") from None
    for path in (found.header, found.netlist):
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return found


def start_session(log_path):
    """Start the run's ngspice session on one thread."""
    os.environ["OMP_NUM_THREADS"] = "1"
    started = Session(log_path)
    for setting in SETTINGS:
        started.command(setting)
    return started


def print_figures(figures):
    """Print every figure as 'name = value' for signoff, or none of them if any is not finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
