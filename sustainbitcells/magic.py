"""Magic batch runner"""

import os
import subprocess
from pathlib import Path

from .layout import Layout


class MagicError(RuntimeError):
    pass


def kit_file(description, *parts):
    """Return a file of the sky130A kit's libs.tech folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set")
    path = Path(root, "sky130A", "libs.tech", *parts)
    if not path.is_file():
        raise MagicError(f"no {description} at {path}")
    return path


def magicrc():
    return kit_file("Magic start-up file", "magic", "sky130A.magicrc")


def run(script, cwd, log, what, timeout):
    """Run Magic in batch on a Tcl script, keep its output in log and return the finished run."""
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(script)]
    try:
        result = subprocess.run(command, cwd=cwd, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=timeout)
    except FileNotFoundError as error:
        raise MagicError("magic is not on PATH") from error
    except subprocess.TimeoutExpired as error:
        raise MagicError(f"Magic ran past {timeout} s on {what}, see {log}") from error
    log.write_text(result.stdout + result.stderr)
    return result


def build(layout: Layout, build_dir: Path, timeout=300):
    """Write the cell's Tcl, run Magic on it, and return the paths of the views."""
    build_dir = Path(build_dir).resolve()
    folders = {kind: build_dir / kind for kind in ("tcl", "mag", "gds", "lef", "log")}
    for folder in folders.values():
        folder.mkdir(parents=True, exist_ok=True)
    views = {
        "mag": folders["mag"] / f"{layout.name}.mag",
        "gds": folders["gds"] / f"{layout.name}.gds",
        "lef": folders["lef"] / f"{layout.name}.lef",
    }
    for path in views.values():
        path.unlink(missing_ok=True)

    # write the script and run it
    script = folders["tcl"] / f"{layout.name}.tcl"
    script.write_text(layout.tcl(folders["mag"], views["gds"], views["lef"]))
    log = folders["log"] / f"{layout.name}.magic.log"
    result = run(script, folders["mag"], log, layout.name, timeout)

    # refuse a failed run or an empty cell
    if result.returncode != 0:
        raise MagicError(f"Magic exited {result.returncode} on {layout.name}, see {log}")
    errors = [line for line in (result.stdout + result.stderr).splitlines() if line.lower().startswith("error")]
    if errors:
        raise MagicError(f"Magic reported '{errors[0]}' on {layout.name}, see {log}")
    for kind, path in views.items():
        if not path.is_file() or path.stat().st_size == 0:
            raise MagicError(f"Magic wrote no {kind} view of {layout.name}, see {log}")
    if "<< " not in views["mag"].read_text().split("<< labels >>")[0]:
        raise MagicError(f"Magic left {layout.name} empty, see {log}")
    return views
