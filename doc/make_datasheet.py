"""Writes the datasheet's figure table and plots from the values and logs of one sign-off run."""
import argparse
import csv
import functools
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import yieldstats  # noqa: E402
from measure.crossings import limit_text  # noqa: E402

CONFIGS = ["wurx", "wurx_envdet", "wurx_sh", "wurx_slicer", "wurx_ring", "wurx_ifamp"]
CORNERS = ["tt", "ss_cold", "ff_hot"]
VIEWS = {"schematic": "schematic", "extracted": "extracted", "layout": "extracted"}
BLOCK_NAMES = {"wurx_bias": "bias", "wurx_mixer": "mixer", "wurx_ring": "ring", "wurx_ifamp": "IF amplifier",
               "wurx_envdet": "detector", "wurx_sh": "sample-and-hold", "wurx_slicer": "slicer"}
LO_LINE = re.compile(r"^lo_mhz_(\d{2})\s*=\s*(\S+)\s*$", re.M)
FIGURE_LINE = r"^{}\s*=\s*(\S+)\s*$"

# CPU ESTIMATES
# Transistors times time steps times 10 us, counting each drawn block's merged extraction.
ESTIMATES = {
    "decode55": "trim search, then the chain (166 devices x 250k steps, 7 min) beside the gate-level run over one bit (10 min)",
    "decode50": "trim search and chain, 166 devices x 250k steps = 7 min a corner",
    "model": "block runs, staircase (120 devices x 290k steps = 6 min), 10,000 bits and the bit-error curve",
    "mismatch": "160 devices x 15k steps = 12 s a sample",
    "noise": "five runs, 5 min a corner",
    "ber_check": "fit, curve and chain at ff_hot, 219 devices x 258k steps = 9.4 min",
    "trim_mismatch": "32 operating points and five short runs, 3 s a sample",
    "sequencer": "block runs, fit and the Icarus bench, 4 min",
    "trim": "32 short runs from the settled bias, 1 min a point",
    "fit": "block runs and fit, 1 min a corner",
    "stepif": "1 min a corner",
    "flow": "the OpenROAD flow, 2 min",
    "carry": "45 s a corner and mode",
    "drift": "25 s a corner",
    "slicer": "20 s a corner",
    "supply": "seven runs of 6.9 us with no IF, 10 s a corner",
    "startup": "70 devices x 100k steps = 70 s a corner",
}


def load_rows(config):
    """Rows of a configuration and its included limits, in file order."""
    path = ROOT / "signoff" / f"{config}.toml"
    rows = []
    for source in (ROOT / tomllib.loads(path.read_text())["include"], path):
        rows += tomllib.loads(source.read_text()).get("spec", [])
    return rows


def load_values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise SystemExit(f"no values in {path}")
    with path.open() as handle:
        values = list(csv.DictReader(handle))
    if not values or set(values[0]) < {"row", "where", "value", "unit", "netlist"}:
        raise SystemExit(f"unreadable values in {path}")
    return values


def corner_of(where):
    return where.split()[0]


def cell_text(entries):
    """Values at one corner, with the temperature or parameter that each was taken at; mismatch samples
    are given as their range."""
    groups = {}
    for entry in entries:
        extra = re.sub(r"\s*sample \d+", "", " ".join(entry["where"].split()[1:]))
        groups.setdefault(extra, []).append(float(entry["value"]))
    texts = []
    for extra, numbers in groups.items():
        if len(numbers) == 1:
            value = f"{numbers[0]:.5g}"
        else:
            value = f"{min(numbers):.5g} to {max(numbers):.5g} in {len(numbers)} samples"
        texts.append(f"{value} ({extra})" if extra else value)
    return ", ".join(texts) if texts else "not run"


def corner_text(row, entries, corner):
    if corner not in row.get("corners", CORNERS):
        return "not judged"
    return cell_text([entry for entry in entries if corner_of(entry["where"]) == corner])


