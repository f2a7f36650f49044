"""Datasheet tables from the run folders that sign-off leaves."""

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

# the lock's order, for listings that hold no configuration
CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_rclow", "ff_hot_lowvdd"]
VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]

# a run folder is named by its corner, then by each parameter set with --at
_RUN_PARAMETER = re.compile(r"_(?:tone_mvpp|vdd|vicm|temp)_")

# rows a user of the filter reads, in datasheet wording
CHARACTERISTICS = {
    "response_typical": ("Passband deviation from the 50 MHz Butterworth", "trimmed, 1 to 100 MHz"),
    "response_corners": ("Passband deviation from the 50 MHz Butterworth", "trimmed, 1 to 100 MHz"),
    "stopband": ("Stopband attenuation", "200 MHz against 1 MHz, trimmed"),
    "corner_frequency": ("-3 dB frequency error from 50 MHz", "trimmed once at 27 C"),
    "dc_gain": ("DC gain", "input to buffered output, code 16"),
    "dc_gain_range": ("DC gain", "input to buffered output, code 16"),
    "corner_frequency_range": ("-3 dB frequency error from 50 MHz", "trimmed once at 27 C and 1.8 V"),
    "supply_sensitivity": ("-3 dB frequency change with supply", "1.62 and 1.98 V against 1.8 V, fixed code, 27 C"),
    "noise": ("Output noise", "1 to 100 MHz, trimmed"),
    "hd3": ("HD3", "10 MHz, 300 mVpp differential, trimmed"),
    "hd3_stretch": ("HD3 (stretch goal)", "10 MHz, 300 mVpp differential, trimmed"),
    "offset": ("Output offset sigma", "code 0"),
    "offset_trimmed": ("Output offset sigma", "code 31"),
    "wake": ("Settling error 200 ns after enable", "200 mV DC input held, code 31"),
    "power": ("Enabled power", ""),
    "powerdown_stretch": ("Power-down supply current (stretch goal)", ""),
    "trim_step": ("Largest trim step", "27 C"),
    "trim_reach_high": ("-3 dB frequency at code 0", "27 C"),
    "trim_reach_low": ("-3 dB frequency at code 31", "27 C"),
    "trim_reach_high_margin": ("-3 dB frequency at code 0", "27 C, 1% beyond 50 MHz"),
    "trim_reach_low_margin": ("-3 dB frequency at code 31", "27 C, 1% beyond 50 MHz"),
    "trim_procedure": ("Two-tone trim against the 32-code sweep", "ss_cold and ff_hot"),
    "dc_gain_input_cm": ("DC gain", "input to buffered output, code 16, input common mode"),
    "hd3_input_cm": ("HD3", "10 MHz, 300 mVpp differential, trimmed, input common mode"),
    "wake_input_cm": ("Settling error 200 ns after enable", "200 mV DC input held, code 31, input common mode"),
    "corner_frequency_input_cm": ("-3 dB frequency error from 50 MHz", "trimmed at 1.0 V, input common mode"),
    "cm_offset": ("Node common-mode offset from VCM", "every integrating node, at rest"),
    "vcm_sigma": ("VCM sigma over mismatch", ""),
}

# rows that show the design works inside, kept out of the user's table
INTERNAL = {
    "cmfb_stability": ("Common-mode loop phase margin", "four loops"),
    "vcm_stability": ("VCM replica loop phase margin", ""),
    "bias_startup": ("Bias start-up time to 1%", "enable edge and supply ramp"),
    "gm_tracking": ("Unit Gm times one degeneration resistor", ""),
    "gm_reference_sigma": ("Relative sigma of Gm R", ""),
    "model_agreement": ("Model against transistors, trimmed -3 dB frequency", ""),
    "section_peaking": ("Peaking of the first section", "trimmed code"),
    "trim_step_model": ("Largest trim step of the model", "27 C"),
    "cm_loops_open_loop_stable": ("Open-loop right-half-plane poles of the common-mode loops", "each loop cut"),
    "cm_master_stability": ("Master common-mode loop phase margin", ""),
}


class SheetError(ValueError):
    pass


# run folder contents

