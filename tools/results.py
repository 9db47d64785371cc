#!/usr/bin/env python3
"""Write the README's table of results from the last `signoff run signoff/dawlet.toml`.

Reads build/signoff/dawlet/spec/table.md (the rows as signoff judged them, worst corner first),
its values.csv (which netlist each figure ran on), build/signoff/dawlet/report.json (the verdict) and
the configuration with its locked limits (which bench each row reads), and replaces the text between
the markers <!-- results: begin --> and <!-- results: end --> in README.md. The block it writes says
which run made it; a column Source says what each row's figures ran on: "extracted" for the drawn
core's reduced extraction (signoff's netlist "configured", the configuration's `extracted` key),
"extracted (full)" for signoff's own extraction ("layout"), "schematic", "spiral models" for the
rows of the inductors bench, whose decks hold no core, or "model" for the model bench's figures (the
Verilog-A model, fitted from block runs on the netlist named beside it; its S21 error row compares the
model with the whole macro on that netlist).

  python3 tools/results.py [--run build/signoff/dawlet] [--readme README.md] [--config signoff/dawlet.toml]
                           [--date YYYY-MM-DD] [--marker results]
(the differential macro: --run build/signoff/dawlet_diff --config signoff/dawlet_diff.toml
--marker results dawlet_diff)

Exits 1 with a message when the run's files are missing, a row's status is not one it knows, or a
row's source cannot be told.
"""
import argparse
import csv
import datetime
import json
import os
import sys
import tomllib

INTRO = {
    "dawlet": "Source says what each row ran on: "
    "\"extracted\" is the drawn core's extracted netlist (capacitance; the project's reduced copy, "
    "tools/pex_reduce.py) with the spirals and pads as 2-pi models; \"spiral models\" are the "
    "inductors bench's rows on the models alone; \"model\" rows are the model bench's, the Verilog-A "
    "model fitted from block runs on the netlist named beside it. Worst is the worst corner's figure; Least and Greatest span the corners the row "
    "runs at. Open items: signoff/pending.",
    "dawlet_diff": "Source says what each row ran on: \"schematic\" is the core's block netlists with "
    "junction areas and estimated wire loads (the core is not drawn yet), with the spirals and pads as "
    "2-pi models; \"spiral models\" are the inductors bench's rows on the models alone. Worst is the "
    "worst corner's figure; Least and Greatest span the corners the row runs at. Open items: "
    "signoff/pending.",
}
NETLISTS = {"configured": "extracted", "layout": "extracted (full)", "schematic": "schematic"}
CORELESS_BENCHES = {"inductors": "spiral models"}
MODEL_BENCHES = ("model", "model_two_port")   # the model bench and its small-signal half


def model_source(figure, kinds):
    """The model bench's figures: the model's own, or (s21_error_db) the model against the transistors."""
    nets = ", ".join(sorted(NETLISTS[k] for k in kinds))
    if figure == "s21_error_db":
        return f"model against {nets}"
    return f"model (fitted on {nets})"


def fail(message):
    print(f"results.py: error: {message}", file=sys.stderr)
    sys.exit(1)


def read_table(path):
    if not os.path.isfile(path):
        fail(f"{path} is missing: run `signoff run signoff/dawlet.toml` first")
    rows = [line.rstrip("\n") for line in open(path) if line.startswith("|")]
    if len(rows) < 3:
        fail(f"{path} holds no rows")
    for row in rows[2:]:
        status = row.strip("|").split("|")[-1].strip()
        if not (status.startswith("met") or status.startswith("missed") or status.startswith("not measured")):
            fail(f"{path}: a row's status is not one this script knows: {status!r}")
    return rows


