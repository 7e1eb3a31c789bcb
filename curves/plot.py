# Generates doc/dds_transfer.png, doc/thresholds.png, doc/dark_and_droop.png and doc/curves.csv from the curves run
import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = Path("curves/curves.toml")
RUN = Path("build/signoff/curves")
DOC = Path("doc")

BAND_MV = 100
IDEAL_GAIN = 2
SIZE_IN = (5, 3.2)
DPI = 100

POINT = re.compile(r"^point_(\d+)_(difference|output)_mv\s*=\s*(\S+)\s*$", re.MULTILINE)
WHERE = re.compile(r"^(\S+)(?: temp=(-?[\d.]+))?$")


class MissingResult(RuntimeError):
    """A value that the run should have left and did not."""


class Run:
    def __init__(self, folder, config):
        self.folder = folder
        self.path = folder if folder.is_absolute() else ROOT / folder
        self.config = config
        report_path = self.path / "report.json"
        values_path = self.path / "spec" / "values.csv"
        for path in (report_path, values_path):
            if not path.is_file():
                raise MissingResult(f"{path} does not exist; run `make curves` first")
        self.report = json.loads(report_path.read_text())
        if self.report.get("verdict") != "PASS":
            failed = [f"{item['name']}: {item['text']}" for item in self.report["checks"]["spec"]["items"]
                      if item["status"] != "pass"]
            raise MissingResult(f"the run's verdict is {self.report.get('verdict')}, not PASS\n  "
                                + "\n  ".join(failed + self.report["checks"]["spec"]["notes"]))
        self.corners = {corner["name"]: corner for corner in config["corner"]}
        self.rows = {row["name"]: row for row in config["spec"]}
        self.values = {}
        self.netlists = set()
        with values_path.open() as handle:
            for record in csv.DictReader(handle):
                match = WHERE.match(record["where"])
                if not match:
                    raise MissingResult(f"{values_path}: unread place {record['where']!r}")
                corner, temp = match.group(1), match.group(2)
                temp = float(temp) if temp is not None else self.corners[corner]["temp"]
                self.values[record["row"], corner, temp] = float(record["value"])
                self.netlists.add(record["netlist"])

    def value(self, row, corner, temp=None):
        temp = self.corners[corner]["temp"] if temp is None else temp
        try:
            return self.values[row, corner, float(temp)]
        except KeyError:
            raise MissingResult(f"no value of {row} at {corner}, {temp:g} C in {self.folder}") from None

    def row_corners(self, row):
        return self.rows[row].get("corners", list(self.corners))

    def row_temps(self, row):
        return self.rows[row]["at"]["temp"]

    def source(self):
        if self.netlists == {"configured"} and "layout" in self.config["library"]:
            return "extracted layout"
        if self.netlists == {"schematic"}:
            return "schematic"
        raise MissingResult(f"the run mixes netlists: {sorted(self.netlists)}")

    def title(self, what, corners):
        return f"{what}, {self.source()}, {CONFIG} at {corners}"

    def transfer(self, corner):
        log = self.path / "spec" / "dds_transfer" / corner / "run.log"
        if not log.is_file():
            raise MissingResult(f"{log} does not exist")
        points = {}
        for index, quantity, number in POINT.findall(log.read_text()):
            points.setdefault(int(index), {})[quantity] = float(number)
        if len(points) < 2 or sorted(points) != list(range(len(points))) or \
                any(len(point) != 2 for point in points.values()):
            raise MissingResult(f"{log}: the transfer points are incomplete")
        return [points[index]["difference"] for index in sorted(points)], \
               [points[index]["output"] for index in sorted(points)]


def corner_label(corner):
    label = f"{corner['process']}\n{corner['vdd']:g} V\n{corner['temp']:g} C"
    if "res" in corner:
        label += f"\nRC {corner['res']}"
    return label


def footer(figure, run):
    figure.text(0.99, 0.01, f"curves/plot.py, signoff {run.report.get('version', '?')}",
                ha="right", va="bottom", fontsize=6, color="0.4")


def save(figure, path, run):
    figure.savefig(path, dpi=DPI, metadata={"Software": "curves/plot.py",
                                            "Source": f"{run.folder}, {run.source()}"})
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def dds_transfer(run, table, path):
    corners = run.row_corners("curve_dds_gain")
    figure, axes = plt.subplots(figsize=SIZE_IN)
    largest = 0
    for corner in corners:
        differences, outputs = run.transfer(corner)
        gain = run.value("curve_dds_gain", corner)
        axes.plot(differences, outputs, marker="o", markersize=3, linewidth=1, label=f"{corner} (gain {gain:.4f})")
        largest = max(largest, max(differences))
        for difference, output in zip(differences, outputs):
            table.append(("dds_output_less_vref", corner, run.corners[corner]["temp"], difference, output, "mV"))
        table.append(("dds_gain", corner, run.corners[corner]["temp"], "", gain, "V/V"))
    axes.plot([0, largest], [0, IDEAL_GAIN * largest], color="0.6", linewidth=3, zorder=1, label="ideal, gain 2")
    axes.set_xlabel("Vreset - Vaps at col_aps (mV)")
    axes.set_ylabel("dds_out - vref (mV)")
    axes.set_title(run.title("DDS transfer", ", ".join(corners)), fontsize=8)
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    footer(figure, run)
    save(figure, path, run)


