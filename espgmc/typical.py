"""`make`: every bench of the filter at typical, with its figures and the rows that missed.

`signoff sim` exits 1 both when a row misses and when a bench cannot run, so its
output is read line by line. A line that is neither a figure, a row nor the closing
note counts as a failure.
"""

import argparse
import errno
import os
import pty
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_FIGURE = re.compile(rf"^[A-Za-z_]\w*={_NUMBER}(?:\.\.{_NUMBER})?(?:\(sigma {_NUMBER}\))?$")
_BENCH = re.compile(r"^([^\s:]+) ([^\s:]+)((?: [^\s:]+)*): (.*)$")
_ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b[^:]*: (.*)$")
_CLOSING = "Not a sign-off."
# a long figure line ends with the count of figures it leaves out
_MORE = re.compile(r" and \d+ more$")


@dataclass
class Outcome:
    figures: dict = field(default_factory=dict)
    met: list = field(default_factory=list)
    missed: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)


def _figures(payload):
    items = _MORE.sub("", payload).split(", ")
    return items if all(_FIGURE.match(item) for item in items) else None


def classify(text, status, benches):
    """Sort the output of one `signoff sim` call into figures, met and missed rows, and failures."""
    outcome = Outcome()
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue

        row = _ROW.match(line)
        if row:
            name, verdict, detail = row.groups()
            if verdict == "met":
                outcome.met.append(name)
            elif verdict == "missed":
                outcome.missed[name] = detail
            else:
                outcome.failures.append(f"row {name} not measured: {detail}")
            continue

        if line.startswith(_CLOSING):
            continue

        bench = _BENCH.match(line)
        if bench and bench.group(1) in benches:
            figures = _figures(bench.group(4))
            if figures is not None:
                outcome.figures.setdefault(bench.group(1), []).extend(figures)
                continue
            outcome.failures.append(f"bench {bench.group(1)}: {bench.group(4)}")
            continue

        outcome.failures.append(f"unread line: {line}")

    for name in benches:
        if name not in outcome.figures:
            outcome.failures.append(f"bench {name} printed no figure")
    if status not in (0, 1):
        outcome.failures.append(f"signoff sim exited with {status}")
    elif status == 1 and not outcome.missed and not outcome.failures:
        outcome.failures.append("signoff sim exited with 1 but no row missed")
    return outcome


def summary(outcome, benches):
    lines = [f"typical: {len(benches)} benches, {len(outcome.met)} rows met, {len(outcome.missed)} missed"]
    for name, detail in outcome.missed.items():
        lines.append(f"missed: {name}: {detail}")
    for failure in outcome.failures:
        lines.append(f"could not run: {failure}")
    if not outcome.missed and not outcome.failures:
        lines.append("every row that reads these benches met at typical")
    return "\n".join(lines)


def run(command):
    """Run a command on a terminal, so that its output arrives line by line, and echo it."""
    leader, follower = pty.openpty()
    process = subprocess.Popen(command, stdout=follower, stderr=follower, stdin=subprocess.DEVNULL)
    os.close(follower)
    chunks = []
    while True:
        try:
            chunk = os.read(leader, 4096)
        except OSError as failure:
            # the terminal reports EIO once the command and its children have closed it
            if failure.errno != errno.EIO:
                raise
            break
        if not chunk:
            break
        text = chunk.decode(errors="replace").replace("\r\n", "\n")
        sys.stdout.write(text)
        sys.stdout.flush()
        chunks.append(text)
    os.close(leader)
    return "".join(chunks), process.wait()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espgmc.typical")
    parser.add_argument("config")
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default="build/typical")
    args = parser.parse_args(argv)

    command = ["signoff", "sim", args.config, *args.benches, "--corner", "tt", "-j", str(args.jobs),
               "--out", args.out]
    print(" ".join(command), flush=True)
    try:
        text, status = run(command)
    except OSError as failure:
        print(f"could not run: {failure}")
        return 1
    Path(args.out).mkdir(parents=True, exist_ok=True)
    Path(args.out, "sim.txt").write_text(text)

    outcome = classify(text, status, args.benches)
    print()
    print(summary(outcome, args.benches))
    return 1 if outcome.failures else 0


if __name__ == "__main__":
    sys.exit(main())
