# ------------------------------------------------------------------------------
# simout.py
# Figures from the lines that signoff sim prints
# ------------------------------------------------------------------------------


def parse_figures(body):
    figures = {}
    for item in body.split(", "):
        name, separator, number = item.partition("=")
        if not separator:
            return None
        try:
            figures[name.strip()] = float(number)
        except ValueError:
            return None
    return figures


# Each bench prints "BENCH CORNER: name=value, ..." and the run ends with a
# line that names the views. A bench that printed no line, or a line that is
# not figures, is a problem.
def read_output(stdout, benches):
    figures, problems, view = {}, [], None
    seen = set()
    for line in stdout.splitlines():
        if line.startswith("Not a sign-off."):
            view = line.removeprefix("Not a sign-off.").split("; runs in")[0].strip()
            continue
        head, separator, body = line.partition(": ")
        bench = head.split(" ")[0] if separator else None
        if bench not in benches:
            continue
        seen.add(bench)
        parsed = parse_figures(body)
        if parsed is None:
            problems.append(f"{bench}: {body}")
        else:
            figures.update(parsed)

    problems += [f"{bench}: no figures printed" for bench in benches if bench not in seen]
    return figures, problems, view