def read_rows(config):
    """The spec rows of a configuration and of the file it includes: about text -> (name, bench)."""
    if not os.path.isfile(config):
        fail(f"{config} is missing")
    with open(config, "rb") as fh:
        top = tomllib.load(fh)
    specs = []
    if "include" in top:
        inc = top["include"]
        if not os.path.isfile(inc):
            fail(f"{inc} (included by {config}) is missing")
        with open(inc, "rb") as fh:
            specs += tomllib.load(fh).get("spec", [])
    specs += top.get("spec", [])
    rows = {}
    for spec in specs:
        about, figure = spec.get("about"), spec.get("figure", "")
        if not about or "." not in figure:
            fail(f"{config}: row {spec.get('name')!r} has no about text or no BENCH.NAME figure")
        rows[about.strip()] = (spec["name"],) + tuple(figure.split(".", 1))
    return rows


def read_netlists(path):
    """Row name -> the set of netlists its figures ran on (values.csv)."""
    if not os.path.isfile(path):
        fail(f"{path} is missing: run `signoff run signoff/dawlet.toml` first")
    out = {}
    with open(path, newline="") as fh:
        for rec in csv.DictReader(fh):
            if "row" not in rec or "netlist" not in rec:
                fail(f"{path} has no row or netlist column")
            out.setdefault(rec["row"], set()).add(rec["netlist"])
    return out


def source_kind(bench, figure, kinds):
    """What a row's figures ran on, from its bench, figure and the netlists values.csv names for it
    (also read by tools/datasheet.py). ValueError for a netlist this script does not know."""
    if not kinds:
        return "not run"
    if bench in CORELESS_BENCHES:
        return CORELESS_BENCHES[bench]
    unknown = set(kinds) - set(NETLISTS)
    if unknown:
        raise ValueError(f"netlist {sorted(unknown)} is not one this script knows")
    if bench in MODEL_BENCHES:
        return model_source(figure, kinds)
    return ", ".join(sorted(NETLISTS[k] for k in kinds))


def source(about, rows, netlists):
    if about not in rows:
        fail(f"table row {about!r} is in no [[spec]] of the configuration")
    name, bench, figure = rows[about]
    try:
        return source_kind(bench, figure, netlists.get(name, set()))
    except ValueError as e:
        fail(f"row {name}: {e}")


def with_source(rows_md, rows, netlists):
    head = rows_md[0].rstrip("|") + "| Source |"
    rule = rows_md[1].rstrip("|") + "|---|"
    out = [head, rule]
    for row in rows_md[2:]:
        about = row.strip("|").split("|")[0].strip()
        out.append(row.rstrip("|") + f"| {source(about, rows, netlists)} |")
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--run", default="build/signoff/dawlet")
    ap.add_argument("--readme", default="README.md")
    ap.add_argument("--config", default="signoff/dawlet.toml")
    ap.add_argument("--date", default=datetime.date.today().isoformat())
    ap.add_argument("--marker", default="results", help="the README's markers: <!-- MARKER: begin --> ...")
    a = ap.parse_args(argv)
    begin, end = f"<!-- {a.marker}: begin -->", f"<!-- {a.marker}: end -->"
    name = os.path.splitext(os.path.basename(a.config))[0]
    if name not in INTRO:
        fail(f"no introduction for the configuration {name!r}")
    rows = with_source(read_table(os.path.join(a.run, "spec", "table.md")), read_rows(a.config),
                       read_netlists(os.path.join(a.run, "spec", "values.csv")))
    report = os.path.join(a.run, "report.json")
    if not os.path.isfile(report):
        fail(f"{report} is missing")
    rep = json.load(open(report))
    verdict = rep.get("verdict")
    if not verdict:
        fail(f"{report} holds no verdict")
    command = "signoff run --release" if rep.get("release") else "signoff run"
    block = [
        begin,
        f"Generated by tools/results.py (`make results`) from `{command} {a.config}` of "
        f"{a.date}, whose verdict was SIGNOFF {verdict}. " + INTRO[name],
        "",
        *rows,
        end,
    ]
    text = open(a.readme).read()
    if begin not in text or end not in text:
        fail(f"{a.readme} has no {begin} ... {end} markers")
    head, rest = text.split(begin, 1)
    tail = rest.split(end, 1)[1]
    with open(a.readme, "w") as fh:
        fh.write(head + "\n".join(block) + tail)
    return 0


if __name__ == "__main__":
    sys.exit(main())
