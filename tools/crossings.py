#!/usr/bin/env python3
"""Write the crossings record, doc/crossings.md, from the runs of `make crossings`."""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# CROSSINGS
# name, what it crosses, process, vdd, temperature, passives (res, cap, hbt corners and top-metal sheets)
BEST = {"corner": "bcs", "tm2_rsh": 0.0075, "tm1_rsh": 0.015}
WORST = {"corner": "wcs", "tm2_rsh": 0.0145, "tm1_rsh": 0.021}
TYPICAL = {"corner": "typ", "tm2_rsh": 0.011, "tm1_rsh": 0.018}
CROSSINGS = [
    ("slow_cold_best", "slow and cold with the best passives", "ss", 1.08, -40, BEST),
    ("fast_hot_low", "fast and hot at low supply", "ff", 1.08, 85, BEST),
    ("fast_hot_high", "fast and hot at high supply", "ff", 1.32, 85, BEST),
    ("slow_best", "slow transistors with the best passives", "ss", 1.2, 27, BEST),
    ("fast_worst", "fast transistors with the worst passives", "ff", 1.2, 27, WORST),
    ("typical_hot_low", "typical, hot at low supply", "tt", 1.08, 85, TYPICAL),
    ("typical_cold_high", "typical, cold at high supply", "tt", 1.32, -40, TYPICAL),
]

# BLOCKS
# title, benches; each bench's rows come from the configuration
BLOCKS = [
    ("Amplifier stage with the spirals (lna_stage)", ["sparam", "noise"]),
    ("Bias (lna_bias)", ["bias", "power"]),
    ("Power-down switch (lna_pdsw)", ["pins"]),
    ("Injection and detector (lna_inject, lna_detector)", ["isolation", "testmode"]),
    ("Spiral models (Lg, Ls, Ld)", ["inductors"]),
]
BENCHES = [bench for _, benches in BLOCKS for bench in benches]
NEAR = 0.10   # relative margin listed as close to a limit

HEADER = re.compile(r"crossings (\w+), run of (\d{4}-\d\d-\d\d \d\d:\d\d UTC)")
RUN_LINE = re.compile(r"(\w+) (\w+): (.*)")
PAIR = re.compile(r"(\w+)=(\S+)")
MORE = re.compile(r" and \d+ more$")
ROW_LINE = re.compile(r"row (\w+), (met|missed|not measured)( \(stretch\))?: (.*)")
CLOSING = "Not a sign-off."


class RecordError(Exception):
    """An input that cannot be read as a run of `make crossings`."""


def write_config(path, base="signoff/dawlet.toml"):
    """The scratch configuration: the sign-off one with the crossings as corners."""
    lines = [f'include = "{base}"', 'name = "dawlet_crossings"']
    for name, _, process, vdd, temp, passives in CROSSINGS:
        lines += ["", "[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}",
                  f"temp = {temp}"]
        if passives["corner"] != "typ":
            lines += [f'{key} = "{passives["corner"]}"' for key in ("res", "cap", "hbt")]
        lines.append(f"params = {{tm2_rsh = {passives['tm2_rsh']}, tm1_rsh = {passives['tm1_rsh']}}}")
    with open(path, "w") as fh:
        fh.write("# Written by tools/crossings.py for `make crossings`: not a sign-off configuration.\n")
        fh.write("\n".join(lines) + "\n")


def number(text):
    value = float(text)
    if not math.isfinite(value):
        raise ValueError(text)
    return value


def parse_output(text, bench):
    """One bench's saved output: its date, figures and failures per corner, and the row verdicts."""
    lines = [line.rstrip() for line in text.splitlines() if line.strip()]
    if not lines:
        raise RecordError(f"{bench}: the output is empty")
    head = HEADER.fullmatch(lines[0])
    if not head or head.group(1) != bench:
        raise RecordError(f"{bench}: the first line is not the run's header: {lines[0]!r}")
    out = {"date": head.group(2), "figures": {}, "failures": {}, "rows": {}, "reason": None}
    if len(lines) < 2 or not lines[-1].startswith(CLOSING):
        out["reason"] = "signoff sim did not finish; its last line: " + (lines[-1] if len(lines) > 1 else "none")
        return out
    for index, line in enumerate(lines[1:-1], 2):
        row = ROW_LINE.fullmatch(line)
        run = RUN_LINE.fullmatch(line)
        if row:
            out["rows"][row.group(1)] = (row.group(2), row.group(4))
        elif run and run.group(1) == bench and PAIR.match(run.group(3)):
            figures = {}
            for pair in MORE.sub("", run.group(3)).split(", "):
                m = PAIR.fullmatch(pair)
                try:
                    figures[m.group(1)] = number(m.group(2))
                except (AttributeError, ValueError):
                    raise RecordError(f"{bench}: line {index}: not a figure: {pair!r}") from None
            out["figures"][run.group(2)] = figures
        elif run and run.group(1) == bench:
            out["failures"][run.group(2)] = run.group(3)
        else:
            raise RecordError(f"{bench}: line {index} is not one signoff sim prints: {line!r}")
    return out