def thresholds(run, table, path):
    corners = run.row_corners("curve_threshold_darker")
    if run.row_corners("curve_threshold_brighter") != corners:
        raise MissingResult("the two threshold rows name different corners")
    darker = [run.value("curve_threshold_darker", corner) for corner in corners]
    brighter = [run.value("curve_threshold_brighter", corner) for corner in corners]
    for corner, dark, bright in zip(corners, darker, brighter):
        table.append(("threshold_darker", corner, run.corners[corner]["temp"], "", dark, "mV"))
        table.append(("threshold_brighter", corner, run.corners[corner]["temp"], "", bright, "mV"))

    figure, axes = plt.subplots(figsize=SIZE_IN)
    positions = range(len(corners))
    width = 0.38
    axes.bar([position - width / 2 for position in positions], darker, width, label="darker")
    axes.bar([position + width / 2 for position in positions], brighter, width, label="brighter")
    axes.axhline(BAND_MV, color="black", linestyle="--", linewidth=0.8, label=f"{BAND_MV} mV band")
    axes.set_xticks(list(positions), [corner_label(run.corners[corner]) for corner in corners], fontsize=6)
    axes.set_ylabel("threshold at pd (mV)")
    axes.set_ylim(0, 1.35 * max(darker + brighter + [BAND_MV]))
    axes.set_title(run.title("Applied thresholds", "8 corners"), fontsize=8)
    axes.grid(axis="y", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper center")
    figure.tight_layout()
    footer(figure, run)
    save(figure, path, run)


def dark_and_droop(run, table, path):
    corners = run.row_corners("curve_dark_fall")
    temps = run.row_temps("curve_dark_fall")
    if run.row_corners("curve_vc_droop") != corners or run.row_temps("curve_vc_droop") != temps:
        raise MissingResult("the dark fall and droop rows are run at different places")
    figure, (fall_axes, droop_axes) = plt.subplots(1, 2, figsize=SIZE_IN)
    for corner in corners:
        falls = [run.value("curve_dark_fall", corner, temp) for temp in temps]
        droops = [run.value("curve_vc_droop", corner, temp) for temp in temps]
        label = f"{corner}, {run.corners[corner]['vdd']:g} V"
        fall_axes.semilogy(temps, falls, marker="o", markersize=3, linewidth=1, label=label)
        droop_axes.plot(temps, droops, marker="o", markersize=3, linewidth=1, label=label)
        for temp, fall, droop in zip(temps, falls, droops):
            table.append(("dark_fall", corner, temp, "", fall, "mV"))
            table.append(("vc_droop", corner, temp, "", droop, "mV"))
    fall_axes.set_ylabel("dark fall of pd in 2 ms (mV)")
    droop_axes.set_ylabel("vc droop in 2 ms (mV)")
    for axes in (fall_axes, droop_axes):
        axes.set_xlabel("temperature (C)")
        axes.grid(linewidth=0.3, which="both")
        axes.tick_params(labelsize=7)
        axes.legend(fontsize=7)
    figure.suptitle(run.title("Hold over one frame", ", ".join(corners)), fontsize=8)
    figure.tight_layout()
    footer(figure, run)
    save(figure, path, run)


def write_table(table, path, run):
    with path.open("w", newline="") as handle:
        handle.write(f"# generated by curves/plot.py from {run.folder} ({run.source()}); x is the DDS input in mV\n")
        writer = csv.writer(handle)
        writer.writerow(["curve", "corner", "temp_c", "x", "value", "unit"])
        for curve, corner, temp, x, value, unit in table:
            writer.writerow([curve, corner, f"{temp:g}", x if x == "" else f"{x:g}", f"{value:.6g}", unit])
    print(f"wrote {path}")


def summary(table):
    print(f"{'curve':<22}{'corner':<22}{'temp_c':>7}{'value':>12}  unit")
    for curve, corner, temp, x, value, unit in table:
        if curve != "dds_output_less_vref":
            print(f"{curve:<22}{corner:<22}{temp:>7g}{value:>12.5g}  {unit}")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Datasheet curves from the curves run")
    parser.add_argument("--run", type=Path, default=RUN, help=f"signoff's out folder (default {RUN})")
    parser.add_argument("--doc", type=Path, default=DOC, help=f"where the PNGs and CSV go (default {DOC})")
    options = parser.parse_args(arguments)
    try:
        config = tomllib.loads((ROOT / CONFIG).read_text())
        run = Run(options.run, config)
        doc = ROOT / options.doc
        doc.mkdir(parents=True, exist_ok=True)
        table = []
        dds_transfer(run, table, doc / "dds_transfer.png")
        thresholds(run, table, doc / "thresholds.png")
        dark_and_droop(run, table, doc / "dark_and_droop.png")
        write_table(table, doc / "curves.csv", run)
    except MissingResult as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    summary(table)
    return 0


if __name__ == "__main__":
    sys.exit(main())
