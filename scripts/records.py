"""Writes an off-CI record (doc/*.rst) from the logs of `signoff sim` runs named BENCH__CORNER.log."""
import argparse
import re
import sys
from pathlib import Path

ROW = re.compile(r"^row (\S+), ([^:]+): (.*)$")
FIGURES = re.compile(r"^(\S+) (\S+): ((?:[A-Za-z0-9_]+=\S+(?:, )?)+?)(?: and (\d+) more)?$")
RUNS = re.compile(r"runs in (\S+)$")
VALUE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
FAILURE = re.compile(r"^(\S+) (\S+): (.*)$")
CORNER = re.compile(r'name = "(\S+)"\nprocess = "(\S+)"\nvdd = (\S+)\ntemp = (\S+)\n(?:res = "(\S+)")?')


def read_log(path):
    """Rows, figures and failure lines of one log; a log with none of them is an error.

    signoff shortens a long line of figures to its first ones and "and N more". The whole set is
    then read from the bench's command.log in the run's folder, which the log's last line names.
    """
    rows, figures, failures = [], {}, []
    shortened = None
    folder = None
    for line in path.read_text().splitlines():
        found = RUNS.search(line)
        if line.startswith("Not a sign-off"):
            if found:
                folder = Path(found.group(1))
            continue
        found = ROW.match(line)
        if found:
            rows.append(found.groups())
            continue
        found = FIGURES.match(line)
        if found:
            for pair in found.group(3).split(", "):
                name, value = pair.split("=", 1)
                figures[name] = value
            if found.group(4):
                shortened = (found.group(1), found.group(2), len(figures) + int(found.group(4)))
            continue
        found = FAILURE.match(line)
        if found:
            failures.append(found.group(3))
    if shortened:
        figures = read_command_log(path, folder, *shortened)
    if not rows and not figures and not failures:
        raise ValueError(f"{path}: no row, figure or failure in the log")
    return rows, figures, failures


def read_command_log(path, folder, bench, corner, count):
    if folder is None:
        raise ValueError(f"{path}: figures are shortened and the log names no run folder")
    log = folder / bench / corner / "command.log"
    if not log.is_file():
        raise ValueError(f"{path}: figures are shortened and {log} is missing")
    figures = {}
    for line in log.read_text().splitlines():
        found = VALUE.match(line.strip())
        if found:
            figures[found.group(1)] = found.group(2)
    if len(figures) != count:
        raise ValueError(f"{log}: {len(figures)} figures, the log announced {count}")
    return figures


def list_table(header, records):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for record in [header] + records:
        lines.append(f"   * - {record[0]}")
        lines += [f"     - {cell}" for cell in record[1:]]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("mode", choices=("rows", "figures"))
    parser.add_argument("logs", nargs="+", type=Path)
    parser.add_argument("--config", type=Path, required=True, help="configuration with the corners")
    parser.add_argument("--title", required=True)
    parser.add_argument("--intro", required=True)
    parser.add_argument("--run", required=True, help="the run that made the logs")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--void", action="append", default=[], metavar="FIGURE=REASON",
                        help="a figure that the bench of these runs measured wrongly: its values "
                             "are marked not valid and listed with the reason")
    args = parser.parse_args(argv)

    voids = {}
    for entry in args.void:
        name, _, reason = entry.partition("=")
        if not name or not reason:
            raise ValueError(f"--void {entry}: FIGURE=REASON expected")
        voids[name] = reason
    records, misses = [], []
    for log in sorted(args.logs):
        bench, corner = log.stem.split("__")
        rows, figures, failures = read_log(log)
        if args.mode == "rows":
            for row, verdict, detail in rows:
                records.append([bench, corner, row, verdict, detail])
                if not verdict.startswith(("met", "measured")):
                    misses.append(f"{row} at {corner} ({bench}): {verdict}, {detail}")
        else:
            if not figures and not failures:
                raise ValueError(f"{log}: no figures")
            for name, value in figures.items():
                if name in voids:
                    records.append([bench, corner, name, f"{value} (not valid)"])
                    misses.append(f"{name} at {corner} ({bench}): not valid, {voids[name]}")
                else:
                    records.append([bench, corner, name, value])
        misses += [f"{bench} at {corner}: {failure}" for failure in failures]

    unused = set(voids) - {record[2] for record in records}
    if unused:
        raise ValueError(f"--void names no figure of these logs: {', '.join(sorted(unused))}")

    corners, pending = [], [args.config]
    while pending:
        text = Path(pending.pop()).read_text()
        corners += CORNER.findall(text)
        pending += re.findall(r'^include = "(\S+)"', text, re.M)
    if not corners:
        raise ValueError(f"{args.config}: no corner found")
    used = {record[1] for record in records}

    out = [args.title, "=" * len(args.title), "", args.intro, "",
           f"Run: {args.run}.", "",
           "This file is generated by scripts/records.py from the logs of those runs.", ""]
    out += list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Passives"],
                      [list(corner[:4]) + [corner[4] or "typical"] for corner in corners
                       if corner[0] in used])
    header = (["Bench", "Corner", "Row", "Verdict", "Figure"] if args.mode == "rows"
              else ["Bench", "Corner", "Figure", "Value"])
    out += ["", "Results", "-------", ""] + list_table(header, records)
    out += ["", "Misses and failures", "-------------------", ""]
    out += [f"- {miss}" for miss in misses] or ["None."]
    args.out.write_text("\n".join(out) + "\n")
    print(f"records: {len(records)} entries, {len(misses)} misses or failures, written to {args.out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)