@functools.lru_cache(maxsize=None)
def bench_blocks(bench, config="wurx"):
    """The analog blocks that a bench simulates, and those of them that are drawn."""
    settings = tomllib.loads((ROOT / "signoff" / f"{config}.toml").read_text())
    drawn = {cell["name"] for cell in settings.get("cell", []) if "layout" in cell}
    for entry in settings.get("bench", []):
        if entry["name"] != bench:
            continue
        if "cell" in entry:
            cells = entry["cell"] if isinstance(entry["cell"], list) else [entry["cell"]]
        elif "deck" in entry:
            cells = re.findall(r"^\.include\s+\.\./spice/(\w+)\.spice", (ROOT / entry["deck"]).read_text(), re.M)
        else:
            cells = []
        return cells, [cell for cell in cells if cell in drawn]
    raise SystemExit(f"no bench {bench} in signoff/{config}.toml")


def view_text(entries, bench):
    if bench in ("model", "sequencer", "flow"):
        return {"model": "model", "sequencer": "model and RTL", "flow": "routed gates"}[bench]
    views = sorted({VIEWS.get(entry["netlist"], entry["netlist"]) for entry in entries})
    if views != ["schematic"]:
        return ", ".join(views) if views else "not run"
    cells, drawn = bench_blocks(bench)
    if not drawn:
        return "schematic"
    names = [BLOCK_NAMES[cell] for cell in drawn]
    listed = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
    return "extracted" if len(drawn) == len(cells) else f"extracted {listed}, schematic rest"


def figure_table(signoff, commit, command, configs=CONFIGS):
    lines = [
        ".. Generated by doc/make_datasheet.py from the sign-off run named below. Do not edit.",
        "",
        f"Figures of the run of commit {commit} (``{command}``).",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Row",
        "     - Figure",
        "     - Limit",
        *[f"     - {corner}" for corner in CORNERS],
        "     - View",
    ]
    for config in configs:
        values = load_values(signoff / config)
        for row in load_rows(config):
            entries = [value for value in values if value["row"] == row["name"]]
            bench = row["figure"].split(".")[0]
            name = row["name"] + (" (stretch)" if row.get("stretch") else "")
            lines += [f"   * - {name}", f"     - {row['figure']}", f"     - {limit_text(row)}"]
            for corner in CORNERS:
                lines.append(f"     - {corner_text(row, entries, corner)}")
            lines.append(f"     - {view_text(entries, bench)}")
    return "\n".join(lines) + "\n"


def readme_table(signoff, commit):
    """The specification's rows as a Markdown table, written between the README's markers."""
    values = load_values(signoff / "wurx")
    locked = tomllib.loads((ROOT / "signoff/wurx.limits.toml").read_text())["spec"]
    lines = [f"<!-- Generated by doc/make_datasheet.py from the run of commit {commit}. -->",
             "| Row | Figure | Limit | " + " | ".join(CORNERS) + " | View |",
             "|---" * (len(CORNERS) + 4) + "|"]
    for row in locked:
        entries = [value for value in values if value["row"] == row["name"]]
        cells = [corner_text(row, entries, corner) for corner in CORNERS]
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {name} | {row['figure']} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {view_text(entries, row['figure'].split('.')[0])} |")
    return "\n".join(lines)


def lo_plot(signoff, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    found = 0
    for log in sorted((signoff / "wurx" / "spec" / "trim").glob("*/run.log")):
        codes = LO_LINE.findall(log.read_text())
        if len(codes) != 32:
            raise SystemExit(f"{log}: {len(codes)} trim codes, expected 32")
        axes.plot([int(c) for c, _ in codes], [float(f) for _, f in codes], marker=".", label=log.parent.name)
        found += 1
    if found == 0:
        raise SystemExit("no trim logs")
    axes.axhspan(360, 399, color="0.9")
    axes.axhspan(401, 440, color="0.9")
    axes.set_xlabel("trim code")
    axes.set_ylabel("LO frequency (MHz)")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)


