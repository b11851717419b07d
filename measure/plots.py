# =============================================================================
# measure/plots.py : datasheet curves drawn as PNG files
# =============================================================================
import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import matplotlib

matplotlib.use("Agg")

import klayout.db as db
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.patches import Patch, PathPatch
from matplotlib.path import Path as DrawPath
from matplotlib.ticker import FuncFormatter

from .common import BAND_CENTRE, BAND_HIGH, BAND_LOW, CODES, LAST_CODE, MeasureError, db20
from .rf import measure_code

PROGRAM = "measure.plots"

LAYOUTS = ("vglna_core", "vglna_buffer", "vglna_gates")
PLOTS = ("s21_codes", "nf_codes", "s11_k", "nf_gain") + LAYOUTS + ("vglna_core_row",)
TYPICAL = "tt"
CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")

SWEEP_COLUMNS = ["k", "alpha", "code", "gain_db", "nf_db"]
EMPHASISED_K = (0.0, 0.3)
VALUE_TOLERANCE = 1e-9

# -----------------------------------------------------------------------------
# Style
# -----------------------------------------------------------------------------

FIGURE_SIZE = (6.4, 4.2)
DPI         = 100

STYLE = {
    "font.size":         9,
    "axes.titlesize":    10,
    "axes.labelsize":    9,
    "axes.grid":         True,
    "grid.color":        "#d0d0d0",
    "grid.linewidth":    0.5,
    "legend.fontsize":   8,
    "legend.frameon":    False,
    "lines.linewidth":   1.2,
    "savefig.facecolor": "white",
}

BAND_SHADE     = "#e4e4e4"
CORNER_COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
                  "ff_hot": "tab:orange", "ff_cold": "tab:cyan"}
CODE_COLOURS   = {0: "tab:blue", LAST_CODE: "tab:red"}
MARKERS        = "osv^D<>ph"

# -----------------------------------------------------------------------------
# Layout layers (GDS layer, datatype) and colours
# -----------------------------------------------------------------------------

DRAWN_LAYERS = [
    ("diff", (65, 20), "#2ca02c"),
    ("poly", (66, 20), "#d62728"),
    ("li1",  (67, 20), "#9467bd"),
    ("met1", (68, 20), "#1f77b4"),
    ("met2", (69, 20), "#e377c2"),
    ("met3", (70, 20), "#ff7f0e"),
    ("capm", (89, 44), "#8c564b"),
    ("met4", (71, 20), "#17becf"),
]
OUTLINE_LAYER = (235, 4)
ROW_LAYER     = (125, 44)   # lvtn, which only the cascode row carries
ROW_MARGIN_UM = 3.0
LABEL_LAYERS  = [(67, 5), (68, 5), (69, 5), (70, 5), (71, 5)]
LAYER_ALPHA   = 0.35

# Port labels sit on the outline edge. Labels further inside name internal nets
# and are left off the picture.
PORT_REACH_UM = 1.0

# Labels closer than this along one edge share one text block.
LABEL_GROUP_UM = 4.0


# -----------------------------------------------------------------------------
# Input checks
# -----------------------------------------------------------------------------

def finite(values, what):
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError(f"{what}: no points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: values that are not finite")
    return values


def split_names(text):
    return [name.strip() for name in text.split(",") if name.strip()] if text else []


# -----------------------------------------------------------------------------
# rf bench results
# -----------------------------------------------------------------------------

def corner_sort_key(name):
    if name in CORNER_ORDER:
        return (0, CORNER_ORDER.index(name), name)
    return (1, 0, name)


def find_corners(rf_folder, asked=None):
    """Corner folders to read, the ones asked or else every one present."""
    rf_folder = Path(rf_folder)
    if not rf_folder.is_dir():
        raise MeasureError(f"missing rf folder {rf_folder}")
    present = sorted((entry.name for entry in rf_folder.iterdir() if entry.is_dir()),
                     key=corner_sort_key)
    if asked:
        missing = [name for name in asked if name not in present]
        if missing:
            raise MeasureError(f"{rf_folder}: no folder for corner {', '.join(missing)}")
        return list(asked)
    if not present:
        raise MeasureError(f"{rf_folder}: no corner folders")
    return present


def corner_nf(rf_folder, corner):
    """Noise figure at 2.44 GHz of every code at one corner."""
    folder = Path(rf_folder) / corner
    values = [measure_code(folder, code)["nf_db"] for code in CODES]
    return finite(values, f"{folder}: noise figure")


