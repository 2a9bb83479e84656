#!/usr/bin/env python3
# ==============================================================================
# readme_results.py : results table of README.md from a sign-off run
# ==============================================================================

import argparse
import json
import re
import subprocess
import sys
from pathlib import Path

BEGIN = "<!-- results begin -->"
END   = "<!-- results end -->"
KINDS = {"configured", "schematic"}


def table_section(folder, commit):
    table = (folder / "spec" / "table.md").read_text().strip()
    report = json.loads((folder / "report.json").read_text())
    verdict = report.get("verdict")
    if not verdict or not table.startswith("| Row |"):
        raise ValueError(f"{folder} holds no finished sign-off run")
    kinds = {line.rsplit(",", 1)[-1] for line in (folder / "spec" / "values.csv").read_text().splitlines()[1:]}
    if not kinds <= KINDS:
        raise ValueError(f"{folder} holds netlists of kind {', '.join(sorted(kinds - KINDS))}, which the text does not describe")
    return "\n".join([
        f"The table below was written by `doc/readme_results.py` from `signoff run signoff/satvo.toml` on commit "
        f"{commit}, whose verdict was {verdict}, at the corners named in each row. Transistor rows come from the "
        "comparator's extraction, and a status that reads on the schematic marks a bench that also holds a "
        "schematic block (the sampling switch and the DAC, so also the whole converter, whose comparator is still "
        "the extraction). SNDR rows are model figures, whose parameters come from block runs of the same kind at "
        "the same corner, and the flow rows come from the routed controller. Open rows are listed with their "
        "reasons in `signoff/pending`.",
        "",
        table,
    ])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/satvo", help="folder of the sign-off run")
    parser.add_argument("--readme", default="README.md")
    arguments = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True).stdout.strip()
    readme = Path(arguments.readme).read_text()
    if readme.count(BEGIN) != 1 or readme.count(END) != 1:
        sys.exit(f"{arguments.readme} needs one pair of result markers")
    section = table_section(Path(arguments.run), commit)
    Path(arguments.readme).write_text(re.sub(rf"(?s){re.escape(BEGIN)}.*{re.escape(END)}", lambda _: f"{BEGIN}\n{section}\n{END}", readme))


if __name__ == "__main__":
    main()
