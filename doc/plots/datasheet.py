#!/usr/bin/env python3
"""Parameter and status tables of doc/datasheet.rst from recorded sign-off runs.

--record NAME=FOLDER --source NAME=TEXT copies one run's spec/table.md,
spec/values.csv and report.json from a signoff output folder into
doc/plots/signoff_NAME.json. Without --record the script rewrites the part of
the datasheet between its two marker lines from every recorded run, and with
--check it only says whether that part is current.
"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
DATASHEET = ROOT / "doc" / "datasheet.rst"
PENDING = ROOT / "signoff" / "pending"
LIMITS = ROOT / "signoff" / "ring_multiplier.limits.toml"
CONFIG = ROOT / "signoff" / "ring_multiplier.toml"
DRAWN_LIMITS = ROOT / "signoff" / "ring.limits.toml"
BEGIN = ".. datasheet tables begin"
END = ".. datasheet tables end"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUE_HEADER = ["row", "where", "value", "unit", "netlist"]
# the runs in the order in which a row's figure is taken
RUNS = ["models", "drawn"]
# the runs whose checks the views table quotes
REPORTED = ["models", "drawn"]
# rows that the drawn ring misses in the runs of the models configuration that held it, which
# the recorded runs judge on the schematic ring alone: the worst figure, its unit, where, and the runs
DRAWN_MISSES = {
    "range_high": ("452.2", "MHz", "ss_hot",
                   "signoff sim -j 1 signoff/ring_multiplier.toml tuning --corner ss_hot on the netlists of 558ca68, "
                   "where the models configuration held the extracted ring and a regulator fitted to it. At ff and "
                   "125 C the same netlists gave 473.0 MHz at 1.14 V and 476.4 MHz at 1.26 V (--corner ff_cold "
                   "--at temp=125, and --at vdd=1.14), 0.6% and 1.4% above the limit"),
}


class RecordError(Exception):
    pass


def recorded(name):
    return HERE / f"signoff_{name}.json"


# reading a signoff output folder

def read_table(path):
    lines = [line.strip() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_HEADER:
        raise RecordError(f"{path}: unexpected header {header}")
    rows = []
    for line in lines[2:]:
        if not line.startswith("|") or not line.endswith("|"):
            raise RecordError(f"{path}: unparsed line {line!r}")
        cells = [cell.strip() for cell in line[1:-1].split("|")]
        if len(cells) != len(TABLE_HEADER):
            raise RecordError(f"{path}: {len(cells)} cells in {line!r}")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise RecordError(f"{path}: no rows")
    return rows


def read_values(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != VALUE_HEADER:
            raise RecordError(f"{path}: unexpected header {reader.fieldnames}")
        rows = list(reader)
    for row in rows:
        try:
            row["value"] = float(row["value"])
        except (TypeError, ValueError):
            raise RecordError(f"{path}: value {row['value']!r} of {row['row']} is no number") from None
    return rows


def read_report(path):
    report = json.loads(Path(path).read_text())
    checks = {}
    for name, check in report["checks"].items():
        checks[name] = {"status": check["status"], "items": [item["text"] for item in check["items"]]}
    return {"verdict": report["verdict"], "checks": checks, "figures": report["figures"]}


def record(name, folder, source):
    """A signoff run leaves report.json beside spec/, and a signoff sim run does not."""
    folder = Path(folder)
    run = {"source": source}
    run["table"] = read_table(folder / "spec" / "table.md")
    run["values"] = read_values(folder / "spec" / "values.csv")
    if name in REPORTED:
        run.update(read_report(folder / "report.json"))
    recorded(name).write_text(json.dumps(run, indent=1) + "\n")


# the rows of the configuration, by their about text

def spec_rows():
    rows = []
    for path in (LIMITS, CONFIG, DRAWN_LIMITS):
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    return rows


def corners():
    with open(LIMITS, "rb") as handle:
        return tomllib.load(handle)["corner"]


def name_rows(table, rows):
    """Give each table row the name of the first unused spec row with its about text."""
    used = set()
    named = []
    for line in table:
        candidates = [row["name"] for row in rows if row.get("about") == line["Row"] and row["name"] not in used]
        if not candidates:
            raise RecordError(f"no row of the configuration is about {line['Row']!r}")
        used.add(candidates[0])
        named.append(dict(line, name=candidates[0]))
    return named


def typical(values, name):
    """The figure at tt, or the mean of a row over mismatch samples, which lists mean less and plus 3 sigma."""
    for where in ("tt", "tt temp=27"):
        matches = [row["value"] for row in values if row["row"] == name and row["where"] == where]
        if len(matches) == 1:
            return matches[0]
    sampled = [row["value"] for row in values if row["row"] == name and "3sigma" in row["where"]]
    if len(sampled) == 2:
        return sum(sampled) / 2
    return None


def number(value):
    if value is None or value == "":
        return ""
    value = float(value)
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return text.replace("e+0", "e").replace("e-0", "e-")


def load_runs():
    runs = {}
    for name in RUNS:
        path = recorded(name)
        if not path.is_file():
            raise RecordError(f"{path} is not recorded")
        runs[name] = json.loads(path.read_text())
    return runs


def parameter_rows(runs):
    """Each row from the first run in RUNS that measured it."""
    rows = spec_rows()
    chosen = {}
    order = []
    for label, name in enumerate(RUNS):
        run = runs[name]
        for line in name_rows(run["table"], rows):
            if line["name"] not in order:
                order.append(line["name"])
            measured = line["Status"] != "not measured"
            if line["name"] not in chosen or (measured and chosen[line["name"]][0]["Status"] == "not measured"):
                chosen[line["name"]] = (line, name, typical(run["values"], line["name"]))
    return [chosen[name] for name in order]


# writing

def simple_table(header, rows):
    """A reStructuredText simple table, each column as wide as its widest cell."""
    rows = [[cell if cell != "" else "-" for cell in row] for row in rows]
    widths = [max(len(row[index]) for row in [header] + rows) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule] + [line(row) for row in rows] + [rule, ""]


def pending_keys():
    keys = []
    for line in PENDING.read_text().splitlines():
        if line.strip():
            keys.append(line.split(None, 1)[0])
    return keys


def tables(runs):
    labels = {name: chr(ord("A") + index) for index, name in enumerate(RUNS)}
    lines = [".. generated by python3 doc/plots/datasheet.py from "
             + ", ".join(f"doc/plots/{recorded(name).name}" for name in RUNS) + "; do not edit by hand", "",
             "Corners", "-------", "",
             "Every row is judged at the three corners below unless its table entry names fewer. The rows on "
             "bias, rail and DAC are also judged at each process corner at -40, 27 and 125 C at the corner's "
             "own supply. Process corners are those of the kit's models, and passives take the kit's best- or "
             "worst-case sections.", ""]
    corner_rows = [[corner["name"], corner["process"], f"{corner['vdd']:.2f}", str(corner["temp"]),
                    corner.get("res", "typ"), corner.get("cap", "typ")] for corner in corners()]
    lines += simple_table(["corner", "process", "vdd (V)", "temperature (C)", "resistors", "capacitors"],
                          corner_rows)

    lines += ["Key parameters", "--------------", "",
              "Typ is the figure at tt (at 27 C for rows judged at three temperatures), min and max are the "
              "least and greatest over every corner and point at which the row is judged, and worst at names "
              "where the row comes closest to its limit or misses it. For a row over mismatch samples typ is the "
              "mean, and min and max are the mean less and plus three standard deviations. The last column names the run below "
              "that gave the figure, and whether it came from the schematic or the extracted layout. Only a "
              "run whose last line reads SIGNOFF PASS is signed off, and none of these does. The tables of "
              "this page from here to the plots are generated by ``doc/plots/datasheet.py`` from the recorded "
              "runs in ``doc/plots/``.", ""]
    drawn_label = chr(ord("A") + len(RUNS))
    rows = []
    for line, run, typ in parameter_rows(runs):
        status = f"{line['Status']} ({labels[run]})"
        if line["name"] in DRAWN_MISSES:
            status += f", missed by the drawn ring ({drawn_label})"
        rows.append([line["name"], number(line["Least"]), number(typ), number(line["Greatest"]), line["Unit"],
                     line["Limit"], line["Where"], status])
    lines += simple_table(["row", "min", "typ", "max", "unit", "limit", "worst at", "status (run)"], rows)
    lines += [f"* {labels[name]}: {runs[name]['source']}" for name in RUNS]
    lines += [f"* {drawn_label}: the drawn ring in the loop misses {name} at {where} ({figure} {unit}), {runs_text}"
              for name, (figure, unit, where, runs_text) in DRAWN_MISSES.items()] + [""]

    lines += ["Not met", "-------", "",
              "The rows below miss their limit or have no figure in the named run. Each stands in "
              "``signoff/pending`` with its best figure and the attempts made.", ""]
    missed = [[line["name"], number(line["Worst"]), line["Unit"], line["Limit"], line["Where"] or "no figure"]
              for line, run, _ in parameter_rows(runs) if not line["Status"].startswith("met")]
    missed += [[line["name"], DRAWN_MISSES[line["name"]][0], line["Unit"], line["Limit"],
                f"drawn ring, {DRAWN_MISSES[line['name']][2]} ({drawn_label})"]
               for line, run, _ in parameter_rows(runs) if line["name"] in DRAWN_MISSES]
    lines += simple_table(["row", "worst", "unit", "limit", "worst at"], missed)
    parts = [key for key in pending_keys() if ":" not in key]
    if parts:
        lines += ["Parts of the specification not finished: " + ", ".join(f"``{key}``" for key in parts)
                  + " (reasons in ``signoff/pending``).", ""]

    drawn = runs["drawn"]
    figures = drawn["figures"]
    schematic = [line for line, _, _ in parameter_rows(runs) if "on the schematic" in line["Status"]]
    lines += ["Views", "-----", ""]
    view_rows = [
        ["schematic", "every analog block, hand-written SPICE in ``analog/``",
         f"{sum(1 for line in schematic if line['Status'].startswith('met'))} of {len(schematic)} rows judged "
         f"on the schematic met in run {labels['models']}"],
        ["layout", "the ring with its injection switch, ``layout/ring.py``; no other block is drawn",
         f"DRC {drawn['checks']['drc']['status']}, LVS {drawn['checks']['lvs']['status']} "
         f"({'; '.join(drawn['checks']['lvs']['items'])}), {number(figures['ring.area_um2'])} um2, "
         f"run {labels['drawn']}"],
        ["extraction", "the drawn ring, capacitance only, judged alone in ``signoff/ring.toml``; the models "
         "configuration still simulates the schematic ring",
         f"{number(figures['ring.wiring_fF'])} fF of wiring, run {labels['drawn']}"],
        ["model", "real-number SystemVerilog of every analog block in ``model/``, fitted at each corner",
         f"lock_time and model_agreement in run {labels['models']}"],
        ["logic", "synthesisable SystemVerilog in ``rtl/``", f"logic_bench and logic_reset in run {labels['models']}"],
        ["flow", "the logic through the kit's stock OpenROAD flow, ``flow/``",
         f"flow rows in run {labels['models']}"],
        ["bring-up code", "C99 in ``sw/``, tested on the model through DPI", "``make sw-test`` (bring-up page)"],
    ]
    lines += simple_table(["view", "state", "figures"], view_rows)
    return lines


def render(runs):
    text = DATASHEET.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise RecordError(f"{DATASHEET} needs one '{BEGIN}' and one '{END}' line")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    body = "\n".join(tables(runs))
    return f"{head}{BEGIN}\n\n{body}\n{END}{tail}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--record", action="append", default=[], metavar="NAME=FOLDER",
                        help="record a signoff output folder (build/signoff/CONFIG) as run NAME")
    parser.add_argument("--source", action="append", default=[], metavar="NAME=TEXT",
                        help="the words that name the recorded run")
    parser.add_argument("--check", action="store_true", help="fail if the datasheet's tables are not current")
    arguments = parser.parse_args()
    try:
        sources = dict(item.split("=", 1) for item in arguments.source)
        for item in arguments.record:
            name, folder = item.split("=", 1)
            if name not in RUNS:
                raise RecordError(f"run {name} is not one of {', '.join(RUNS)}")
            if not sources.get(name):
                raise RecordError(f"run {name} needs --source {name}=TEXT")
            record(name, folder, sources[name])
        text = render(load_runs())
    except (RecordError, OSError, KeyError, ValueError) as error:
        sys.exit(f"datasheet: {error}")
    if arguments.check:
        if text != DATASHEET.read_text():
            sys.exit("datasheet: the tables of doc/datasheet.rst differ from the recorded runs; "
                     "run python3 doc/plots/datasheet.py")
        print("datasheet: tables current")
        return
    DATASHEET.write_text(text)
    print(f"datasheet: tables of {DATASHEET.relative_to(ROOT)} written from "
          + ", ".join(f"{name} ({recorded(name).name})" for name in RUNS))


if __name__ == "__main__":
    main()