def step_plot(signoff, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pattern = re.compile(r"^step_mv_(\d+)_(transistors|model)\s*=\s*(\S+)\s*$", re.M)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    found = 0
    for log in sorted((signoff / "wurx" / "spec" / "model").glob("*/command.log")):
        points = {}
        for dbm, kind, value in pattern.findall(log.read_text()):
            points.setdefault(kind, []).append((-int(dbm), float(value)))
        if set(points) != {"transistors", "model"}:
            raise SystemExit(f"{log}: no transistor and model steps")
        color = f"C{found}"
        for kind, style in (("transistors", "o-"), ("model", "x--")):
            power, step = zip(*sorted(points[kind]))
            axes.plot(power, step, style, color=color, label=f"{log.parent.name} {kind}")
        found += 1
    if found == 0:
        raise SystemExit("no model logs")
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("detector step (mV)")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)


def ber_plot(signoff, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    pattern = re.compile(r"^ber_errors_m(\d+)\s*=\s*(\S+)\s*$", re.M)
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    found = 0
    for log in sorted((signoff / "wurx" / "spec" / "model").glob("*/command.log")):
        text = log.read_text()
        bits = re.search(r"^ber_bits\s*=\s*(\S+)\s*$", text, re.M)
        level = re.search(r"^ber_level_dbm\s*=\s*(\S+)\s*$", text, re.M)
        points = sorted((-int(dbm), float(count)) for dbm, count in pattern.findall(text))
        if not bits or not level or len(points) < 2:
            raise SystemExit(f"{log}: no bit-error curve")
        # Levels without an error have no place on a log scale and are left off.
        shown = [(dbm, count / float(bits[1])) for dbm, count in points if count > 0]
        if not shown:
            raise SystemExit(f"{log}: the curve holds no error at any level")
        color = f"C{found}"
        crossing = float(level[1])
        crossed = -75 <= crossing <= -55  # the bench prints 99 dBm for a curve that never crosses
        label = f"{log.parent.name}, 1e-3 at {crossing:.1f} dBm" if crossed else f"{log.parent.name}, no 1e-3 level"
        axes.semilogy(*zip(*shown), "o-", color=color, markersize=3, label=label)
        if crossed:
            axes.plot([crossing], [1e-3], "x", color=color, markersize=7)
        found += 1
    if found == 0:
        raise SystemExit("no model logs")
    axes.axhline(1e-3, color="0.4", linestyle="--", linewidth=0.8)
    axes.set_xlim(-75.5, -54.5)
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("bit-error rate")
    axes.legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(out)


def run_logs(folder, bench):
    """The log of every run of a bench: one a corner, temperature or sample."""
    logs = []
    for point in sorted((folder / "spec" / bench).glob("*")):
        found = [path for path in (point / "command.log", point / "run.log") if path.is_file()]
        if not found:
            raise SystemExit(f"{point}: no log")
        logs.append(found[0])
    return logs


def last_figure(log, name):
    values = re.findall(FIGURE_LINE.format(re.escape(name)), log.read_text(), re.M)
    if not values:
        raise SystemExit(f"{log}: no {name}")
    return float(values[-1])


def cpu_table(signoff, commit):
    """Every bench of the chain's configuration with its estimate and the CPU of all its runs."""
    folder = signoff / "wurx"
    rows, total = [], 0.0
    for bench in sorted(path.name for path in (folder / "spec").iterdir() if path.is_dir()):
        logs = run_logs(folder, bench)
        seconds = sum(last_figure(log, "cpu_s") for log in logs)
        total += seconds
        rows.append((seconds, bench, len(logs)))
    lines = [f"<!-- Generated by doc/make_datasheet.py from the run of commit {commit}. -->",
             "| Bench | Runs | Estimate | CPU, all runs (min) |", "|---|---|---|---|"]
    for seconds, bench, count in sorted(rows, reverse=True):
        lines.append(f"| {bench} | {count} | {ESTIMATES.get(bench, 'none')} | {seconds / 60:.1f} |")
    lines.append(f"| sum of the benches | | | {total / 60:.1f} |")
    return "\n".join(lines)


def power_table(signoff, commit):
    """Average power over one bit: decode55's two shares at tt and decode50's chain at every corner."""
    folder = signoff / "wurx"
    lines = [f".. Generated by doc/make_datasheet.py from the run of commit {commit}. Do not edit.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Run", "     - Corner", "     - Input", "     - Chain and bias (uW)", "     - Logic (uW)",
             "     - Total (uW)"]
    for bench, level in (("decode55", "-55 dBm"), ("decode50", "-50 dBm")):
        for log in run_logs(folder, bench):
            chain = last_figure(log, "chain_power_uw")
            logic = last_figure(log, "logic_power_uw") if bench == "decode55" else None
            lines += [f"   * - {bench}", f"     - {log.parent.name}", f"     - {level}", f"     - {chain:.1f}",
                      f"     - {logic:.1f}" if logic is not None else "     - not run",
                      f"     - {chain + logic:.1f}" if logic is not None else "     - not run"]
    return "\n".join(lines) + "\n"


def drawn_table(signoff, commit, blocks=CONFIGS[1:]):
    """Each drawn block's area, DRC, LVS and own row at every corner, from its configuration's run."""
    import json

    lines = [f"<!-- Generated by doc/make_datasheet.py from the run of commit {commit}. -->",
             "| Block | Verdict | Area (um2) | DRC | LVS | Own row | Limit | " + " | ".join(CORNERS) + " |",
             "|---" * (len(CORNERS) + 7) + "|"]
    for block in blocks:
        path = signoff / block / "report.json"
        if not path.is_file():
            raise SystemExit(f"no report in {path}")
        report = json.loads(path.read_text())
        checks = report["checks"]
        values = load_values(signoff / block)
        own = tomllib.loads((ROOT / "signoff" / f"{block}.toml").read_text()).get("spec", [])
        for row in own:
            entries = [value for value in values if value["row"] == row["name"]]
            cells = [corner_text(row, entries, corner) for corner in CORNERS]
            lines.append(f"| {block} | {report['verdict']} | {report['figures'][f'{block}.area_um2']:.0f} | "
                         f"{checks['drc']['status']} | {checks['lvs']['status']} | {row['name']} | {limit_text(row)} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines)


def yield_table(signoff, commit):
    """The mismatch row's yield at each temperature end, with its bound and the margin's statistics."""
    try:
        lines = yieldstats.summary(yieldstats.read_samples(signoff / "wurx"))
    except ValueError as error:
        raise SystemExit(str(error))
    return (f".. Generated by doc/make_datasheet.py from the run of commit {commit}. Do not edit.\n\n"
            + yieldstats.table(lines, "Mismatch yield in CI"))


def write_between(path, name, text):
    content = path.read_text()
    begin, end = f"<!-- {name} begin -->\n", f"<!-- {name} end -->"
    if begin not in content or end not in content:
        raise SystemExit(f"no {name} markers in {path}")
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + text + "\n" + end + tail)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", type=pathlib.Path, default=ROOT / "build/signoff")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", default="make test")
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc")
    parser.add_argument("--configs", nargs="+", default=CONFIGS, choices=CONFIGS)
    args = parser.parse_args(argv)

    (args.out / "datasheet_figures.rst").write_text(figure_table(args.signoff, args.commit, args.command, args.configs))
    write_between(ROOT / "README.md", "results", readme_table(args.signoff, args.commit))
    write_between(ROOT / "README.md", "cpu", cpu_table(args.signoff, args.commit))
    write_between(ROOT / "README.md", "drawn", drawn_table(args.signoff, args.commit))
    (args.out / "datasheet_power.rst").write_text(power_table(args.signoff, args.commit))
    (args.out / "datasheet_yield.rst").write_text(yield_table(args.signoff, args.commit))
    lo_plot(args.signoff, args.out / "datasheet_lo.png")
    step_plot(args.signoff, args.out / "datasheet_step.png")
    ber_plot(args.signoff, args.out / "datasheet_ber.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
