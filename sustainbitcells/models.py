"""Model headers of the kit"""

from .magic import kit_file

PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class ModelError(RuntimeError):
    pass


def section(process, mismatch):
    """Return the lines of one section of the kit's model library, with absolute paths.

    ngspice took 13 s to load a deck through '.lib FILE SECTION' and 3 s with
    the section's own lines, so headers hold those lines, as signoff's do.
    """
    if process not in PROCESSES:
        raise ModelError(f"unknown process {process!r}")
    name = f"{process}_mm" if mismatch else process
    path = kit_file("model library", "combined", "sky130.lib.spice")
    lines, inside = [], False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".lib", name]:
            inside = True
        elif inside and words[:1] == [".endl"]:
            return lines
        elif inside and words[:1] == [".include"]:
            lines.append(f".include {path.parent / words[1].strip(chr(34))}")
        elif inside and words[:1] == [".param"]:
            lines.append(line.strip())
    raise ModelError(f"{path} has no complete section {name}")


def header(process, temp, vdd, seed=None):
    """Return a bench header: the process section, with mismatch when a seed is given."""
    title = f"* {process} {temp} C " + (f"sample {seed}" if seed is not None else "nominal")
    lines = [title, *section(process, mismatch=seed is not None)]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"
