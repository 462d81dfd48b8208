# QT_QPA_PLATFORM=offscreen klayout -z -nc -rx -r scripts/plots.py -rd run=build/signoff/queltra -rd doc=doc
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pya

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from queltra.readback import measure_run
from queltra.snm import read_curve

WIDTH = 640
HEIGHT = 400
FONT = "DejaVu Sans"
PALETTE = [(60, 60, 60), (31, 119, 180), (214, 39, 40), (44, 160, 44), (255, 127, 14), (148, 103, 189)]
GREY = (150, 150, 150)
FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", re.MULTILINE)


class PlotError(Exception):
    pass


# the run and the project's rows

def configuration():
    limits = tomllib.loads((ROOT / "signoff/queltra.limits.toml").read_text())
    project = tomllib.loads((ROOT / "signoff/queltra.toml").read_text())
    rows = {row["name"]: row for row in limits.get("spec", []) + project.get("spec", [])}
    corners = {corner["name"]: corner for corner in limits["corner"]}
    return rows, corners


def run_label(folder):
    """The commit that the run was made on, from the checkout that holds it."""
    def git(*words):
        return subprocess.run(["git", "-C", str(folder), *words], capture_output=True, text=True)

    commit = git("rev-parse", "--short", "HEAD")
    if commit.returncode != 0:
        return "run outside a git checkout"
    label = f"run on commit {commit.stdout.strip()}"
    if git("status", "--porcelain", "--untracked-files=no").stdout.strip():
        label += " with uncommitted changes"
    return label


def figures(path):
    try:
        return {name: float(value) for name, value in FIGURE.findall(Path(path).read_text(errors="replace"))}
    except OSError:
        return {}


def runs(folder, bench, corner):
    """A corner's run folders of one bench, samples in order."""
    base = folder / "spec" / bench
    samples = sorted((int(path.name.rsplit("_", 1)[1]), path) for path in base.glob(f"{corner}_sample_*"))
    if samples:
        return [path for _, path in samples]
    return [base / corner] if (base / corner).is_dir() else []


def three_sigma(values, sign):
    values = np.asarray(values, dtype=float)
    return float(values.mean() + sign * 3 * values.std(ddof=1))


def colour(corners, name):
    return PALETTE[list(corners).index(name) % len(PALETTE)] if name in corners else GREY


# drawing

def qcolour(rgb, alpha=255):
    return pya.QColor(rgb[0], rgb[1], rgb[2], alpha)


def flags(*values):
    total = 0
    for value in values:
        total |= int(value)
    return total


def nice_ticks(low, high, count=6):
    raw = (high - low) / count
    magnitude = 10 ** math.floor(math.log10(raw))
    step = next(m * magnitude for m in (1, 2, 2.5, 5, 10) if m * magnitude >= raw)
    first = math.ceil(low / step - 1e-9) * step
    return [first + k * step for k in range(int((high - first) / step + 1e-9) + 1)]


def tick_text(value):
    return f"{value:g}" if abs(value) >= 1e-9 else "0"


class Figure:
    def __init__(self, footer, width=WIDTH, height=HEIGHT):
        self.image = pya.QImage(width, height, pya.QImage.Format_RGB32)
        self.image.fill(pya.QColor(255, 255, 255))
        self.painter = pya.QPainter(self.image)
        self.painter.setRenderHint(pya.QPainter.Antialiasing, True)
        self.width, self.height = width, height
        self.text(pya.QRectF(0, height - 16, width - 6, 14), footer, size=9, rgb=GREY,
                  align=flags(pya.Qt.AlignRight, pya.Qt.AlignVCenter))

    def pen(self, rgb, width=1.0, alpha=255, dashed=False):
        pen = pya.QPen(qcolour(rgb, alpha))
        pen.setWidthF(width)
        if dashed:
            pen.setStyle(pya.Qt.DashLine)
        self.painter.setPen(pen)

    def text(self, rect, words, size=11, rgb=(0, 0, 0), align=None, angle=0):
        font = pya.QFont(FONT)
        font.setPixelSize(size)
        self.painter.setFont(font)
        self.pen(rgb)
        align = flags(pya.Qt.AlignCenter) if align is None else align
        if angle:
            centre = rect.center()
            self.painter.save()
            self.painter.translate(centre)
            self.painter.rotate(angle)
            self.painter.drawText(pya.QRectF(-rect.height / 2, -rect.width / 2, rect.height, rect.width),
                                  align, words)
            self.painter.restore()
        else:
            self.painter.drawText(rect, align, words)

    def finish(self):
        if self.painter.isActive():
            self.painter.end()

    def save(self, path):
        if not self.image.save(str(path), "PNG"):
            raise PlotError(f"could not write {path}")


