"""Provenance of recorded runs"""

import subprocess

DESIGN_SOURCES = ("sustainbitcells", "xschem", "sizing/sizing.toml", "signoff", "benches")


def design_commit(root):
    """Return the commit of the design, marked dirty only where its sources differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    changed = subprocess.run(["git", "status", "--porcelain", "--", *DESIGN_SOURCES], cwd=root,
                             capture_output=True, text=True)
    if head.returncode != 0 or changed.returncode != 0:
        return "unknown"
    return head.stdout.strip() + ("-dirty" if changed.stdout.strip() else "")
