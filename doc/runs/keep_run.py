#!/usr/bin/env python3
# Keep the table of a sign-off run

import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from sustainbitcells import runs  # noqa: E402

RUN = ROOT / "build" / "signoff" / "sram16x16"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: keep_run.py [NAME], which writes doc/runs/signoff-DATE-NAME.md", file=sys.stderr)
        return 2
    report = RUN / "report.json"
    table = RUN / "spec" / "table.md"
    for path in (report, table):
        if not path.is_file():
            print(f"keep_run: {path} is missing; run signoff run signoff/sram16x16.toml first", file=sys.stderr)
            return 1
    data = json.loads(report.read_text())
    commit = runs.design_commit(ROOT)
    today = datetime.date.today().isoformat()
    checks = ", ".join(f"{name} {check['status']}" for name, check in data["checks"].items())

    # copy the row table, then add the goals and figures
    lines = [f"# Sign-off run of {today}", "",
             f"Written by `doc/runs/keep_run.py` from the run of `signoff run signoff/sram16x16.toml` "
             f"(signoff {data['version']}) on {today}, on the design of commit {commit}. The rows are copied "
             f"from the run's spec/table.md, the goals and figures from its report.json. Bench cell ran on the "
             f"extracted cells with seeds 1 to 40 at each corner.", "",
             f"Verdict: {data['verdict']}. Checks: {checks}.", "",
             table.read_text().strip(), "", "Goals and figures of the same run:", "",
             "| Figure | Value |", "|---|---|"]
    lines += [f"| {name} | {value:.5g} |" for name, value in sorted(data["figures"].items())]
    target = ROOT / "doc" / "runs" / (f"signoff-{today}-{argv[0]}.md" if argv else f"signoff-{today}.md")
    target.write_text("\n".join(lines) + "\n")
    print(f"keep_run: wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
