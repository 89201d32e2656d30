# Generates doc/plots/wire_loads.png: each margin with a doubled-wire-load row, at wire_scale 1 and 2, from the sign-off report.

import csv
import hashlib
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "cdr" / "report.json"
LIMITS = ROOT / "signoff" / "cdr.limits.toml"
OUTPUT = ROOT / "doc" / "plots" / "wire_loads.png"
DOUBLED = 2


class ReportError(Exception):
    pass


def load_report(path, root=ROOT):
    """The sign-off report, once every input file it lists is unchanged in the tree under root."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing; `make signoff` writes it")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}") from None
    for key in ("name", "verdict", "not_run", "figures", "checks", "inputs"):
        if key not in report:
            raise ReportError(f"{path} has no {key}")
    if report["name"] != "cdr":
        raise ReportError(f"{path} is the report of {report['name']}, not cdr")
    if "spec" in report["not_run"] or "spec" not in report["checks"]:
        raise ReportError(f"{path} is from a run without the spec check")
    if not report["inputs"]:
        raise ReportError(f"{path} lists no input files, so nothing ties it to the tree")

    changed = []
    for name, digest in sorted(report["inputs"].items()):
        file = Path(root) / name
        if not file.is_file():
            changed.append(f"{name} (missing)")
        elif hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise ReportError(f"{path} is from another design: {len(changed)} input(s) changed since, "
                          f"{', '.join(changed[:8])}{' ...' if len(changed) > 8 else ''}")
    return report


def limits(path=LIMITS):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def margin(row, value):
    """Distance inside the row's limits, negative outside, as signoff measures it."""
    sides = [value - row["min"]] if "min" in row else []
    sides += [row["max"] - value] if "max" in row else []
    if not sides:
        raise ReportError(f"row {row['name']} has no limit")
    return min(sides)


def pairs(table):
    """(wire_scale 1 row, wire_scale 2 row) for each row at wire_scale 2, in the limits file's order.

    The wire_scale 1 partner has the same figure and no conditions; of several, the one that runs
    at most corners.
    """
    every = [corner["name"] for corner in table["corner"]]
    found = []
    for doubled in table["spec"]:
        if doubled.get("at", {}).get("wire_scale") != DOUBLED:
            continue
        if set(doubled["at"]) != {"wire_scale"}:
            raise ReportError(f"row {doubled['name']} has conditions beside wire_scale")
        plain = [row for row in table["spec"] if row.get("figure") == doubled["figure"] and not row.get("at")]
        if not plain:
            raise ReportError(f"row {doubled['name']} has no wire_scale 1 row of figure {doubled['figure']}")
        single = max(plain, key=lambda row: len(row.get("corners", every)))
        found.append((single, doubled))
    if not found:
        raise ReportError("the limits file has no row at wire_scale 2")
    return found


def corner_of(where, doubled):
    """Corner of a values.csv 'where' ("ss", "ss wire_scale=2", "tt, 3sigma of 30 samples"), or None
    when its wire scale is not the row's."""
    words = re.split(r"[ ,]+", where.strip())
    scaled = f"wire_scale={DOUBLED}" in words
    return words[0] if scaled == doubled else None


def read_values(path, rows):
    """{row name: {corner: value}} from spec/values.csv, keeping the worst value at each corner.

    rows maps each row's name to (row, whether it is the wire_scale 2 row).
    """
    found = {name: {} for name in rows}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(reader.fieldnames or ()):
            raise ReportError(f"{path} has no row, where and value columns")
        for line in reader:
            if line["row"] not in rows:
                continue
            row, doubled = rows[line["row"]]
            corner = corner_of(line["where"], doubled)
            if corner is None:
                raise ReportError(f"{path}: row {line['row']} has a value at {line['where']}")
            value = float(line["value"])
            held = found[line["row"]].get(corner)
            if held is None or margin(row, value) < margin(row, held):
                found[line["row"]][corner] = value
    return found


def worst_from_text(report, name, doubled):
    """{corner: worst value} from the figure spec.NAME and the corner that its item or note names."""
    value = report["figures"].get(f"spec.{name}")
    if value is None:
        return {}
    spec = report["checks"]["spec"]
    texts = [item["text"] for item in spec.get("items", []) if item["name"] == name]
    texts += [note for note in spec.get("notes", []) if note.startswith(f"stretch row {name},")]
    for text in texts:
        match = re.search(r"\) at ([^;]+)", text)
        if match and (corner := corner_of(match.group(1), doubled)):
            return {corner: value}
    raise ReportError(f"the report gives spec.{name} but no corner for it")