@dataclass
class TypicalCurves:
    corner: str
    band_ghz: np.ndarray
    wide_ghz: np.ndarray
    s21_db: dict
    s11_db: dict
    rollett_k: dict


def typical_curves(rf_folder, codes=CODES):
    folder = Path(rf_folder) / TYPICAL
    if not folder.is_dir():
        raise MeasureError(f"missing typical corner folder {folder}")
    s21_db, s11_db, rollett_k = {}, {}, {}
    band_ghz = wide_ghz = None
    for code in codes:
        measured = measure_code(folder, code)
        band, wide = measured["band"], measured["wide"]
        what = f"{folder}: code {code:02d}"
        band_ghz = band.frequency / 1e9
        wide_ghz = wide.frequency / 1e9
        s21_db[code] = finite(db20(band.s21), f"{what}: S21")
        s11_db[code] = finite(db20(band.s11), f"{what}: S11")
        rollett_k[code] = finite(np.real(wide.rollett_k), f"{what}: Rollett K")
    return TypicalCurves(TYPICAL, band_ghz, wide_ghz, s21_db, s11_db, rollett_k)


# -----------------------------------------------------------------------------
# Model sweep CSV
# -----------------------------------------------------------------------------

@dataclass
class Sweep:
    path: Path
    k: np.ndarray
    alpha: np.ndarray
    code: np.ndarray
    gain_db: np.ndarray
    nf_db: np.ndarray

    def values_of(self, column):
        values = getattr(self, column)
        distinct = []
        for value in np.sort(values):
            if not distinct or abs(value - distinct[-1]) > VALUE_TOLERANCE:
                distinct.append(float(value))
        return distinct

    def curves(self):
        """{k: (gain_db, nf_db)}, each curve in code order (alpha rises with the code)."""
        curves = {}
        for k in self.values_of("k"):
            rows = np.abs(self.k - k) <= VALUE_TOLERANCE
            order = np.argsort(self.code[rows])
            curves[k] = (self.gain_db[rows][order], self.nf_db[rows][order])
        return curves