def read_values(path):
    """spec/values.csv: (row, corner) -> (value, netlist)."""
    values = {}
    with open(path, newline="") as fh:
        reader = csv.DictReader(fh)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise RecordError(f"{path}: not signoff's values table (columns {reader.fieldnames})")
        for line in reader:
            try:
                values[line["row"], line["where"]] = (number(line["value"]), line["netlist"])
            except (TypeError, ValueError):
                raise RecordError(f"{path}: line {reader.line_num}: not a value: {line}") from None
    return values


def read_rows(config):
    """The rows of a configuration and the files it includes, in order."""
    with open(config, "rb") as fh:
        top = tomllib.load(fh)
    rows = []
    if "include" in top:
        rows += read_rows(os.path.join(ROOT, top["include"]) if not os.path.isabs(top["include"])
                          else top["include"])
    return rows + top.get("spec", [])


def read_corners(config):
    with open(config, "rb") as fh:
        corners = tomllib.load(fh).get("corner", [])
    known = {c[0]: c for c in CROSSINGS}
    for corner in corners:
        if corner.get("name") not in known:
            raise RecordError(f"{config}: corner {corner.get('name')!r} is not one of the crossings")
    if not corners:
        raise RecordError(f"{config}: no corners")
    return corners


def judge(value, row):
    """'met' or 'missed', and the margin to the nearer limit: over the limit's size, or the window's width."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        margin = min(value - low, high - value) / (high - low)
    elif low is not None:
        margin = (value - low) / (abs(low) or 1.0)
    else:
        margin = (high - value) / (abs(high) or 1.0)
    return ("met" if margin >= 0 else "missed"), margin


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts) + unit


def fmt(value):
    if value == 0:
        return "0"
    return f"{value:.5g}"


def bench_rows(rows, bench):
    """The rows a bench's figures are judged by, less the mismatch rows (samples)."""
    return [r for r in rows if r["figure"].split(".")[0] == bench and "samples" not in r]


def read_bench(run_dir, bench, rows, names):
    """One bench at each corner: its row values, or its failure with the reason."""
    path = os.path.join(run_dir, f"{bench}.txt")
    if not os.path.isfile(path):
        raise RecordError(f"{path} is missing: run `make crossings`")
    try:
        with open(path, encoding="utf-8") as fh:
            out = parse_output(fh.read(), bench)
    except UnicodeDecodeError as err:
        raise RecordError(f"{path}: not text ({err})") from None
    values_path = os.path.join(run_dir, bench, "spec", "values.csv")
    values = read_values(values_path) if not out["reason"] and os.path.isfile(values_path) else {}
    runs = {}
    for corner in names:
        figures = out["figures"].get(corner)
        result = {"values": {}, "netlists": set(), "reason": None}
        for row in rows:
            key = (row["name"], corner)
            figure = row["figure"].split(".", 1)[1]
            if key in values:
                result["values"][row["name"]] = values[key][0]
                result["netlists"].add(values[key][1])
            elif figures is not None and figure in figures:
                result["values"][row["name"]] = figures[figure]
        missing = [r["name"] for r in rows if r["name"] not in result["values"]]
        if figures is None or missing:
            reason = out["reason"] or out["failures"].get(corner)
            if not reason:
                said = [out["rows"].get(name, ("", ""))[1] for name in missing]
                hits = [text.split(f"at {corner},", 1)[1].strip() for text in said if f"at {corner}," in text]
                reason = hits[0] if hits else "printed no value for " + ", ".join(missing or ["any figure"])
            result["reason"] = reason
        runs[corner] = result
    return {"rows": rows, "runs": runs, "verdicts": out["rows"], "date": out["date"]}


def collect(run_dir, rows):
    """Every bench of the record at every corner of the run's configuration."""
    corners = read_corners(os.path.join(run_dir, "dawlet.toml"))
    names = [c["name"] for c in corners]
    benches = {bench: read_bench(run_dir, bench, bench_rows(rows, bench), names) for bench in BENCHES}
    dates = {data["date"] for data in benches.values()}
    failed = [(bench, corner, run["reason"]) for bench, data in benches.items()
              for corner, run in data["runs"].items() if run["reason"]]
    return corners, benches, dates, failed


def describe(corner):
    title = {c[0]: c[1] for c in CROSSINGS}[corner["name"]]
    params = ", ".join(f"{k} {v:g}" for k, v in corner.get("params", {}).items())
    return (f"| {corner['name']} | {title} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} °C "
            f"| {corner.get('res', 'typ')}; {params} |")