def read_values(path):
    """Rows of spec/values.csv as dicts, with the value as a float."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: file not found")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != VALUE_COLUMNS:
            raise SheetError(f"{path}: header {header} is not {VALUE_COLUMNS}")
        values = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(VALUE_COLUMNS):
                raise SheetError(f"{path} line {number}: {len(fields)} fields, expected {len(VALUE_COLUMNS)}")
            entry = dict(zip(VALUE_COLUMNS, fields))
            try:
                entry["value"] = float(entry["value"])
            except ValueError:
                raise SheetError(f"{path} line {number}: value {entry['value']!r} is not a number") from None
            if not math.isfinite(entry["value"]):
                raise SheetError(f"{path} line {number}: value is not finite")
            if not entry["row"] or not entry["where"]:
                raise SheetError(f"{path} line {number}: row or where is empty")
            values.append(entry)
    if not values:
        raise SheetError(f"{path}: no values")
    return values


def read_report(path):
    """Version, verdict, inputs and spec items of a whole run's report.json."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: file not found")
    try:
        report = json.loads(path.read_text())
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
        # stretch rows gate nothing and are only noted
        for note in report["checks"]["spec"].get("notes", []):
            match = re.match(r"stretch row (\w+), (met|missed)\b", note)
            if match:
                items.setdefault(match.group(1), {"name": match.group(1), "status": match.group(2)})
        return {"version": report["version"], "verdict": report["verdict"],
                "inputs": dict(report.get("inputs", {})), "items": items}
    except (json.JSONDecodeError, KeyError, TypeError) as failure:
        raise SheetError(f"{path}: not a sign-off report ({failure!r})") from None


def read_status(path):
    """Status column of spec/table.md, keyed by the row's about text."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: file not found")
    lines = [line for line in path.read_text().splitlines() if line.startswith("|")]
    if len(lines) < 2:
        raise SheetError(f"{path}: no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if "Row" not in header or "Status" not in header:
        raise SheetError(f"{path}: no Row and Status columns")
    status = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise SheetError(f"{path}: row {cells[0]!r} has {len(cells)} cells, expected {len(header)}")
        status[cells[header.index("Row")]] = cells[header.index("Status")]
    return status


def read_rows(config):
    """[[spec]] rows of a configuration and the files it includes, in order."""
    config = Path(config)
    rows = []
    for path in [*_included(config), config]:
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise SheetError(f"{path}: {failure}") from None
        for row in data.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise SheetError(f"{path}: a [[spec]] row lacks its name or figure")
            rows.append(row)
    if not rows:
        raise SheetError(f"{config}: no [[spec]] rows")
    return rows


def read_corners(config):
    """Corner names of a configuration and the files it includes, in order."""
    config = Path(config)
    names = []
    for path in [*_included(config), config]:
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as failure:
            raise SheetError(f"{path}: {failure}") from None
        names += [corner["name"] for corner in data.get("corner", []) if "name" in corner]
    if not names:
        raise SheetError(f"{config}: no [[corner]] entries")
    return names


def _included(config):
    try:
        include = tomllib.loads(config.read_text()).get("include", [])
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise SheetError(f"{config}: {failure}") from None
    return [Path(path) for path in ([include] if isinstance(include, str) else include)]


def netlist_source(run, bench):
    """What a bench simulated: the model, the schematic, or the schematic with drawn cells extracted."""
    if bench == "model":
        return "model"
    cells = sorted((Path(run) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        raise SheetError(f"{run}: no run of bench {bench}")
    extracted = set()
    for path in cells:
        extracted.update(re.findall(r"(?m)^\*\s*(\S+), extracted by", path.read_text()))
    if not extracted:
        return "schematic"
    if extracted == {"espgmc_biquad1"}:
        return "schematic, first section extracted"
    return "schematic, " + ", ".join(sorted(extracted)) + " extracted"


def describe_run(run):
    """One line naming a run folder and what made it."""
    run = Path(run)
    report = run / "report.json"
    if report.is_file():
        details = read_report(report)
        return f"whole sign-off run in ``{run}`` (signoff {details['version']}, verdict {details['verdict']})"
    benches = sorted(path.name for path in (run / "spec").glob("*") if path.is_dir())
    corners = {path.name.split("_tone_")[0].split("_vdd_")[0] for path in (run / "spec").glob("*/*") if path.is_dir()}
    if not benches or not corners:
        raise SheetError(f"{run}: no bench runs under spec/")
    corners = sorted(corners, key=_corner_order)
    return f"``signoff sim`` run of {', '.join(benches)} in ``{run}`` at {', '.join(corners)}"


def changed_inputs(report, root=Path(".")):
    """Tracked inputs whose contents differ from the run's record, build products left out."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        if name.startswith("build/"):
            continue
        path = Path(root) / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


# figures

def split_where(where):
    """Corner and remaining conditions of a values.csv 'where' field."""
    head, _, rest = where.partition(",")
    words = head.split()
    if not words:
        raise SheetError(f"empty where field {where!r}")
    corner = words[0]
    conditions = []
    for word in words[1:]:
        name, _, value = word.partition("=")
        if name == "temp":
            conditions.append(f"{value} C")
        elif name == "vdd":
            conditions.append(f"VDD {value} V")
        else:
            conditions.append(word)
    if rest.strip():
        conditions.append(rest.strip())
    return corner, ", ".join(conditions)