def margins(report, table, folder):
    """One entry a pair: its rows, and {corner: margin} at wire_scale 1 and at 2.

    Per-corner values come from spec/values.csv beside the report, which the same run writes;
    each row's worst there must equal the report's figure. Without that file we take the report's
    worst value alone, at its corner.
    """
    found = pairs(table)
    every = [corner["name"] for corner in table["corner"]]
    rows = {row["name"]: (row, index == 1) for pair in found for index, row in enumerate(pair)}
    missing = [name for name in rows if f"spec.{name}" not in report["figures"]]
    if missing:
        raise ReportError(f"the report has no value of {', '.join(missing)}")

    table_file = Path(folder) / "spec" / "values.csv"
    if table_file.is_file():
        values = read_values(table_file, rows)
        for name, (row, doubled) in rows.items():
            wanted = row.get("corners", every)
            if sorted(values[name]) != sorted(wanted):
                raise ReportError(f"{table_file}: row {name} has values at {sorted(values[name])}, not {sorted(wanted)}")
            worst = min(values[name].values(), key=lambda value: margin(row, value))
            figure = report["figures"][f"spec.{name}"]
            if abs(worst - figure) > 1e-9 * max(1.0, abs(figure)):
                raise ReportError(f"{table_file} is not from the run of the report: {name} worst {worst:g}, "
                                  f"report {figure:g}")
        every_corner = True
    else:
        values = {name: worst_from_text(report, name, doubled) for name, (row, doubled) in rows.items()}
        every_corner = False

    result = []
    for single, doubled in found:
        result.append({
            "single": single,
            "doubled": doubled,
            "margins": [{corner: margin(row, value) for corner, value in values[row["name"]].items()}
                        for row in (single, doubled)],
        })
    return result, every_corner


def plot(entries, corners, every_corner, output):
    # Imported here so that the parser's unit tests run where matplotlib is not installed.
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    columns = 3
    lines = -(-len(entries) // columns)
    fig, grid = plt.subplots(lines, columns, figsize=(7.5, 2.3 * lines + 0.6), dpi=100, squeeze=False)
    width = 0.38
    for axes, entry in zip(grid.flat, entries):
        row = entry["doubled"]
        for offset, (margins_at, colour, label) in zip((-width / 2, width / 2), zip(
                entry["margins"], ("tab:blue", "tab:orange"), ("wire_scale 1", f"wire_scale {DOUBLED}"))):
            places = [index + offset for index, corner in enumerate(corners) if corner in margins_at]
            heights = [margins_at[corner] for corner in corners if corner in margins_at]
            axes.bar(places, heights, width, color=colour, label=label)
            for place, height in zip(places, heights):
                axes.text(place, height, f"{height:.3g}", ha="center", va="bottom" if height >= 0 else "top",
                          fontsize=6)
        axes.axhline(0, color="black", linewidth=0.6)
        axes.set_xticks(np.arange(len(corners)), corners, fontsize=7)
        axes.tick_params(axis="y", labelsize=7)
        bound = ", ".join(f"{word} {row[key]:g}" for word, key in (("min", "min"), ("max", "max")) if key in row)
        axes.set_title(f"{row['figure']}\n{bound} {row.get('unit', '')}", fontsize=7)
        axes.set_ylabel(f"margin ({row.get('unit', '')})", fontsize=7)
        axes.margins(y=0.25)
        axes.grid(alpha=0.3, axis="y")

        # a count row met exactly (0 errors against at most 0) has no height to scale an axis by
        if not any(value for margins_at in entry["margins"] for value in margins_at.values()):
            axes.set_ylim(-1, 1)
            axes.set_yticks([0])
    for axes in list(grid.flat)[len(entries):]:
        axes.set_visible(False)
    handles, labels = grid.flat[0].get_legend_handles_labels()
    fig.legend(handles, labels, fontsize=7, loc="lower center", ncol=2, frameon=False)
    where = "each corner's value" if every_corner else "worst corner only (no spec/values.csv)"
    fig.suptitle(f"Margin to the limit with local wire loads at 1x and {DOUBLED}x, sign-off run, {where}",
                 fontsize=9)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    output.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(output)


def main():
    try:
        report = load_report(REPORT)
        table = limits()
        entries, every_corner = margins(report, table, REPORT.parent)
    except (ReportError, OSError, ValueError, KeyError) as error:
        sys.exit(f"plot_wire_loads: {error}")
    plot(entries, [corner["name"] for corner in table["corner"]], every_corner, OUTPUT)


if __name__ == "__main__":
    main()
