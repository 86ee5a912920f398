import csv
import re
import sys
import tomllib
from pathlib import Path

CONFIGS = ["signoff/zoom.limits.toml", "signoff/zoom.toml", "signoff/int1.toml"]
START = "<!-- electrical characteristics: written by doc/datasheet_table.py (make datasheet) -->"
END = "<!-- end of electrical characteristics -->"
NOMINAL = ("typ", "typ temp=27")


# ROWS OF THE CONFIGURATIONS
def spec_rows():
    rows = []
    for path in CONFIGS:
        rows += tomllib.loads(Path(path).read_text()).get("spec", [])
    if not rows:
        raise SystemExit("datasheet_table: no [[spec]] rows in " + ", ".join(CONFIGS))
    return rows


def limit(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        bound = f"{low:g} to {high:g}"
    elif high is not None:
        bound = f"at most {high:g}"
    elif low is not None:
        bound = f"at least {low:g}"
    else:
        return "reported"
    return bound + " (stretch)" if row.get("stretch") else bound


# FIGURES OF THE RUN
def figures(values):
    found = {}
    with open(values, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise SystemExit(f"datasheet_table: {values} lacks the columns row, where, value, unit, netlist")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise SystemExit(f"datasheet_table: {values}: '{line['value']}' of {line['row']} is not a number")
            found.setdefault(line["row"], []).append((line["where"], value, line["netlist"]))
    return found


def statuses(table):
    # signoff's table names a row by its 'about' text
    status = {}
    for line in Path(table).read_text().splitlines()[2:]:
        cells = [cell.strip().replace("\0", "|") for cell in line.replace("\\|", "\0").strip().strip("|").split("|")]
        if len(cells) == 8:
            status[cells[0]] = cells[7]
    return status


def number(value):
    return f"{value:.4g}"


# TABLE
def table(rows, found, status):
    lines = ["| row | limit | least | typical | greatest | unit | runs | source | status |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        entries = found.get(row["name"], [])
        about = row.get("about", row["name"])
        if not entries:
            lines.append(f"| {row['name']} | {limit(row)} | | | | {row.get('unit', '')} | none | | "
                         f"{status.get(about, 'no figure in this run')} |")
            continue
        values = [value for _, value, _ in entries]
        typical = [value for where, value, _ in entries if where in NOMINAL]
        sources = sorted({netlist for _, _, netlist in entries})
        lines.append(f"| {row['name']} | {limit(row)} | {number(min(values))} | "
                     f"{number(typical[0]) if typical else ''} | {number(max(values))} | "
                     f"{row.get('unit', '')} | {len(entries)} | {', '.join(sources)} | "
                     f"{status.get(about, '')} |")
    return "\n".join(lines)


def main():
    if len(sys.argv) < 3:
        raise SystemExit("usage: datasheet_table.py DATASHEET_MD SIGNOFF_RUN_FOLDER...")
    datasheet, runs = sys.argv[1], sys.argv[2:]
    text = Path(datasheet).read_text()
    if START not in text or END not in text:
        raise SystemExit(f"datasheet_table: {datasheet} has no electrical characteristics markers")
    found, status = {}, {}
    for run in runs:
        found.update(figures(Path(run) / "spec" / "values.csv"))
        status.update(statuses(Path(run) / "spec" / "table.md"))
    body = table(spec_rows(), found, status)
    text = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: f"{START}\n{body}\n{END}", text, flags=re.S)
    Path(datasheet).write_text(text)


if __name__ == "__main__":
    main()