class Axes:
    def __init__(self, figure, box, x_range, y_range, title, x_label, y_label, x_ticks=None):
        self.figure, self.painter = figure, figure.painter
        self.left, self.top, self.right, self.bottom = box
        self.x_range, self.y_range = x_range, y_range

        figure.text(pya.QRectF(self.left, self.top - 24, self.right - self.left, 20), title, size=12)
        figure.text(pya.QRectF(self.left, self.bottom + 22, self.right - self.left, 18), x_label)
        figure.text(pya.QRectF(self.left - 62, self.top, 18, self.bottom - self.top), y_label, angle=-90)

        # grid and ticks
        x_ticks = x_ticks or [(value, tick_text(value)) for value in nice_ticks(*x_range)]
        y_ticks = [(value, tick_text(value)) for value in nice_ticks(*y_range)]
        for value, words in y_ticks:
            y = self.y(value)
            figure.pen((225, 225, 225))
            self.painter.drawLine(pya.QLineF(self.left, y, self.right, y))
            figure.text(pya.QRectF(self.left - 46, y - 8, 40, 16), words, size=10,
                        align=flags(pya.Qt.AlignRight, pya.Qt.AlignVCenter))
        for value, words in x_ticks:
            x = self.x(value)
            figure.pen((0, 0, 0))
            self.painter.drawLine(pya.QLineF(x, self.bottom, x, self.bottom + 4))
            figure.text(pya.QRectF(x - 40, self.bottom + 5, 80, 16), words, size=10)
        figure.pen((0, 0, 0))
        self.painter.setBrush(pya.QBrush(pya.Qt.NoBrush))
        self.painter.drawRect(pya.QRectF(self.left, self.top, self.right - self.left, self.bottom - self.top))

    def x(self, value):
        low, high = self.x_range
        return self.left + (value - low) / (high - low) * (self.right - self.left)

    def y(self, value):
        low, high = self.y_range
        return self.bottom - (value - low) / (high - low) * (self.bottom - self.top)

    def line(self, xs, ys, rgb, width=1.2, alpha=255, dashed=False):
        self.figure.pen(rgb, width, alpha, dashed)
        self.painter.setBrush(pya.QBrush(pya.Qt.NoBrush))
        self.painter.setClipRect(pya.QRectF(self.left, self.top, self.right - self.left, self.bottom - self.top))
        self.painter.drawPolyline(pya.QPolygonF([pya.QPointF(self.x(a), self.y(b)) for a, b in zip(xs, ys)]))
        self.painter.setClipping(False)

    def legend(self, entries):
        for row, (words, rgb) in enumerate(entries):
            y = self.top + 14 + 16 * row
            self.figure.pen(rgb, 2.0)
            self.painter.drawLine(pya.QLineF(self.left + 10, y, self.left + 30, y))
            self.figure.text(pya.QRectF(self.left + 36, y - 8, 200, 16), words, size=10,
                             align=flags(pya.Qt.AlignLeft, pya.Qt.AlignVCenter))

    def points(self, xs, ys, rgb, radius=2.5, alpha=255):
        self.figure.pen(rgb, 1.0, alpha)
        self.painter.setBrush(pya.QBrush(qcolour(rgb, alpha)))
        for a, b in zip(xs, ys):
            self.painter.drawEllipse(pya.QPointF(self.x(a), self.y(b)), radius, radius)

    def limit(self, value, words):
        self.line([self.x_range[0], self.x_range[1]], [value, value], (120, 120, 120), dashed=True)
        self.figure.text(pya.QRectF(self.left + 4, self.y(value) - 16, self.right - self.left - 8, 14), words,
                         size=10, rgb=(90, 90, 90), align=flags(pya.Qt.AlignRight, pya.Qt.AlignVCenter))

    def bar(self, x, width, low, high, rgb, alpha=255):
        self.figure.pen(rgb, 1.0, alpha)
        self.painter.setBrush(pya.QBrush(qcolour(rgb, alpha)))
        left, right = self.x(x - width / 2), self.x(x + width / 2)
        self.painter.drawRect(pya.QRectF(left, self.y(high), right - left, self.y(low) - self.y(high)))

    def label(self, x, y, words, rgb=(0, 0, 0), size=10, right=False, dy=0):
        left = self.x(x) - (200 if right else 100)
        align = flags(pya.Qt.AlignRight, pya.Qt.AlignVCenter) if right else None
        self.figure.text(pya.QRectF(left, self.y(y) - 8 + dy, 200, 16), words, size=size, rgb=rgb, align=align)


