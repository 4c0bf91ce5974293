"""Summaries of the many-sample records (make mc, make offset-200), against the specification's limits.

The limits are read from the locked limits file, so a record judges each sample by the same bounds as the
sign-off rows.
"""
import tomllib
from pathlib import Path

import numpy as np

LIMITS_FILE = Path(__file__).resolve().parent.parent / "signoff" / "winc.limits.toml"

# Each sample's figure and the specification's row that bounds it
ROWS = {"edge_mhz": "passband_edge", "ripple_db": "ripple", "dc_gain_db": "dc_gain", "vos_mv": "output_offset"}


def limits(path=LIMITS_FILE):
    """Least and greatest (None where the row has no such bound) of each sample figure in ROWS."""
    specs = {spec["name"]: spec for spec in tomllib.loads(Path(path).read_text())["spec"]}
    return {figure: (specs[row].get("min"), specs[row].get("max")) for figure, row in ROWS.items()}


def summary(name, values, asked, bounds=None):
    """One line of mean, sigma, least and greatest of a figure over the samples, with mean +- 3 sigma for the
    offset and the count inside its bounds; and the mask of samples inside them (None with no bounds).
    Samples that failed are not in values, so the count is out of the samples asked."""
    values = np.asarray(values, float)
    mean = values.mean()
    sigma = values.std(ddof=1) if values.size > 1 else float("nan")  # undefined for one sample
    text = f"{name}: mean {mean:.4g}, sigma {sigma:.4g}, least {values.min():.4g}, greatest {values.max():.4g}"
    if name == "vos_mv":
        text += f", mean - 3 sigma {mean - 3 * sigma:.4g}, mean + 3 sigma {mean + 3 * sigma:.4g}"
    if bounds is None:
        return text, None
    low, high = bounds
    inside = np.ones(values.size, bool)
    if low is not None:
        inside &= values >= low
    if high is not None:
        inside &= values <= high
    return text + f", inside the limit {np.count_nonzero(inside)} of {asked}", inside
