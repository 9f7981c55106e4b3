"""Writes the table of crossing runs in doc/crossings.rst from the values that signoff sim left."""
import argparse
import csv
import pathlib
import tomllib

CROSSINGS = ["ss_1v5_0c", "ff_1v3_70c", "ss_low_rc", "ff_high_rc"]
HEADING = """Crossings
=========

Each block's shortest bench was run once at four crossings of process, supply, temperature and
parasitics that the three corners of the specification leave out. The table below is written by
``measure/crossings.py`` from the values of the run at commit {commit}, which ``make crossings`` makes with

.. code-block:: sh

   {command}

The crossings are:

{crossings}

.. list-table::
   :header-rows: 1

"""


def crossing_lines(config):
    return "\n".join(f"- {corner['name']}: {corner['process']} devices, {corner['vdd']} V, {corner['temp']} C, "
                     f"{corner['res']} resistance and capacitance" for corner in config["corner"])


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()[0]
            values[(record["row"], where)] = float(record["value"])
    return values


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def holds(row, value):
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table(config, values):
    lines = ["   * - Row", "     - Limit"] + [f"     - {name}" for name in CROSSINGS]
    misses = []
    for row in config["spec"]:
        lines += [f"   * - {row['name']}", f"     - {limit_text(row)}"]
        for name in CROSSINGS:
            value = values.get((row["name"], name))
            if value is None:
                raise SystemExit(f"no value of {row['name']} at {name}: the run is incomplete")
            mark = "" if holds(row, value) else " (missed)"
            if mark:
                misses.append(f"{row['name']} at {name}")
            lines.append(f"     - {value:.4g}{mark}")
    return lines, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("--command", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--commit", required=True)
    args = parser.parse_args(argv)
    config = tomllib.loads(pathlib.Path(args.config).read_text())
    lines, misses = table(config, read_values(args.values))
    text = HEADING.format(command=args.command, crossings=crossing_lines(config), commit=args.commit) + "\n".join(lines) + "\n"
    text += "\nMissed at a crossing: " + (", ".join(misses) if misses else "none") + ".\n"
    pathlib.Path(args.out).write_text(text)
    print(f"{len(misses)} rows missed at a crossing")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