def worst(values, lower=None, upper=None):
    """The value nearest to failing its limits."""
    if not values:
        raise SheetError("no values to choose from")
    if lower is not None and upper is not None:
        centre = (lower + upper) / 2
        return max(values, key=lambda value: abs(value - centre))
    if lower is not None:
        return min(values)
    if upper is not None:
        return max(values)
    raise SheetError("a row without limits has no worst value")


def limit_text(row):
    lower, upper = row.get("min"), row.get("max")
    if lower is not None and upper is not None:
        return f"{_number(lower)} to {_number(upper)}"
    if lower is not None:
        return f"≥ {_number(lower)}"
    if upper is not None:
        return f"≤ {_number(upper)}"
    raise SheetError(f"row {row['name']} has no limit")


def _number(value):
    return f"{value:.4g}".replace("-", "−")


def lines_of(row, values, label, source, run, status, every_corner):
    """One table line per set of conditions, with min, typ (tt) and max over the corners."""
    groups = {}
    for entry in values:
        corner, conditions = split_where(entry["where"])
        groups.setdefault(conditions, []).append((corner, entry))
    parameter, base = label
    lines = []
    for conditions, entries in groups.items():
        units = {entry["unit"] for _, entry in entries}
        if "unit" in row and units != {row["unit"]}:
            raise SheetError(f"row {row['name']}: unit {', '.join(sorted(units))} against {row['unit']}")
        numbers = [entry["value"] for _, entry in entries]
        typical = [entry["value"] for corner, entry in entries if corner == "tt"]
        order = {name: index for index, name in enumerate(every_corner)}
        corners = sorted({corner for corner, _ in entries}, key=lambda name: order.get(name, len(order)))
        where = [part for part in (base, conditions) if part]
        if corners != every_corner:
            where.append(", ".join(corners) + " only")
        lines.append({
            "parameter": parameter,
            "conditions": ", ".join(where),
            "min": _number(min(numbers)),
            "typ": _number(worst(typical, row.get("min"), row.get("max"))) if typical else "",
            "max": _number(max(numbers)),
            "unit": row.get("unit", ""),
            "limit": limit_text(row) + " (stretch)" * bool(row.get("stretch")),
            "source": source,
            "run": run,
            "status": status,
        })
    return lines


def _corner_order(corner):
    return CORNERS.index(corner) if corner in CORNERS else len(CORNERS)


def short_status(text):
    """met, missed or not measured, from signoff's own words."""
    text = text.lower()
    for word in ("not measured", "not judged", "missed", "met"):
        if text.startswith(word):
            return word
    if text in ("pass",):
        return "met"
    if text in ("fail", "error"):
        return "missed"
    raise SheetError(f"unknown status {text!r}")


def characteristics(config, runs):
    """Table lines of every [[spec]] row, each from the last run that holds it."""
    rows = read_rows(config)
    every_corner = read_corners(config)
    held = {}
    for number, run in enumerate(runs, start=1):
        run = Path(run)
        values = read_values(run / "spec" / "values.csv")
        if (run / "report.json").is_file():
            report = read_report(run / "report.json")
            status = {name: item["status"] for name, item in report["items"].items()}
        else:
            table = read_status(run / "spec" / "table.md")
            status = {row["name"]: table[row["about"]] for row in rows if row.get("about") in table}
        for row in rows:
            # a signoff sim with --corner runs a row at corners that the row itself leaves out
            corners = row.get("corners")
            every = [entry for entry in values if entry["row"] == row["name"]]
            found = [entry for entry in every if not corners or split_where(entry["where"])[0] in corners]
            # its verdict then covers those corners too, so an earlier run's own is kept
            judged = len(found) == len(every)
            if found and (judged or row["name"] not in held):
                verdict = status.get(row["name"], "not measured") if judged else "not judged"
                held[row["name"]] = (number, run, found, verdict)
    users, internal, missing = [], [], []
    for row in rows:
        name = row["name"]
        label = CHARACTERISTICS.get(name) or INTERNAL.get(name) or (row.get("about", name), "")
        table = users if name in CHARACTERISTICS else internal
        if name not in held:
            missing.append(label[0])
            continue
        number, run, found, status = held[name]
        bench = row["figure"].split(".")[0]
        table.extend(lines_of(row, found, label, netlist_source(run, bench), str(number), short_status(status),
                              every_corner))
    return users, internal, missing


# rst output

COLUMNS = [("Parameter", "parameter"), ("Conditions", "conditions"), ("Min", "min"), ("Typ", "typ"),
           ("Max", "max"), ("Unit", "unit"), ("Limit", "limit"), ("Status", "status"),
           ("Source", "source"), ("Run", "run")]


