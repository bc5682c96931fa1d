#!/usr/bin/env python3
# =============================================================================
# gather.py     Figures of every bench at every crossing, one table
# =============================================================================

import argparse
import math
import os
import re
import sys
import tomllib

ROWS = "signoff/spanfold.toml"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Lines that signoff reads as figures, as ngspice's print and meas and the
# post-processing scripts write them.
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)")
SUMMARY = re.compile(r"(\w[\w-]*) (\S+): (.*)")
VALUES = re.compile(r"\w+=\S+(?:, \w+=\S+)*(?: and \d+ more)?")


class MissingOutput(RuntimeError):
    pass


# =============================================================================
# Inputs
# =============================================================================

def load_toml(path):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def corner_names(config):
    return [corner["name"] for corner in config.get("corner", [])]


def bench_settings(config, names):
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    unknown = [name for name in names if name not in benches]
    if unknown:
        raise MissingOutput(f"no bench {', '.join(unknown)} in the "
                            f"configuration")
    return {name: benches[name] for name in names}


def sign_off_rows(path):
    """{figure: [(row, min, max)]} of the spec rows of a sign-off
    configuration and the files that it includes."""
    found = {}
    waiting = [path]
    while waiting:
        config = load_toml(waiting.pop(0))
        include = config.get("include", [])
        waiting += [include] if isinstance(include, str) else list(include)
        for row in config.get("spec", []):
            found.setdefault(row["figure"], []).append(
                (row["name"], row.get("min"), row.get("max")))
    return found


def read_summaries(path):
    """{(bench, corner): text} of the lines that signoff sim prints for
    each run."""
    if not os.path.isfile(path):
        raise MissingOutput(f"{path}: no log of signoff sim")
    found = {}
    with open(path) as handle:
        for line in handle:
            match = SUMMARY.fullmatch(line.rstrip("\n"))
            if match and match[1] != "row":
                found[(match[1], match[2])] = match[3]
    return found


def read_figures(paths):
    """{name: value} of the figure lines of the logs, in the order first
    printed. A name printed again takes its last value, as signoff does,
    and a value that is not a number is kept as None."""
    figures = {}
    for path in paths:
        if not os.path.isfile(path):
            raise MissingOutput(f"{path}: no bench output")
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE.match(line)
                if not match:
                    continue
                # an ac print gives a real value as "real,0.0e+00"
                number = re.fullmatch(rf"({NUMBER})(?:,-?0\.0*e\+00)?",
                                      match[2])
                figures[match[1].lower()] = float(number[1]) if number else None
    return figures


def run_logs(folder, bench):
    if "command" in bench:
        return [os.path.join(folder, "command.log")]
    logs = [os.path.join(folder, "run.log")]
    if "post" in bench:
        logs.append(os.path.join(folder, "post.log"))
    return logs


# =============================================================================
# Gathering
# =============================================================================

def gather(config, summaries, runs, names):
    """{(bench, corner): figures} of the runs that worked and
    {(bench, corner): message} of those that failed."""
    benches = bench_settings(config, names)
    figures, failures = {}, {}
    for name, bench in benches.items():
        for corner in corner_names(config):
            if (name, corner) not in summaries:
                raise MissingOutput(f"signoff sim printed nothing for "
                                    f"{name} at {corner}")
            text = summaries[(name, corner)]
            if not VALUES.fullmatch(text):
                failures[(name, corner)] = text
                continue
            folder = os.path.join(runs, "spec", name,
                                  re.sub(r"[^\w.+-]", "_", corner))
            found = read_figures(run_logs(folder, bench))
            printed = [word.split("=")[0]
                       for word in text.split(" and ")[0].split(", ")]
            absent = [word for word in printed if word not in found]
            if absent:
                raise MissingOutput(f"{name} at {corner}: "
                                    f"{', '.join(absent)} in the summary but "
                                    f"in no log of {folder}")
            figures[(name, corner)] = found
    return figures, failures


def figure_names(figures, names, corners, chosen=None):
    """Each bench's figures in the order printed, less those that are text
    at every corner. A bench in chosen lists those figures alone, in that
    order."""
    chosen = chosen or {}
    ordered = []
    for name in names:
        if name in chosen:
            ordered += [(name, figure) for figure in chosen[name]]
            continue
        seen = {}
        for corner in corners:
            for figure, value in figures.get((name, corner), {}).items():
                seen[figure] = seen.get(figure, False) or value is not None
        ordered += [(name, figure) for figure, numeric in seen.items()
                    if numeric]
    return ordered


