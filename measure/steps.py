# =============================================================================
# measure/steps.py : gain steps of the steps bench at 2.44 GHz
# =============================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

from .common import BAND_CENTRE, CODES, MeasureError, code_name, db20, index_at, run_cli
from .twoport import least_step_db, read_port_drive


def code_gain_db(path, frequency=BAND_CENTRE):
    """S21 in dB of one port 1 drive, 2 V(NODE2)."""
    drive = read_port_drive(path)
    index = index_at(drive.frequency, frequency, str(path))
    return float(db20(2.0 * drive.v2[index]))


def step_figures(gains_db):
    gains_db = np.asarray(gains_db, dtype=float)
    if gains_db.size != len(CODES):
        raise MeasureError(f"{gains_db.size} codes given, {len(CODES)} needed")
    smallest = least_step_db(gains_db)
    figures = {
        "range_db":         float(gains_db[0] - gains_db[-1]),
        "step_db":          smallest,
        "step_7_8_db":      float(gains_db[7] - gains_db[8]),
        "smallest_step_db": smallest,
    }
    for code in CODES:
        figures[f"gain_c{code:02d}_db"] = float(gains_db[code])
    for code in CODES[:-1]:
        figures[f"step_{code:02d}_{code + 1:02d}_db"] = float(gains_db[code] - gains_db[code + 1])
    return figures


def steps_figures(rundir):
    rundir = Path(rundir)
    if not rundir.is_dir():
        raise MeasureError(f"missing run folder {rundir}")
    gains = [code_gain_db(rundir / f"ac_{code_name(code)}.dat") for code in CODES]
    return step_figures(gains)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.steps",
                                     description="Gain steps of the steps bench.")
    parser.add_argument("rundir", type=Path)
    arguments = parser.parse_args(argv)
    return run_cli("measure.steps", lambda: steps_figures(arguments.rundir))


if __name__ == "__main__":
    sys.exit(main())
