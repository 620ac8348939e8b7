# ----------------------------------------------------------------------------
# tester.py  Unwanted-sideband power log from the model
# ----------------------------------------------------------------------------
import json
import math
import sys
from pathlib import Path

from . import deck, fit

# differential load of the power reading
LOAD_OHM = 100.0


def dbm(peak):
    return 10 * math.log10(peak ** 2 / (2 * LOAD_OHM) / 1e-3) if peak > 0 else -math.inf


def read_codes(path):
    code_sets = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise ValueError(f"{path}:{number}: expected GTRIM PTRIM")
        code_sets.append((int(fields[0]), int(fields[1])))
    if not code_sets:
        raise ValueError(f"{path}: no code sets")
    return code_sets


def measure_with(params, folder, point=deck.TRIM_POINT, **sources):
    """A tester on the model: each pass is one model run through the code sets asked."""
    def measure(codes_path, log_path):
        code_sets = read_codes(codes_path)
        name = f"tester_{Path(codes_path).stem}"
        results = fit.output_rejection(params, folder, name, code_sets, point, **sources)
        lines = [f"{gtrim} {ptrim} {dbm(unwanted):.4f}" for (gtrim, ptrim), (_, unwanted) in zip(code_sets, results)]
        Path(log_path).write_text("\n".join(lines) + "\n")

    return measure


def main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m frisk.tester PARAMETERS_JSON CODES_FILE LOG_FILE", file=sys.stderr)
        return 2
    params = json.loads(Path(arguments[0]).read_text())
    codes_path, log_path = Path(arguments[1]), Path(arguments[2])
    measure_with(params, codes_path.parent)(codes_path, log_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
