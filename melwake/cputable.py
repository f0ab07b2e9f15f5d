"""CPU table of a sign-off run: seconds and simulated ns for every ngspice run it made.

python3 -m melwake.cputable build/signoff/melwake
"""

import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) =\s*([0-9.eE+-]+)")
TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.eE+-]+)n\s*$", re.MULTILINE | re.IGNORECASE)


def runs(folder):
    rows = []
    for log in sorted(Path(folder).rglob("run.log")):
        text = log.read_text(errors="replace")
        found = ELAPSED.findall(text)
        if not found:
            raise ValueError(f"{log}: no elapsed time, so the run did not finish")
        deck = log.with_name("run.sp")
        stop = TRAN.findall(deck.read_text()) if deck.is_file() else []
        simulated = float(stop[-1]) if stop else None
        rows.append((str(log.parent.relative_to(folder)), float(found[-1]), simulated))
    if not rows:
        raise ValueError(f"{folder}: no ngspice run logs")
    return rows


def table(rows):
    lines = ["| run | seconds | simulated ns |", "|---|---|---|"]
    for name, seconds, simulated in rows:
        ns = f"{simulated:g}" if simulated is not None else "dc"
        lines.append(f"| {name} | {seconds:.1f} | {ns} |")
    lines.append(f"| all | {sum(row[1] for row in rows):.1f} | |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m melwake.cputable RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(runs(argv[1])))
    except (OSError, ValueError) as error:
        print(f"cputable: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
