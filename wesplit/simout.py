# ------------------------------------------------------------------------------
# simout.py
# Figures from the lines that signoff sim prints
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from typing import NamedTuple

# unit of a figure, from the end of its name
UNITS = [
    ("_dbm", "dBm"),
    ("_db",  "dB"),
    ("_deg", "deg"),
    ("_ghz", "GHz"),
    ("_ma",  "mA"),
    ("_ua",  "uA"),
    ("_ms",  "mS"),
    ("_mv",  "mV"),
    ("_ns",  "ns"),
    ("_v",   "V"),
]

SPREAD = re.compile(r"^(\S+?)\.\.(\S+?)\(sigma (\S+)\)$")


class Spread(NamedTuple):
    low: float
    high: float
    sigma: float

    def __str__(self):
        return f"{self.low:g} to {self.high:g} (sigma {self.sigma:g})"


def parse_value(text):
    text = text.strip()
    spread = SPREAD.match(text)
    if spread:
        return Spread(*(float(part) for part in spread.groups()))
    return float(text)


def parse_figures(body):
    figures = {}
    for item in body.split(", "):
        name, separator, number = item.partition("=")
        if not separator:
            return None
        try:
            figures[name.strip()] = parse_value(number)
        except ValueError:
            return None
    return figures


# A row's verdict line ("row gain, missed on the schematic: ...") gives the
# row's name where the row missed its limit
def missed_row_name(line):
    if line.startswith("row ") and ", missed" in line:
        return line.removeprefix("row ").split(",")[0]
    return None


def missed_rows(stdout):
    return [name for name in map(missed_row_name, stdout.splitlines()) if name]


# The parts of a run's output that the readers use: the views that it
# names, whether any row missed its limit, and each bench line as the words
# of its head ("ac tt c_wind=0.9 mismatch") and its body.
def scan_run(stdout):
    view, missed_row, lines = None, False, []
    for line in stdout.splitlines():
        if line.startswith("Not a sign-off."):
            view = line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
            continue
        if missed_row_name(line):
            missed_row = True
            continue
        head, separator, body = line.partition(": ")
        words = head.split()
        if separator and len(words) >= 2:
            lines.append((words, body))
    return view, missed_row, lines


# The NAME=VALUE settings of a line's head after its corner, with values
# as numbers where they are ("c_wind=0.9", "gain_low=1.0"). A trailing
# "mismatch" marks the range line of the samples and is not a setting.
def line_settings(words):
    settings = {}
    heads = words[2:-1] if words[-1:] == ["mismatch"] else words[2:]
    for word in heads:
        name, separator, value = word.partition("=")
        if not separator:
            return None
        settings[name] = number_or_text(value)
    return settings


def number_or_text(value):
    try:
        return float(value)
    except ValueError:
        return str(value)


# Rows that carry their own settings (gain_low, c_wind) add lines of those
# settings to a run, so a reader keeps only the lines of the settings that
# it asked for, none by default.
def same_settings(words, wanted=None):
    found = line_settings(words)
    wanted = {name: number_or_text(value) for name, value in (wanted or {}).items()}
    return found == wanted


# Each bench prints "BENCH CORNER: name=value, ..." (a range and its sigma
# for each name over mismatch samples), and the run ends with a line that
# names the views. A bench that printed no line, or a line that is not
# figures, is a problem.
def read_lines(stdout, benches, settings=None):
    lines, problems = [], []
    seen = set()
    view, _, found = scan_run(stdout)
    for words, body in found:
        bench = words[0]
        if bench not in benches or not same_settings(words, settings):
            continue
        seen.add(bench)
        parsed = parse_figures(body)
        if parsed is None:
            problems.append(f"{bench}: {body}")
        else:
            lines.append((f"{' '.join(words)}: {body}", parsed))

    problems += [f"{bench}: no figures printed" for bench in benches if bench not in seen]
    return lines, problems, view


def read_output(stdout, benches, settings=None):
    lines, problems, view = read_lines(stdout, benches, settings)
    figures = {}
    for _, parsed in lines:
        figures.update(parsed)
    return figures, problems, view


def unit(name):
    for suffix, text in UNITS:
        if name.endswith(suffix):
            return text
    return ""

# ==============================================================================
# Command line
# ==============================================================================


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m wesplit.simout",
        description="Read signoff sim's output on standard input and print its figures. "
                    "Exits 1 when a bench printed no figures or a figure asked for is missing.")
    parser.add_argument("benches", nargs="+", metavar="BENCH")
    parser.add_argument("--show", nargs="+", metavar="FIGURE",
                        help="print these figures, one a line with their units, in place of the bench lines")
    parser.add_argument("--at", action="append", default=[], metavar="NAME=VALUE",
                        help="read the lines of a run made with these settings, as signoff sim's --at")
    options = parser.parse_args(argv)

    settings = {}
    for item in options.at:
        name, separator, value = item.partition("=")
        if not separator or not name:
            parser.error(f"--at {item}: expected NAME=VALUE")
        settings[name] = value

    text = sys.stdin.read()
    lines, problems, view = read_lines(text, options.benches, settings)
    figures = {}
    for _, parsed in lines:
        figures.update(parsed)
    if options.show and not problems:
        problems += [f"{name}: not printed" for name in options.show if name not in figures]
    if problems:
        # signoff's own messages explain most failures, so they are passed on
        for line in text.splitlines():
            if line.strip() and not line.startswith(("row ", "Not a sign-off.")):
                print(line, file=sys.stderr)
        for problem in problems:
            print(f"simout: {problem}", file=sys.stderr)
        return 1

    if options.show:
        width = max(len(name) for name in options.show)
        for name in options.show:
            value = figures[name]
            shown = str(value) if isinstance(value, Spread) else f"{value:10.4g}"
            print(f"{name:<{width}}  {shown}  {unit(name)}".rstrip())
    else:
        for line, _ in lines:
            print(line)

    # signoff's verdicts on missed rows follow the figures
    for line in text.splitlines():
        if line.startswith("row ") and (", missed" in line or ", not measured" in line):
            print(line)
    if view:
        print(f"view: {view}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
