# ----------------------------------------------------------------------------
# runtime.py  CPU time of the benches, summed from their deck logs
# ----------------------------------------------------------------------------
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import deck

CPU_LINE = re.compile(rf"^{re.escape(deck.CPU_LABEL)}\s+([0-9.]+)\s+s\s*$", re.MULTILINE)


def group_of(parts):
    """The bench folder that a log lies under (spec/BENCH, also inside a fault's copy), else
    the path down to the log's run folder."""
    if "spec" in parts[:-1]:
        index = len(parts) - 1 - parts[:-1][::-1].index("spec") - 1
        return "/".join(parts[:index + 2])
    return "/".join(parts[:-2]) or "."


def collect(folder):
    """CPU seconds and deck count per bench folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no run folder")
    totals = defaultdict(lambda: [0.0, 0])
    for log in sorted(folder.rglob("*.log")):
        found = CPU_LINE.findall(log.read_text(errors="replace"))
        if not found:
            continue
        if len(found) > 1:
            raise ValueError(f"{log}: {len(found)} CPU lines")
        group = group_of(log.relative_to(folder).parts)
        totals[group][0] += float(found[0])
        totals[group][1] += 1
    if not totals:
        raise ValueError(f"{folder}: no deck log with a CPU line")
    return dict(totals)


def table(totals):
    lines = [f"{'group':<48} {'decks':>6} {'CPU min':>9}"]
    for group, (seconds, count) in sorted(totals.items(), key=lambda item: -item[1][0]):
        lines.append(f"{group:<48} {count:>6} {seconds / 60:>9.1f}")
    lines.append(f"{'total':<48} {sum(c for _, c in totals.values()):>6} "
                 f"{sum(s for s, _ in totals.values()) / 60:>9.1f}")
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 -m frisk.runtime RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(collect(arguments[0])))
    except (OSError, ValueError) as failure:
        print(f"FAILED: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