def block_table(benches, bench_names, names, tt_rows):
    """One block's table, and its cases: failed runs, misses, tt rows outside, near a limit."""
    lines = ["| Row | Figure | Limit | " + " | ".join(names) + " |", "|---|---|---|" + "---|" * len(names)]
    cases, grouped = [], {}

    def group(kind, row, value, corner, extra=""):
        grouped.setdefault((kind, row["name"]), (row, []))[1].append(f"{fmt(value)} at {corner}{extra}")

    for bench in bench_names:
        data = benches[bench]
        for corner in names:
            if data["runs"][corner]["reason"]:
                cases.append(f"**failed**: {bench} at {corner}: {data['runs'][corner]['reason']}")
        for row in data["rows"]:
            tt_only, stretch = row["name"] in tt_rows, row.get("stretch", False)
            cells, outside = [], 0
            for corner in names:
                value = data["runs"][corner]["values"].get(row["name"])
                if value is None:
                    cells.append("**failed**")
                    continue
                status, margin = judge(value, row)
                cell = fmt(value)
                outside += status == "missed"
                if tt_only:
                    cell += " (tt row, outside its limit)" if status == "missed" else " (tt row)"
                    if status == "missed":
                        group("outside a tt row's limit, not judged here", row, value, corner)
                elif status == "missed":
                    cell += " **missed (stretch)**" if stretch else " **missed**"
                    group("missed (stretch row)" if stretch else "**missed**", row, value, corner)
                elif margin < NEAR:
                    group(f"within {100 * NEAR:g} %" + (" (stretch row)" if stretch else ""), row, value, corner,
                          f" ({100 * margin:.1f} %)")
                cells.append(cell)
            if data["verdicts"].get(row["name"], ("",))[0] == "missed" and outside == 0:
                cases.append(f"signoff judged {row['name']} missed, yet every figure here is within its limit: "
                             f"see build/crossings/{bench}.txt")
            lines.append(f"| {row['name']}{' (stretch)' if stretch else ''} | {row['figure']} | "
                         f"{limit_text(row)} | " + " | ".join(cells) + " |")
    order = ["**missed**", "missed (stretch row)", "outside"]
    keys = sorted(grouped, key=lambda k: next((i for i, o in enumerate(order) if k[0].startswith(o)), len(order)))
    for kind, name in keys:
        row, values = grouped[kind, name]
        cases.append(f"{kind}: {name} against {limit_text(row)}: " + ", ".join(values))
    return lines, cases


def write_record(run_dir, config, out_path):
    """Write the record; return the runs that gave no value."""
    rows = read_rows(config)
    corners, benches, dates, failed = collect(run_dir, rows)
    names = [c["name"] for c in corners]
    date = ", ".join(sorted(dates))
    run_rows = [r for bench in BENCHES for r in benches[bench]["rows"]]
    tt_rows = [r["name"] for r in run_rows if r.get("corners") == ["tt"]]
    left_out = [r["name"] for r in rows if "samples" in r and r["figure"].split(".")[0] in BENCHES]
    netlists = sorted({n for data in benches.values() for run in data["runs"].values() for n in run["netlists"]})
    text = [
        "# Dawlet: the crossings record",
        "",
        f"Each block's shortest bench, run once on {date}, outside CI, at seven crossings of process, supply, "
        "temperature and passives that the specification's ranges allow beside the four locked corners. "
        "The core is the extracted one as signed off: the reduced extraction "
        "(build/extracted/dawlet_core_reduced.spice, signoff's netlist "
        f"{', '.join(repr(n) for n in netlists) or 'none'}), with the spirals and pads as 2-pi models.",
        "",
        "| Crossing | What it crosses | Process | Supply | Temperature | Passives: res, cap, hbt; sheets (ohm/sq) |",
        "|---|---|---|---|---|---|",
    ]
    text += [describe(c) for c in corners]
    text += [
        "",
        f"Generated by tools/crossings.py from `make crossings` of {date}.",
        "",
        "Every row is judged against the specification's limit at every crossing, except the rows that "
        f"apply at tt only ({', '.join(tt_rows)}): their figures are shown, marked 'tt row', and not judged. "
        "Stretch rows gate nothing. Each crossing ran once, so the mismatch rows were left out "
        f"({', '.join(left_out)}). 'failed' is a run that gave no value; its reason is listed under the table. "
        f"The list under each table holds what failed, missed or came within {100 * NEAR:g} % of a limit "
        "(of the limit's size, or of a window's width).",
    ]
    for title, bench_names in BLOCKS:
        lines, cases = block_table(benches, bench_names, names, tt_rows)
        text += ["", f"## {title}", "", f"Benches: {', '.join(bench_names)}.", ""] + lines + [""]
        text += [f"- {case}" for case in cases] or [f"Every figure more than {100 * NEAR:g} % inside its limit."]
    with open(out_path, "w") as fh:
        fh.write("\n".join(text) + "\n")
    return failed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    config = sub.add_parser("config", help="write the scratch configuration, print its corners")
    config.add_argument("path")
    record = sub.add_parser("record", help="write the record from the runs")
    record.add_argument("--run", default="build/crossings")
    record.add_argument("--config", default="signoff/dawlet.toml")
    record.add_argument("-o", "--out", default="doc/crossings.md")
    args = parser.parse_args()
    if args.command == "config":
        write_config(args.path)
        print(",".join(c[0] for c in CROSSINGS))
        return 0
    try:
        failed = write_record(args.run, args.config, args.out)
    except (RecordError, OSError, tomllib.TOMLDecodeError) as err:
        print(f"crossings.py: error: {err}", file=sys.stderr)
        return 1
    for bench, corner, reason in failed:
        print(f"crossings.py: {bench} at {corner} gave no value: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
