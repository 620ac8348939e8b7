# ----------------------------------------------------------------------------
# runtime.py  CPU time of the benches, summed from their deck logs
# ----------------------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import deck

CPU_LINE    = re.compile(rf"^{re.escape(deck.CPU_LABEL)}\s+([0-9.]+)\s+s\s*$", re.MULTILINE)
FUNCTION_TT = Path("spec", "function", "tt")
NAME_WIDTH  = 48

# bash writes the decimal mark of its locale
TIMES_FIELD = re.compile(r"^([0-9]+)m([0-9]+[.,][0-9]+)s$")


def group_of(parts):
    """The bench folder that a log lies under (spec/BENCH, also inside a fault's copy), else
    the path down to the log's run folder."""
    if "spec" in parts[:-1]:
        index = len(parts) - 1 - parts[:-1][::-1].index("spec") - 1
        return "/".join(parts[:index + 2])
    return "/".join(parts[:-2]) or "."


def cpu_seconds(log):
    """CPU seconds of one deck log, None when it has no CPU line."""
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    if len(found) > 1:
        raise ValueError(f"{log}: {len(found)} CPU lines")
    return float(found[0])


def collect(folder):
    """CPU seconds and deck count per bench folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no run folder")
    totals = defaultdict(lambda: [0.0, 0])
    for log in sorted(folder.rglob("*.log")):
        seconds = cpu_seconds(log)
        if seconds is None:
            continue
        group = group_of(log.relative_to(folder).parts)
        totals[group][0] += seconds
        totals[group][1] += 1
    if not totals:
        raise ValueError(f"{folder}: no deck log with a CPU line")
    return dict(totals)


def function_time(folder):
    """F, the CPU seconds of the function bench's one deck at tt, and its log."""
    bench = Path(folder) / FUNCTION_TT
    logs = [log for log in sorted(bench.rglob("*.log")) if cpu_seconds(log) is not None]
    if len(logs) != 1:
        raise ValueError(f"{bench}: {len(logs)} deck logs with a CPU line, F needs exactly one")
    seconds = cpu_seconds(logs[0])
    if seconds <= 0:
        raise ValueError(f"{logs[0]}: CPU time {seconds} s, F must be positive")
    return seconds, logs[0]


def parse_times(text):
    """User plus system seconds from the children's line of bash's times."""
    fields = text.split()
    if len(fields) != 2:
        raise ValueError(f"times {text!r}: expected 'USERmS.SSSs SYSTEMmS.SSSs'")
    seconds = 0.0
    for field in fields:
        match = TIMES_FIELD.match(field)
        if not match:
            raise ValueError(f"times {text!r}: cannot read {field!r}")
        seconds += 60 * int(match[1]) + float(match[2].replace(",", "."))
    return seconds


def row(name, count, seconds, function_seconds):
    return f"{name:<{NAME_WIDTH}} {count:>6} {seconds / 60:>9.1f} {seconds / function_seconds:>9.1f}"


def table(totals, function_seconds, whole_seconds=None):
    lines = [f"{'group':<{NAME_WIDTH}} {'decks':>6} {'CPU min':>9} {'F':>9}"]
    for group, (seconds, count) in sorted(totals.items(), key=lambda item: -item[1][0]):
        lines.append(row(group, count, seconds, function_seconds))
    lines.append(row("total of ngspice runs",
                     sum(count for _, count in totals.values()),
                     sum(seconds for seconds, _ in totals.values()),
                     function_seconds))
    if whole_seconds is not None:
        lines.append(row("whole CI run (user + system)", "", whole_seconds, function_seconds))
    return "\n".join(lines)


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m frisk.runtime")
    parser.add_argument("folder", help="run folder, such as build/signoff/frisk")
    parser.add_argument("--times", help="children's line of bash's times, e.g. '312m4.520s 20m1.100s'")
    options = parser.parse_args(arguments)

    try:
        totals = collect(options.folder)
        function_seconds, log = function_time(options.folder)
        whole_seconds = None if options.times is None else parse_times(options.times)
    except (OSError, ValueError) as failure:
        print(f"FAILED: {failure}", file=sys.stderr)
        return 1

    print(f"F = {function_seconds:.2f} s, ngspice CPU time of {log}")
    print(table(totals, function_seconds, whole_seconds))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