def corner_axis(names):
    return (-0.5, len(names) - 0.5), [(index, name) for index, name in enumerate(names)]


def upper(values, limit):
    return max(list(values) + [limit]) * 1.12


# the plots

def read_butterfly(folder, corners, rows, figure):
    panels = {}
    for corner in corners:
        samples = [run for run in runs(folder, "snm", corner) if (run / "snm_a.txt").is_file()]
        margins = [figures(run / "post.log").get("read_snm_mv") for run in samples]
        if samples and None not in margins:
            panels[corner] = (samples, margins)
    if not panels:
        raise PlotError("no snm run keeps snm_a.txt, snm_b.txt and a read_snm_mv figure")

    statistic = {corner: three_sigma(margins, -1) for corner, (_, margins) in panels.items()}
    shown = [next(iter(panels))]
    worst = min(statistic, key=statistic.get)
    if worst not in shown:
        shown.append(worst)

    width = (figure.width - 80) / len(shown)
    lines = []
    for index, corner in enumerate(shown):
        samples, margins = panels[corner]
        vdd = corners[corner]["vdd"]
        left = 80 + index * width
        axes = Axes(figure, (left, 40, left + width - 80, figure.height - 70), (0, vdd), (0, vdd),
                    f"{corner}, {len(samples)} samples", "Q (V)", "QB (V)")
        weakest = int(np.argmin(margins))
        for number, run in enumerate(samples):
            strong = number == weakest
            forced_q, held_qb = read_curve(run / "snm_a.txt")
            forced_qb, held_q = read_curve(run / "snm_b.txt")
            axes.line(forced_q, held_qb, PALETTE[1], 1.6 if strong else 0.6, 255 if strong else 60)
            axes.line(held_q, forced_qb, PALETTE[2], 1.6 if strong else 0.6, 255 if strong else 60)
        axes.label(vdd * 0.97, vdd * 0.9, f"mean - 3 sigma {statistic[corner]:.0f} mV", right=True)
        axes.label(vdd * 0.97, vdd * 0.83, f"weakest sample {margins[weakest]:.0f} mV", right=True)
        lines.append(f"{corner}: mean - 3 sigma {statistic[corner]:.1f} mV, weakest {margins[weakest]:.1f} mV "
                     f"over {len(samples)} samples")
    return lines