def list_table(title, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for index, (heading, _) in enumerate(COLUMNS):
        text.append(f"   {'*' if index == 0 else ' '} - {heading}")
    for line in lines:
        for index, (_, key) in enumerate(COLUMNS):
            cell = line[key] or "–"
            text.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return text + [""]


def render(config, runs, command):
    users, internal, missing = characteristics(config, runs)
    text = [
        f".. generated by ``{command}``, do not edit",
        "",
        f"This table is generated by ``{command}`` from ``spec/values.csv`` of the runs listed below it.",
        f"Min and Max are taken over the corners {', '.join(read_corners(config))}, and Typ is the tt value.",
        "Where a bench gives several values at one corner (the four common-mode loops, the two start-up",
        "cases), Typ is the one nearest its limit.",
        "",
        *list_table("Electrical characteristics", users),
        *list_table("Design checks", internal),
    ]
    if missing:
        text += ["No run holds a value of these rows: " + "; ".join(dict.fromkeys(missing)) + ".", ""]
    text += ["Runs:", ""]
    for number, run in enumerate(runs, start=1):
        text.append(f"{number}. {describe_run(run)}")
    text.append("")
    for run in runs:
        if (Path(run) / "report.json").is_file():
            changed = changed_inputs(read_report(Path(run) / "report.json"))
            if changed:
                text += [f"The files {', '.join(f'``{name}``' for name in changed)} changed after the run in "
                         f"``{run}``, so its figures predate them.", ""]
    return "\n".join(text)


# distortion against amplitude

def read_figures(path):
    """name = value lines of a bench's log."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: file not found")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise SheetError(f"{path}: {match.group(1)} is {match.group(2)!r}, not a number") from None
    return figures


def hd3_points(runs):
    """Corner, tone amplitude, HD3 and trim code of every distortion run in the folders."""
    points = []
    for run in runs:
        folders = sorted((Path(run) / "spec" / "distortion").glob("*"))
        if not folders:
            raise SheetError(f"{run}: no distortion runs")
        for folder in folders:
            figures = read_figures(folder / "command.log")
            missing = {"tone_mvpp", "hd3_dbc", "trim_code"} - figures.keys()
            if missing:
                raise SheetError(f"{folder}/command.log: no {', '.join(sorted(missing))}")
            points.append({"corner": _RUN_PARAMETER.split(folder.name)[0],
                           "tone_mvpp": figures["tone_mvpp"], "hd3_dbc": figures["hd3_dbc"],
                           "trim_code": int(figures["trim_code"]), "run": str(folder),
                           "source": netlist_source(run, "distortion")})
    return sorted(points, key=lambda point: (_corner_order(point["corner"]), point["tone_mvpp"]))


def write_hd3(path, runs, command):
    points = hd3_points(runs)
    with open(path, "w", newline="") as handle:
        handle.write(f"# {command}\n")
        writer = csv.DictWriter(handle, ["corner", "tone_mvpp", "hd3_dbc", "trim_code", "source", "run"])
        writer.writeheader()
        for point in points:
            writer.writerow(point | {"tone_mvpp": f"{point['tone_mvpp']:.1f}", "hd3_dbc": f"{point['hd3_dbc']:.2f}"})


def read_hd3(path):
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"{path}: file not found")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# "):
        raise SheetError(f"{path}: first line must name the command that made it")
    reader = csv.DictReader(lines[1:])
    points = []
    for number, entry in enumerate(reader, start=3):
        try:
            points.append({"corner": entry["corner"], "tone_mvpp": float(entry["tone_mvpp"]),
                           "hd3_dbc": float(entry["hd3_dbc"]), "source": entry["source"] or None})
        except (KeyError, TypeError, ValueError):
            raise SheetError(f"{path} line {number}: not corner, tone_mvpp, hd3_dbc, source") from None
        if points[-1]["source"] is None:
            raise SheetError(f"{path} line {number}: no source")
    if not points:
        raise SheetError(f"{path}: no points")
    return lines[0][2:], points


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m espgmc.sheet")
    parts = parser.add_subparsers(dest="part", required=True)
    tables = parts.add_parser("tables")
    tables.add_argument("output")
    tables.add_argument("runs", nargs="+")
    tables.add_argument("--config", default="signoff/espgmc.toml")
    tables.add_argument("--command", default="make datasheet-tables")
    sweep = parts.add_parser("hd3")
    sweep.add_argument("output")
    sweep.add_argument("runs", nargs="+")
    sweep.add_argument("--command", required=True)
    args = parser.parse_args(sys.argv[1:] if argv is None else argv)
    try:
        if args.part == "tables":
            Path(args.output).write_text(render(args.config, args.runs, args.command))
        else:
            write_hd3(args.output, args.runs, args.command)
    except SheetError as failure:
        print(f"sheet: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
