# ----------------------------------------------------------------------------
# procedure.py  Production trim of the gain and phase codes
# ----------------------------------------------------------------------------
import argparse
import math
import os
import re
import shlex
import subprocess
import sys
from pathlib import Path

CODES = range(16)
DEFAULT_CODE = 8
INTEGER = re.compile(r"[+-]?[0-9]+")
DECIMAL = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


class TrimError(Exception):
    pass


class LogError(TrimError):
    def __init__(self, path, message, line=None):
        self.path = Path(path)
        self.line = line
        place = f"{path}:{line}" if line is not None else f"{path}"
        super().__init__(f"{place}: {message}")


class TesterError(TrimError):
    pass


# ============================================================================
# Files
# ============================================================================

def write_atomic(path, text):
    path = Path(path)
    temporary = path.with_name(f".{path.name}.{os.getpid()}.tmp")
    stream = open(temporary, "x")
    try:
        with stream:
            stream.write(text)
            stream.flush()
            os.fsync(stream.fileno())
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


def write_codes(path, code_sets):
    write_atomic(path, "".join(f"{gtrim} {ptrim}\n" for gtrim, ptrim in code_sets))


def write_code(path, gtrim, ptrim):
    if gtrim not in CODES or ptrim not in CODES:
        raise ValueError(f"code {gtrim} {ptrim} outside 0..15")
    write_atomic(path, f"gtrim = {gtrim}\nptrim = {ptrim}\n")


def parse_power(field):
    """The power as a float, or None when the field is not a number at all."""
    if DECIMAL.fullmatch(field):
        return float(field)
    # nan and inf spelt any way float() takes them, so they are reported as non-finite
    try:
        value = float(field)
    except ValueError:
        return None
    return None if math.isfinite(value) else value


def read_log(path, code_sets):
    path = Path(path)
    code_sets = [tuple(codes) for codes in code_sets]
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LogError(path, "no power log") from None
    except UnicodeDecodeError:
        raise LogError(path, "not a text file") from None
    except OSError as error:
        raise LogError(path, f"unreadable ({error.strerror})") from None

    powers = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        if len(powers) == len(code_sets):
            raise LogError(path, f"more lines than the {len(code_sets)} code sets asked", number)
        fields = stripped.split()
        if len(fields) != 3:
            raise LogError(path, f"{len(fields)} fields, expected GTRIM PTRIM POWER_DBM", number)

        gtrim, ptrim, power = fields
        if not (INTEGER.fullmatch(gtrim) and INTEGER.fullmatch(ptrim)):
            raise LogError(path, f"codes '{gtrim} {ptrim}' are not integers", number)
        asked = code_sets[len(powers)]
        if (int(gtrim), int(ptrim)) != asked:
            raise LogError(path, f"code set {gtrim} {ptrim}, asked {asked[0]} {asked[1]}", number)
        value = parse_power(power)
        if value is None:
            raise LogError(path, f"power '{power}' is not a number", number)
        if not math.isfinite(value):
            raise LogError(path, f"power '{power}' is not finite", number)
        powers.append(value)

    if not powers and code_sets:
        raise LogError(path, f"empty, expected {len(code_sets)} lines")
    if len(powers) < len(code_sets):
        raise LogError(path, f"short, {len(powers)} of {len(code_sets)} lines")
    return powers


# ============================================================================
# Passes
# ============================================================================

def measure_pass(measure, workdir, name, code_sets):
    """Code set of lowest unwanted power, the first measured among equals."""
    codes_path = workdir / f"{name}.codes"
    log_path = workdir / f"{name}.log"
    write_codes(codes_path, code_sets)
    # A log left by an earlier run would pass for this one if the tester wrote none.
    log_path.unlink(missing_ok=True)
    measure(codes_path, log_path)
    powers = read_log(log_path, code_sets)
    return min(zip(powers, code_sets), key=lambda pair: pair[0])[1]


def trim(measure, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    gtrim, _ = measure_pass(measure, workdir, "pass1", [(code, DEFAULT_CODE) for code in CODES])
    _, ptrim = measure_pass(measure, workdir, "pass2", [(gtrim, code) for code in CODES])

    # The phase code pulls the gain by up to about one step through a cross term,
    # so the neighbouring gain codes are measured again at the chosen phase code.
    near = [code for code in (gtrim - 1, gtrim, gtrim + 1) if code in CODES]
    gtrim, _ = measure_pass(measure, workdir, "pass3", [(code, ptrim) for code in near])
    return gtrim, ptrim


def run(measure, workdir, out):
    gtrim, ptrim = trim(measure, workdir)
    write_code(out, gtrim, ptrim)
    return gtrim, ptrim


# ============================================================================
# Command line
# ============================================================================

def tester(command):
    """Measure function that runs the tester command with the codes and log files appended."""
    try:
        words = shlex.split(command)
    except ValueError as error:
        raise TesterError(f"tester command: {error}") from None
    if not words:
        raise TesterError("empty tester command")

    def measure(codes_path, log_path):
        # tester output goes beside the log, to keep stdout for the result
        output = Path(log_path).with_suffix(".out")
        with open(output, "w") as stream:
            try:
                finished = subprocess.run(words + [str(codes_path), str(log_path)],
                                          stdin=subprocess.DEVNULL, stdout=stream,
                                          stderr=subprocess.STDOUT)
            except OSError as error:
                raise TesterError(f"{words[0]}: {error.strerror}") from None
        status = finished.returncode
        if status < 0:
            raise TesterError(f"tester killed by signal {-status} on {codes_path}, output in {output}")
        if status:
            raise TesterError(f"tester exited with status {status} on {codes_path}, output in {output}")

    return measure


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m frisk.procedure",
                                     description="Production trim of the FRISK gain and phase codes.")
    parser.add_argument("--tester", required=True, metavar="COMMAND",
                        help="run as COMMAND CODES_FILE LOG_FILE for each pass")
    parser.add_argument("--work", required=True, type=Path, metavar="DIR",
                        help="folder for the code sets, power logs and tester output")
    parser.add_argument("--out", required=True, type=Path, metavar="FILE",
                        help="file for the chosen code")
    args = parser.parse_args(argv)

    try:
        if not args.out.parent.is_dir():
            raise TrimError(f"{args.out}: no folder {args.out.parent}")
        gtrim, ptrim = run(tester(args.tester), args.work, args.out)
    except TrimError as error:
        print(f"frisk.procedure: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"frisk.procedure: {error.filename or ''}: {error.strerror}", file=sys.stderr)
        return 1

    print(f"gtrim = {gtrim}")
    print(f"ptrim = {ptrim}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