def chosen_figures(words):
    """{bench: [figure]} from BENCH=FIGURE,FIGURE words."""
    chosen = {}
    for word in words:
        bench, equals, figures = word.partition("=")
        listed = [figure for figure in figures.split(",") if figure]
        if not equals or not bench or not listed:
            raise MissingOutput(f"--figures {word}: expected "
                                "BENCH=FIGURE,FIGURE")
        chosen[bench] = listed
    return chosen


# =============================================================================
# Table
# =============================================================================

def limit_text(rows):
    words = []
    for _, low, high in rows:
        if low is not None and high is not None:
            words.append(f"{low:g} to {high:g}")
        elif low is not None:
            words.append(f"min {low:g}")
        elif high is not None:
            words.append(f"max {high:g}")
    return ", ".join(words)


def misses(value, rows):
    return any(low is not None and value < low or
               high is not None and value > high
               for _, low, high in rows)


def cell(value, rows):
    if value is None or math.isnan(value):
        return "none"
    # adding zero turns a printed -0.0000 into 0
    text = f"{value + 0.0:.4g}"
    return f"{text} miss" if misses(value, rows) else text


def simple_table(header, lines):
    widths = [max(len(row[i]) for row in [header] + lines)
              for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(text.ljust(width) for text, width in zip(row, widths))
            .rstrip() for row in lines]
    head = "  ".join(text.ljust(width) for text, width in zip(header, widths))
    return [rule, head.rstrip(), rule] + body + [rule]


def render(config, figures, failures, names, rows, source, chosen=None):
    corners = corner_names(config)
    header = ["Figure", "Limit"] + corners
    listed = figure_names(figures, names, corners, chosen)
    lines = []
    for name, figure in listed:
        limits = rows.get(f"{name}.{figure}", [])
        values = []
        for corner in corners:
            if (name, corner) in failures:
                values.append("failed")
            elif figure not in figures[(name, corner)]:
                values.append("absent")
            else:
                values.append(cell(figures[(name, corner)][figure], limits))
        lines.append([f"{name}.{figure}", limit_text(limits)] + values)
    for name in names:
        if name not in {bench for bench, _ in listed}:
            lines.append([f"{name} (no figure)", ""] +
                         ["failed" if (name, corner) in failures else "none"
                          for corner in corners])

    text = ["..",
            "   " + "=" * 77,
            "   range_crossings_table.rst     Bench figures at the range "
            "crossings",
            "   " + "=" * 77,
            f"   Written by crossings/gather.py from {source}; not edited "
            "by hand.",
            ""]
    text += simple_table(header, lines)
    if failures:
        text += ["", "Runs that failed, with the message of signoff sim:", ""]
        text += simple_table(
            ["Bench", "Crossing", "Message"],
            [[name, corner, message]
             for (name, corner), message in sorted(
                 failures.items(),
                 key=lambda item: (names.index(item[0][0]),
                                   corners.index(item[0][1])))])
    return "\n".join(text) + "\n"


# =============================================================================
# Command line
# =============================================================================

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("--runs", required=True)
    parser.add_argument("--benches", nargs="+", required=True)
    parser.add_argument("--rows", default=ROWS)
    parser.add_argument("--figures", nargs="*", default=[],
                        metavar="BENCH=FIGURE,FIGURE",
                        help="list only these figures of a bench")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)

    try:
        config = load_toml(args.config)
        figures, failures = gather(config, read_summaries(args.log),
                                   args.runs, args.benches)
        rows = sign_off_rows(args.rows)
        chosen = chosen_figures(args.figures)
        unknown = sorted(set(chosen) - set(args.benches))
        if unknown:
            raise MissingOutput(f"--figures names {', '.join(unknown)}, "
                                "which --benches does not")
    except (MissingOutput, OSError, tomllib.TOMLDecodeError) as problem:
        print(f"gather: {problem}", file=sys.stderr)
        return 1

    text = render(config, figures, failures, args.benches, rows,
                  f"the runs of signoff sim in {args.runs}", chosen)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"gather: {len(figures)} runs gathered, {len(failures)} failed, "
          f"table in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
