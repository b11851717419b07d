# =============================================================================
# measure/sensitivity.py : records of coil Q and reference sweeps
# =============================================================================
import argparse
import datetime
import re
import sys
from pathlib import Path

from .common import MeasureError, run_cli
from .tables import FIGURE

# "tt" for the plain run, "tt_qlg_7.0" for a run with --at qlg=7
FOLDER = re.compile(r"^tt(?:_([a-z_]+)_([-+0-9.eE]+))?$")

COIL_FIGURES = ("s21_2p44_db", "s21_db", "range_db", "nf_db", "nf_rise_db", "s11_db")
COILS = {"qlg": "Lg", "qld": "Ldeg", "qlp": "Lpri", "qls": "Lsec"}
NOMINAL_Q = 10.0

REFERENCE_FIGURES = {"rf": ("s21_2p44_db", "range_db", "nf_db", "nf_rise_db", "s11_db"),
                     "tran": ("power_mw",), "twotone": ("iip3_c00_outp_dbm",)}
NOMINAL_REFERENCE_UA = 100.0


# -----------------------------------------------------------------------------
# Run folders
# -----------------------------------------------------------------------------

def run_figures(bench_folder):
    """(parameter, value) -> figures of every tt run in one bench's folder.

    The plain run is keyed (None, None).
    """
    runs = {}
    for folder in sorted(Path(bench_folder).iterdir()):
        match = FOLDER.match(folder.name) if folder.is_dir() else None
        if not match:
            continue
        parameter, value = match.group(1), match.group(2)
        key = (parameter, float(value)) if parameter else (None, None)
        # a deck's own figures are in run.log, its post script's in post.log
        logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
        if not logs:
            raise MeasureError(f"{folder}: no post.log or run.log")
        figures = {}
        for log in logs:
            figures.update(read_log_figures(log))
        if not figures:
            raise MeasureError(f"{folder}: no figures")
        runs[key] = figures
    if not runs:
        raise MeasureError(f"{bench_folder}: no tt run folders")
    return runs


def read_log_figures(path):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def pick(figures, names, where):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{where}: no {', '.join(missing)}")
    return [figures[name] for name in names]


# -----------------------------------------------------------------------------
# Coil Q
# -----------------------------------------------------------------------------

def coil_rows(folders):
    """Rows (coil, q, figures...) from one rf folder per coil and the plain run's folder."""
    rows = []
    plain = None
    if "plain" in folders:
        plain = run_figures(folders["plain"]).get((None, None))
    for parameter, folder in folders.items():
        if parameter == "plain":
            continue
        if parameter not in COILS:
            raise MeasureError(f"{parameter} is not a coil's Q parameter")
        runs = run_figures(folder)
        swept = sorted(value for key, value in runs if key == parameter)
        if len(swept) < 2:
            raise MeasureError(f"{folder}: fewer than two runs of {parameter}")
        for value in swept:
            rows.append((COILS[parameter], value,
                         *pick(runs[(parameter, value)], COIL_FIGURES, f"{folder} {parameter}")))
    if plain is None:
        raise MeasureError("no plain run at Q = 10 among the folders")
    for coil in COILS.values():
        rows.append((coil, NOMINAL_Q, *pick(plain, COIL_FIGURES, "plain run")))
    order = list(COILS.values())
    return sorted(rows, key=lambda row: (order.index(row[0]), row[1]))


# -----------------------------------------------------------------------------
# Reference current
# -----------------------------------------------------------------------------

def reference_rows(rf_folder, tran_folder, twotone_folder):
    """Rows (iref_ua, figures..., iip3) from rf, tran and two-tone runs swept in iref_ua."""
    by_bench = {"rf": run_figures(rf_folder), "tran": run_figures(tran_folder),
                "twotone": run_figures(twotone_folder)}
    currents = set()
    for runs in by_bench.values():
        for key, value in runs:
            if key not in (None, "iref_ua"):
                raise MeasureError(f"a run swept {key}, not iref_ua")
            currents.add(NOMINAL_REFERENCE_UA if key is None else value)
    rows = []
    for current in sorted(currents):
        values = []
        for bench, names in REFERENCE_FIGURES.items():
            runs = by_bench[bench]
            key = (None, None) if current == NOMINAL_REFERENCE_UA and (None, None) in runs \
                else ("iref_ua", current)
            if key not in runs:
                raise MeasureError(f"no {bench} run at IREF = {current:g} uA")
            values += pick(runs[key], names, f"{bench} at {current:g} uA")
        rows.append((current, *values))
    return rows


# -----------------------------------------------------------------------------
# Records
# -----------------------------------------------------------------------------

def write_record(path, title, generator, columns, rows):
    today = datetime.date.today().isoformat()
    lines = [f"# {title}",
             f"# generated by {generator} (measure/sensitivity.py), run on {today}",
             ",".join(columns)]
    for row in rows:
        lines.append(",".join(field if isinstance(field, str) else f"{field:.6g}"
                              for field in row))
    Path(path).write_text("\n".join(lines) + "\n")


def parse_folders(items):
    folders = {}
    for item in items:
        name, _, folder = item.partition("=")
        if not folder:
            raise MeasureError(f"{item!r} is not PARAMETER=FOLDER")
        folders[name] = Path(folder)
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.sensitivity",
                                     description="Records of the coil Q and reference sweeps.")
    commands = parser.add_subparsers(dest="command", required=True)
    coils = commands.add_parser("coils", help="one rf folder per coil's Q parameter")
    coils.add_argument("record", type=Path)
    coils.add_argument("folders", nargs="+",
                       help="PARAMETER=FOLDER, for plain (Q = 10) and qlg qld qlp qls")
    reference = commands.add_parser("reference",
                                    help="rf, tran and two-tone folders swept in iref_ua")
    reference.add_argument("record", type=Path)
    reference.add_argument("rf", type=Path)
    reference.add_argument("tran", type=Path)
    reference.add_argument("twotone", type=Path)
    arguments = parser.parse_args(argv)

    def body():
        if arguments.command == "coils":
            rows = coil_rows(parse_folders(arguments.folders))
            write_record(arguments.record, "rf at tt with one coil's Q at 7, 10 and 15",
                         "make coil-q", ("coil", "q") + COIL_FIGURES, rows)
        else:
            rows = reference_rows(arguments.rf, arguments.tran, arguments.twotone)
            write_record(arguments.record,
                         "rf, tran and two-tone at tt with IREF at 50, 100 and 150 uA",
                         "make iref-modes", ("iref_ua",) + REFERENCE_FIGURES["rf"]
                         + REFERENCE_FIGURES["tran"] + ("iip3_dbm",), rows)
        return {"rows": len(rows)}

    return run_cli("measure.sensitivity", body)


if __name__ == "__main__":
    sys.exit(main())
