"""CPU table of a sign-off run: seconds and simulated ns for every ngspice run it made.

python3 -m melwake.cputable build/signoff/melwake
"""

import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) =\s*([0-9.eE+-]+)")
ANY_TRAN = re.compile(r"^\s*tran\s", re.MULTILINE | re.IGNORECASE)
TRAN = re.compile(r"^\s*tran\s+\S+\s+([0-9.eE+-]+)n(?:\s|$)", re.MULTILINE | re.IGNORECASE)
# a search deck runs its one transient once a case and says how many it ran
SEARCHED = re.compile(r"^search: (\d+) restarts run", re.MULTILINE)


def runs(folder):
    rows = []
    for log in sorted(Path(folder).rglob("run.log")):
        text = log.read_text(errors="replace")
        found = ELAPSED.findall(text)
        deck = log.with_name("run.sp")
        if not deck.is_file():
            raise ValueError(f"{deck}: no deck beside the log")
        deck_text = deck.read_text(errors="replace")
        stop = TRAN.findall(deck_text)
        if not stop and ANY_TRAN.search(deck_text):
            raise ValueError(f"{deck}: a tran whose stop time is not in ns")
        simulated = float(stop[-1]) if stop else None
        searched = SEARCHED.findall(text)
        if simulated is not None and searched:
            simulated *= int(searched[-1])
        # a run that stopped early has no elapsed time; it stays in the table as unfinished
        try:
            seconds = float(found[-1]) if found else None
        except ValueError:
            raise ValueError(f"{log}: unreadable elapsed time {found[-1]!r}") from None
        rows.append((str(log.parent.relative_to(folder)), seconds, simulated))
    if not rows:
        raise ValueError(f"{folder}: no ngspice run logs")
    return rows


def table(rows):
    lines = ["| run | seconds | simulated ns |", "|---|---|---|"]
    for name, seconds, simulated in rows:
        ns = f"{simulated:g}" if simulated is not None else "dc"
        time = f"{seconds:.1f}" if seconds is not None else "did not finish"
        lines.append(f"| {name} | {time} | {ns} |")
    finished = [row[1] for row in rows if row[1] is not None]
    lines.append(f"| all finished runs | {sum(finished):.1f} | |")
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