def write0_time(folder, corners, rows, figure):
    times, unwritten = {}, {}
    for corner in corners:
        samples = [run for run in runs(folder, "write0", corner) if "sample" in run.name]
        if samples:
            values = [figures(run / "run.log").get("write0_ns") for run in samples]
            times[corner] = [value for value in values if value is not None]
            unwritten[corner] = values.count(None)
    if not times:
        raise PlotError("no write0 samples in the run")

    limit = rows["write0_time"]["max"]
    names = list(times)
    x_range, x_ticks = corner_axis(names)
    y_range = (0, upper(sum(times.values(), []), limit))
    axes = Axes(figure, (80, 40, figure.width - 30, figure.height - 70), x_range, y_range,
                "Write-0 time with BLB held high", "Corner", "Write-0 time (ns)", x_ticks=x_ticks)
    axes.limit(limit, f"at most {limit:g} ns, mean + 3 sigma")
    lines = []
    for index, corner in enumerate(names):
        values = np.sort(times[corner])
        spread = np.linspace(-0.25, 0.25, len(values)) if len(values) > 1 else np.zeros(1)
        axes.points(index + spread, values, colour(corners, corner), radius=2.2, alpha=170)
        statistic = three_sigma(values, +1)
        axes.line([index - 0.35, index + 0.35], [statistic, statistic], (0, 0, 0), width=1.6)
        axes.label(index, statistic, f"{statistic:.3f}", dy=-12)
        if unwritten[corner]:
            axes.label(index, axes.y_range[1] * 0.95, f"{unwritten[corner]} not written", rgb=PALETTE[2])
        lines.append(f"{corner}: mean + 3 sigma {statistic:.3f} ns over {len(values)} samples, "
                     f"{unwritten[corner]} not written")
    return lines


def split_by_code(folder, corners, rows, figure):
    curves = {}
    for corner in corners:
        found = runs(folder, "column", corner)
        if found:
            values = figures(found[0] / "run.log")
            codes = [code for code in range(8)
                     if all(f"{name}_code{code}_{unit}" in values
                            for name, unit in (("sae", "ns"), ("split", "mv"), ("latch", "mv")))]
            if codes:
                curves[corner] = ([values[f"sae_code{code}_ns"] for code in codes],
                                  [values[f"split_code{code}_mv"] for code in codes],
                                  [values[f"latch_code{code}_mv"] for code in codes], codes)
    if not curves:
        raise PlotError("no column run printed sae_codeN_ns, split_codeN_mv and latch_codeN_mv")

    limit = rows["bitline_split"]["min"]
    delays = sum((curve[0] for curve in curves.values()), [])
    splits = sum((curve[1] for curve in curves.values()), [])
    axes = Axes(figure, (80, 40, figure.width - 30, figure.height - 70), (0, max(delays) * 1.15),
                (0, upper(splits, limit)), "Split at SAE against wordline to SAE, codes 0 to 7",
                "Wordline to SAE (ns)", "Split at SAE (mV), bitlines solid, latch inputs dashed")
    axes.limit(limit, f"at least {limit:g} mV after trim")
    axes.legend([(corner, colour(corners, corner)) for corner in curves])
    lines = []
    for corner, (delay, split, latch, codes) in curves.items():
        rgb = colour(corners, corner)
        axes.line(delay, split, rgb)
        axes.points(delay, split, rgb)
        axes.line(delay, latch, rgb, dashed=True)
        axes.points(delay, latch, rgb)
        steps = np.diff(delay) * 1e3
        lines.append(f"{corner}: code {codes[0]} {split[0]:.0f} mV ({latch[0]:.0f} mV at the latch) at {delay[0]:.3f} ns, "
                     f"code {codes[-1]} {split[-1]:.0f} mV at {delay[-1]:.3f} ns, steps {steps.min():.1f} to "
                     f"{steps.max():.1f} ps")
    return lines