def read_sweep(path):
    """Rows of a model sweep, after a header of # lines and the column line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing sweep file {path}")
    try:
        lines = path.read_text(encoding="ascii").splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None

    # Comment header, then the column line
    number = 0
    while number < len(lines) and (lines[number].startswith("#") or not lines[number].strip()):
        number += 1
    if number == len(lines):
        raise MeasureError(f"{path}: no column line")
    columns = [name.strip() for name in lines[number].split(",")]
    if columns != SWEEP_COLUMNS:
        raise MeasureError(f"{path}: line {number + 1} is {lines[number]!r}, "
                           f"expected {','.join(SWEEP_COLUMNS)}")

    # Rows
    rows, seen = [], set()
    for line_number, fields in enumerate(csv.reader(lines[number + 1:]), start=number + 2):
        if not fields or not "".join(fields).strip():
            continue
        if fields[0].lstrip().startswith("#"):
            raise MeasureError(f"{path}: line {line_number} is a comment after the column line")
        if len(fields) != len(SWEEP_COLUMNS):
            raise MeasureError(f"{path}: line {line_number} has {len(fields)} fields, "
                               f"expected {len(SWEEP_COLUMNS)}")
        values = []
        for column, field in zip(SWEEP_COLUMNS, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}: line {line_number} {column} is not a number "
                                   f"({field.strip()!r})") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}: line {line_number} {column} is {field.strip()}")
            values.append(value)
        k, code = values[0], values[2]
        if code != int(code) or not CODES.start <= code < CODES.stop:
            raise MeasureError(f"{path}: line {line_number} code {code:g} is not 0 to {LAST_CODE}")
        key = (round(k / VALUE_TOLERANCE), int(code))
        if key in seen:
            raise MeasureError(f"{path}: line {line_number} repeats k = {k:g}, code {int(code)}")
        seen.add(key)
        rows.append(values)
    if not rows:
        raise MeasureError(f"{path}: column line but no rows")

    table = np.array(rows)
    return Sweep(path=path, k=table[:, 0], alpha=table[:, 1], code=table[:, 2].astype(int),
                 gain_db=table[:, 3], nf_db=table[:, 4])


def sweep_curves(path):
    sweep = read_sweep(path)
    curves = sweep.curves()
    for k in EMPHASISED_K:
        if not any(abs(k - value) <= VALUE_TOLERANCE for value in curves):
            raise MeasureError(f"{path}: no rows at k = {k:g}")
    return curves


# -----------------------------------------------------------------------------
# GDS of the core
# -----------------------------------------------------------------------------

@dataclass
class CoreLayout:
    name: str
    outline: tuple
    layers: dict
    ports: list
    row: tuple = None


def polygon_path(polygons):
    """One compound path of merged polygons, holes included."""
    vertices, codes = [], []
    for polygon in polygons:
        rings = [list(polygon.each_point_hull())]
        rings += [list(polygon.each_point_hole(hole)) for hole in range(polygon.holes())]
        for ring in rings:
            points = [(point.x, point.y) for point in ring]
            vertices += points + [points[0]]
            codes += [DrawPath.MOVETO] + [DrawPath.LINETO] * (len(points) - 1) + [DrawPath.CLOSEPOLY]
    return DrawPath(vertices, codes)


def read_core_layout(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"missing GDS {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise MeasureError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index))

    outline = region(OUTLINE_LAYER)
    if outline.is_empty():
        raise MeasureError(f"{path}: no outline on {OUTLINE_LAYER[0]}/{OUTLINE_LAYER[1]}")
    box = outline.bbox().to_dtype(layout.dbu)
    bounds = (box.left, box.bottom, box.right, box.top)

    layers = {}
    for name, layer, _ in DRAWN_LAYERS:
        merged = region(layer).merged()
        if merged.is_empty():
            print(f"{PROGRAM}: warning: {path}: no shapes on {name}, left off", file=sys.stderr)
            continue
        layers[name] = polygon_path(polygon.to_dtype(layout.dbu) for polygon in merged.each())
    if not layers:
        raise MeasureError(f"{path}: no shapes on any drawn layer")

    ports = []
    for layer in LABEL_LAYERS:
        index = layout.find_layer(*layer)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.dtext
            side = edge_side(bounds, text.x, text.y)
            if side is not None:
                ports.append((text.string, text.x, text.y, side))
    if not ports:
        raise MeasureError(f"{path}: no port labels on the outline of {top.name}")

    row = region(ROW_LAYER)
    row_box = None
    if not row.is_empty():
        box = row.bbox().to_dtype(layout.dbu)
        row_box = (box.left - ROW_MARGIN_UM, box.bottom - ROW_MARGIN_UM,
                   box.right + ROW_MARGIN_UM, box.top + ROW_MARGIN_UM)
    return CoreLayout(top.name, bounds, layers, ports, row_box)


def edge_side(bounds, x, y):
    left, bottom, right, top = bounds
    distances = {"left": x - left, "right": right - x, "bottom": y - bottom, "top": top - y}
    side = min(distances, key=distances.get)
    return side if abs(distances[side]) <= PORT_REACH_UM else None


def label_groups(ports):
    """Ports of one side in runs closer than LABEL_GROUP_UM along the edge."""
    groups = []
    for side in ("left", "right", "bottom", "top"):
        along = 0 if side in ("bottom", "top") else 1
        placed = sorted((port for port in ports if port[3] == side),
                        key=lambda port: port[1 + along])
        run = []
        for port in placed:
            if run and port[1 + along] - run[-1][1 + along] > LABEL_GROUP_UM:
                groups.append((side, run))
                run = []
            run.append(port)
        if run:
            groups.append((side, run))
    return groups


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def new_figure(columns=1):
    figure, axes = plt.subplots(1, columns, figsize=FIGURE_SIZE, dpi=DPI, layout="constrained")
    return figure, axes


def save(figure, folder, name):
    path = Path(folder) / f"{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")
    return path


def shade_band(axes):
    axes.axvspan(BAND_LOW / 1e9, BAND_HIGH / 1e9, color=BAND_SHADE, zorder=0, lw=0)


def labelled_codes(codes):
    """Every fourth code and the last one, which are named on the curves."""
    codes = list(codes)
    return [code for code in codes if code % 4 == 0 or code == codes[-1]]


LABEL_SPACING_DB = 0.6


def draw_s21_codes(curves, folder):
    figure, axes = new_figure()
    shade_band(axes)
    codes = list(curves.s21_db)
    colour_map = plt.get_cmap("viridis")
    norm = matplotlib.colors.Normalize(vmin=codes[0], vmax=codes[-1] / 0.92)
    named = labelled_codes(codes)
    last_label = None
    for code, s21_db in curves.s21_db.items():
        colour = colour_map(norm(code))
        axes.plot(curves.band_ghz, s21_db, color=colour, lw=1.3 if code in named else 0.6)
        # named at the right edge where the curves leave room for the text
        if code in named and (last_label is None or last_label - s21_db[-1] >= LABEL_SPACING_DB):
            axes.annotate(f"{code}", (curves.band_ghz[-1], s21_db[-1]), xytext=(3, 0),
                          textcoords="offset points", va="center", fontsize=7, color=colour)
            last_label = s21_db[-1]
    bar = figure.colorbar(matplotlib.cm.ScalarMappable(norm=norm, cmap=colour_map), ax=axes,
                          pad=0.06, fraction=0.05, boundaries=np.arange(-0.5, codes[-1] + 1.5))
    bar.set_ticks(named)
    bar.set_label("gain code")
    axes.set_xlim(curves.band_ghz[0], curves.band_ghz[-1])
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title(f"Gain of every code, {curves.corner} (band shaded)")
    return save(figure, folder, "s21_codes")


def draw_nf_codes(nf_by_corner, folder):
    figure, axes = new_figure()
    codes = list(CODES)
    for number, (corner, nf_db) in enumerate(nf_by_corner.items()):
        colour = CORNER_COLOURS.get(corner, f"C{number % 10}")
        axes.plot(codes, nf_db, color=colour, marker=MARKERS[number % len(MARKERS)],
                  markersize=4, label=corner)
    axes.set_xlim(codes[0] - 0.5, codes[-1] + 0.5)
    axes.set_xticks(codes[::4])
    axes.set_xlabel("Gain code")
    axes.set_ylabel("Noise figure (dB)")
    title = f"Noise figure at {BAND_CENTRE / 1e9:.2f} GHz against gain code"
    if len(nf_by_corner) > 1:
        axes.legend(title="corner", loc="lower right")
    else:
        title += f", {next(iter(nf_by_corner))}"
    axes.set_title(title)
    return save(figure, folder, "nf_codes")


S11_LIMIT_DB = -8.0
K_AXIS_TOP = 30.0


def draw_s11_k(curves, folder):
    figure, (match, stability) = new_figure(columns=2)
    shade_band(match)
    s11 = np.array(list(curves.s11_db.values()))
    match.fill_between(curves.band_ghz, s11.min(axis=0), s11.max(axis=0), color="tab:grey",
                       alpha=0.35, lw=0, label=f"codes 0 to {LAST_CODE}")
    least_k = np.array(list(curves.rollett_k.values())).min(axis=0)
    stability.plot(curves.wide_ghz, least_k, color="black", lw=1.6,
                   label=f"least over codes 0 to {LAST_CODE}")
    for code in (0, LAST_CODE):
        match.plot(curves.band_ghz, curves.s11_db[code], color=CODE_COLOURS[code],
                   label=f"code {code}")
        stability.plot(curves.wide_ghz, curves.rollett_k[code], color=CODE_COLOURS[code],
                       lw=0.8, label=f"code {code}")
    match.axhline(S11_LIMIT_DB, color="tab:red", ls=":", lw=1.0, label="limit")
    match.set_xlim(curves.band_ghz[0], curves.band_ghz[-1])
    match.set_xlabel("Frequency (GHz)")
    match.set_ylabel("|S11| (dB)")
    match.legend(loc="lower right")
    stability.axhline(1.0, color="tab:red", ls=":", lw=1.0, label="K = 1")
    stability.set_xscale("log")
    stability.set_xlim(curves.wide_ghz[0], curves.wide_ghz[-1])
    stability.set_ylim(0.0, max(K_AXIS_TOP, 1.2 * float(least_k.min())))
    stability.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    stability.set_xlabel("Frequency (GHz)")
    stability.set_ylabel("Rollett K")
    stability.legend(loc="upper right")
    figure.suptitle(f"Input match and stability over every code, {curves.corner}", fontsize=10)
    return save(figure, folder, "s11_k")


def draw_nf_gain(curves, folder, transistors=None):
    figure, axes = new_figure()
    plain = [k for k in curves if not any(abs(k - value) <= VALUE_TOLERANCE
                                          for value in EMPHASISED_K)]
    greys = plt.get_cmap("Greys")(np.linspace(0.35, 0.65, max(len(plain), 1)))
    emphasis = {0.0: ("black", "--"), 0.3: ("tab:blue", "-")}
    for k, (gain_db, nf_db) in curves.items():
        key = next((value for value in EMPHASISED_K if abs(k - value) <= VALUE_TOLERANCE), None)
        if key is None:
            colour = greys[plain.index(k)]
            axes.plot(gain_db, nf_db, color=colour, lw=0.9, zorder=2)
        else:
            colour, style = emphasis[key]
            axes.plot(gain_db, nf_db, color=colour, ls=style, lw=2.0, zorder=3)
        # each model curve named at its minimum-gain end
        axes.annotate(f"k = {k:g}", (gain_db[-1], nf_db[-1]), xytext=(-4, 0),
                      textcoords="offset points", ha="right", va="center", fontsize=7,
                      color=colour)
    if transistors is not None:
        gain_db, nf_db = transistors
        axes.plot(gain_db, nf_db, ls="none", marker="o", markersize=4, markerfacecolor="white",
                  markeredgecolor="tab:red", zorder=4,
                  label=f"transistors, k = 0.3 (extracted core, {TYPICAL})")
    axes.plot([], [], color="tab:blue", lw=2.0, label="model, one curve a k")
    axes.set_xlabel("|S21| at 2.44 GHz (dB)")
    axes.set_ylabel("Noise figure (dB)")
    axes.set_title(f"Noise figure against gain, codes 0 to {LAST_CODE}: model curves "
                   f"and transistor points")
    axes.legend(loc="upper right")
    return save(figure, folder, "nf_gain")


def transistor_points(rf_folder):
    """Gain and noise figure at 2.44 GHz of every code, typical corner."""
    folder = Path(rf_folder) / TYPICAL
    gains, noise = [], []
    for code in CODES:
        measured = measure_code(folder, code)
        band = measured["band"]
        gains.append(float(db20(band.s21[np.argmin(np.abs(band.frequency - BAND_CENTRE))])))
        noise.append(measured["nf_db"])
    return (finite(gains, f"{folder}: gain"), finite(noise, f"{folder}: noise figure"))


def draw_layout(core, folder, name, window=None):
    """The drawn layers of one block, or of a window of it without the port labels."""
    figure, axes = new_figure()
    left, bottom, right, top = window or core.outline

    handles = []
    for layer, _, colour in DRAWN_LAYERS:
        if layer not in core.layers:
            continue
        axes.add_patch(PathPatch(core.layers[layer], facecolor=colour, edgecolor=colour,
                                 alpha=LAYER_ALPHA, lw=0.2))
        handles.append(Patch(facecolor=colour, edgecolor=colour, alpha=LAYER_ALPHA + 0.15,
                             label=layer))
    if window is None:
        axes.add_patch(plt.Rectangle((left, bottom), right - left, top - bottom, fill=False,
                                     edgecolor="black", lw=0.8))
        handles.append(Line2D([], [], color="black", lw=0.8, label="outline"))
        draw_port_labels(axes, core)

    # Scale bar
    span = right - left
    bar = scale_length(span)
    bar_y = bottom - 0.06 * span
    axes.plot([left, left + bar], [bar_y, bar_y], color="black", lw=2.0, solid_capstyle="butt")
    axes.text(left + bar / 2, bar_y - 0.008 * span, f"{bar:g} um", ha="center", va="top",
              fontsize=8)

    # A tall, narrow block keeps room at its sides for its port labels.
    margin = max(0.1 * span, 0.3 * (top - bottom) - span / 2)
    axes.set_xlim(left - margin, right + margin)
    axes.set_ylim(bar_y - 0.05 * span, top + 0.06 * span)
    axes.set_aspect("equal")
    axes.axis("off")
    axes.legend(handles=handles, loc="center left", bbox_to_anchor=(1.0, 0.5), fontsize=8)
    if window is None:
        axes.set_title(f"{core.name} layout, {right - left:.0f} x {top - bottom:.0f} um")
    else:
        axes.set_title(f"{core.name}: cascode row, {right - left:.0f} x {top - bottom:.0f} um "
                       f"window")
    return save(figure, folder, name)


def compact_names(names):
    """Runs of three or more names counting by one (GU30, GU29, ...) as one range."""
    keys = [re.fullmatch(r"(.*?)(\d+)", name) for name in names]
    keys = [(key.group(1), int(key.group(2))) if key else None for key in keys]
    out, start = [], 0
    while start < len(names):
        end = start
        if keys[start] and start + 1 < len(names) and keys[start + 1] \
                and keys[start + 1][0] == keys[start][0] \
                and abs(keys[start + 1][1] - keys[start][1]) == 1:
            step = keys[start + 1][1] - keys[start][1]
            while end + 1 < len(names) and keys[end + 1] == (keys[start][0], keys[end][1] + step):
                end += 1
        out.extend([f"{names[start]} to {names[end]}"] if end - start >= 2 else names[start:end + 1])
        start = end + 1
    return out


def draw_port_labels(axes, core):
    """Port labels outside the outline, grouped along each edge."""
    left, bottom, right, top = core.outline
    gap = 1.5
    for side, run in label_groups(core.ports):
        xs = [port[1] for port in run]
        ys = [port[2] for port in run]
        axes.plot(xs, ys, ls="none", marker="s", markersize=2.5, color="black")
        if side in ("left", "right"):
            text = "\n".join(compact_names([port[0] for port in reversed(run)]))
            x = left - gap if side == "left" else right + gap
            axes.text(x, float(np.mean(ys)), text, ha="right" if side == "left" else "left",
                      va="center", fontsize=7, linespacing=1.1)
        else:
            text = ", ".join(compact_names([port[0] for port in run]))
            y = bottom - gap if side == "bottom" else top + gap
            axes.text(float(np.mean(xs)), y, text, ha="center",
                      va="top" if side == "bottom" else "bottom", fontsize=7)


def scale_length(span):
    """A round bar length near a fifth of the span (1, 2 or 5 times a power of ten)."""
    target = span / 5.0
    power = 10.0 ** math.floor(math.log10(target))
    return max(step * power for step in (1, 2, 5) if step * power <= target)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def collect(arguments, wanted):
    """Read every input the wanted plots need before any file is written."""
    data = {}
    if "nf_codes" in wanted:
        corners = find_corners(arguments.rf, split_names(arguments.corners))
        print(f"corners: {', '.join(corners)}")
        data["nf_codes"] = {corner: corner_nf(arguments.rf, corner) for corner in corners}
    if {"s21_codes", "s11_k"} & wanted:
        if not Path(arguments.rf).is_dir():
            raise MeasureError(f"missing rf folder {arguments.rf}")
        data["typical"] = typical_curves(arguments.rf)
    if "nf_gain" in wanted:
        data["nf_gain"] = sweep_curves(arguments.sweep)
        data["nf_gain_points"] = transistor_points(arguments.rf)
    for name in LAYOUTS:
        if name in wanted or (name == "vglna_core" and "vglna_core_row" in wanted):
            data[name] = read_core_layout(Path(arguments.gds) / f"{name}.gds")
    if "vglna_core_row" in wanted and data["vglna_core"].row is None:
        raise MeasureError(f"{arguments.gds}/vglna_core.gds: no cascode row "
                           f"({ROW_LAYER[0]}/{ROW_LAYER[1]}) to zoom on")
    return data


def draw(data, wanted, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    with plt.rc_context(STYLE):
        if "s21_codes" in wanted:
            draw_s21_codes(data["typical"], folder)
        if "nf_codes" in wanted:
            draw_nf_codes(data["nf_codes"], folder)
        if "s11_k" in wanted:
            draw_s11_k(data["typical"], folder)
        if "nf_gain" in wanted:
            draw_nf_gain(data["nf_gain"], folder, data.get("nf_gain_points"))
        for name in LAYOUTS:
            if name in wanted:
                draw_layout(data[name], folder, name)
        if "vglna_core_row" in wanted:
            draw_layout(data["vglna_core"], folder, "vglna_core_row", data["vglna_core"].row)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=PROGRAM, description="Draw the datasheet curves.")
    parser.add_argument("--rf", type=Path, default=Path("build/signoff/vglna/spec/rf"),
                        help="folder holding the rf bench's corner folders")
    parser.add_argument("--sweep", type=Path, default=Path("build/model/sweep.csv"),
                        help="model sweep CSV (k,alpha,code,gain_db,nf_db)")
    parser.add_argument("--gds", type=Path, default=Path("build/gds"),
                        help="folder of the drawn blocks' GDS files (NAME.gds)")
    parser.add_argument("--out", type=Path, default=Path("doc"), help="output folder")
    parser.add_argument("--corners", help="corners for nf_codes, comma-separated "
                                          "(default every corner folder present)")
    parser.add_argument("--only", help=f"plots to draw, comma-separated from {', '.join(PLOTS)}")
    arguments = parser.parse_args(argv)

    wanted = set(split_names(arguments.only)) or set(PLOTS)
    unknown = wanted - set(PLOTS)
    if unknown:
        parser.error(f"unknown plot {', '.join(sorted(unknown))}")

    try:
        data = collect(arguments, wanted)
        draw(data, wanted, arguments.out)
    except (MeasureError, OSError) as error:
        print(f"{PROGRAM}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