def read_access(folder, corners, rows, figure):
    printed, each, codes = {}, {}, {}
    for corner in corners:
        found = runs(folder, "trimmed", corner)
        if not found:
            continue
        values = figures(found[0] / "command.log")
        if "read_access_ns" not in values:
            continue
        printed[corner] = values["read_access_ns"]
        codes[corner] = values.get("trim_code")
        try:
            readback = measure_run(found[0], corners[corner]["vdd"])
            each[corner] = [max(access for access in read.access_ns if access is not None)
                            for read in readback.reads if any(access is not None for access in read.access_ns)]
        except (OSError, ValueError) as error:
            print(f"read_access.png: {corner}: no single reads drawn ({error})", file=sys.stderr)
    if not printed:
        raise PlotError("no trimmed run printed read_access_ns")

    limit, stretch = rows["read_access"]["max"], rows["read_access_stretch"]["max"]
    names = list(printed)
    x_range, _ = corner_axis(names)
    x_ticks = [(index, name if codes[name] is None else f"{name}, code {codes[name]:g}")
               for index, name in enumerate(names)]
    axes = Axes(figure, (80, 40, figure.width - 30, figure.height - 70), x_range, (0, limit * 1.12),
                "Read access, clock edge to the last Q bit", "Corner", "Read access (ns)", x_ticks=x_ticks)
    axes.limit(limit, f"at most {limit:g} ns")
    axes.limit(stretch, f"stretch, at most {stretch:g} ns")
    lines = []
    for index, corner in enumerate(names):
        rgb = colour(corners, corner)
        axes.bar(index, 0.5, 0, printed[corner], rgb, alpha=90)
        if corner in each:
            values = np.sort(each[corner])
            axes.points(index + np.linspace(-0.18, 0.18, len(values)), values, rgb, radius=2.0)
        axes.label(index, printed[corner], f"{printed[corner]:.2f}", dy=-12)
        lines.append(f"{corner}: {printed[corner]:.4f} ns at code {codes[corner]:g}, "
                     f"{len(each.get(corner, []))} reads drawn")
    return lines


def energy_by_block(folder, corners, rows, figure):
    found = [run for corner in corners for run in runs(folder, "energy", corner)]
    values = figures(found[0] / "post.log") if found else {}
    blocks = {name[len("energy_"):-len("_pj")]: value for name, value in values.items()
              if name.startswith("energy_") and name not in ("energy_pj", "energy_idle_pj")}
    if "energy_pj" not in values or not blocks:
        raise PlotError("no energy run printed energy_pj and each block's share")

    limit = rows["energy"]["max"]
    order = sorted(blocks, key=blocks.get, reverse=True)
    names = order + ["idle cycle"]
    heights = [blocks[name] for name in order] + [values.get("energy_idle_pj", 0.0)]
    x_range, x_ticks = corner_axis(names)
    axes = Axes(figure, (80, 40, figure.width - 30, figure.height - 70), x_range, (0, max(heights) * 1.25),
                f"Energy per access at {found[0].name}: {values['energy_pj']:.2f} pJ (at most {limit:g} pJ)",
                "Block", "Energy (pJ)", x_ticks=x_ticks)
    for index, (name, height) in enumerate(zip(names, heights)):
        axes.bar(index, 0.6, 0, height, GREY if name == "idle cycle" else PALETTE[1], alpha=200)
        axes.label(index, height, f"{height:.3g}", dy=-12)
    lines = [f"{name}: {height:.4f} pJ" for name, height in zip(names, heights)]
    lines.append(f"total: {values['energy_pj']:.4f} pJ an access")
    return lines


PLOTS = {
    "read_butterfly.png": (read_butterfly, 760),
    "write0_time.png": (write0_time, WIDTH),
    "split_by_code.png": (split_by_code, WIDTH),
    "read_access.png": (read_access, WIDTH),
    "energy_by_block.png": (energy_by_block, WIDTH),
}


def main(folder, doc):
    # klayout exits with 0 on a message, so the message is printed and the status given apart
    if not (folder / "spec").is_dir():
        print(f"plots: {folder} holds no sign-off run (no spec folder)", file=sys.stderr)
        sys.exit(1)
    rows, corners = configuration()
    label = run_label(folder)
    footer = f"scripts/plots.py, {label}"
    print(f"plots from {folder}, {label}")

    failed = []
    for name, (plot, width) in PLOTS.items():
        # the painter must end before its image is saved or dropped, or Qt crashes
        figure = Figure(footer, width)
        try:
            lines = plot(folder, corners, rows, figure)
        except (OSError, ValueError, PlotError) as error:
            failed.append(name)
            print(f"{name}: not made, {error}", file=sys.stderr)
            continue
        finally:
            figure.finish()
        figure.save(doc / name)
        print(f"{name}: " + "; ".join(lines))
    if failed:
        sys.exit(1)


main(Path(globals().get("run", "build/signoff/queltra")), Path(globals().get("doc", "doc")))
