"""Live-seed check"""
import math
import re

import numpy as np

from plutile.benches import seed as bench
from plutile.post import raw

# the injected RMS within this share of sigma
RMS_TOLERANCE = 0.10
# the share of sample periods that must hold a new draw
DRAWN_SHARE_MIN = 0.99

SIGMA_LINE = re.compile(rf"\s*{bench.SIGMA_NAME}\s*=\s*(\S+)\s*$")


class DeadSeed(ValueError):
    """A seed that did not inject what the deck asked for; the run cannot be judged."""


def read_sigma(text):
    """The deck's sigma (A) from its log, printed exactly once."""
    found = [line for line in text.splitlines() if line.lstrip().startswith(bench.SIGMA_NAME)]
    if not found:
        raise DeadSeed(f"the log has no {bench.SIGMA_NAME}")
    if len(found) > 1:
        raise DeadSeed(f"{bench.SIGMA_NAME} is printed {len(found)} times in the log")
    match = SIGMA_LINE.match(found[0])
    try:
        sigma = float(match[1]) if match else math.nan
    except ValueError:
        sigma = math.nan
    if not math.isfinite(sigma) or sigma <= 0:
        raise DeadSeed(f"the log line {found[0].strip()!r} holds no sigma")
    return sigma


def held_samples(t, current, sample_s=bench.SAMPLE_S):
    """The value held in each whole sample period of the record, read at the period's middle."""
    if len(t) < 2 or t[-1] < 2 * sample_s:
        raise DeadSeed(f"the record is shorter than two sample periods of {sample_s * 1e12:g} ps")
    periods = int(math.floor(t[-1] / sample_s * (1 + 1e-9)))
    middles = (np.arange(periods) + 0.5) * sample_s
    return np.interp(middles, t, current)


def check(t, current, sigma_a, sample_s=bench.SAMPLE_S):
    """{rms_a, rms_ratio, drawn_share, periods} of the seed's record; DeadSeed when it is not live.

    Live means a new draw in at least DRAWN_SHARE_MIN of the periods and an RMS
    within RMS_TOLERANCE of sigma_a.
    """
    samples = held_samples(t, current, sample_s)
    drawn = float(np.mean(samples[1:] != samples[:-1]))
    rms = float(np.sqrt(np.mean(samples ** 2)))
    out = {"rms_a": rms, "rms_ratio": rms / sigma_a, "drawn_share": drawn, "periods": len(samples)}
    if drawn < DRAWN_SHARE_MIN:
        raise DeadSeed(f"the seed drew a new value in {100 * drawn:.3g} % of its {len(samples)} periods, "
                       f"under {100 * DRAWN_SHARE_MIN:g} %")
    if abs(out["rms_ratio"] - 1) > RMS_TOLERANCE:
        raise DeadSeed(f"the seed's RMS is {rms:.4g} A, {out['rms_ratio']:.4f} of its sigma {sigma_a:.4g} A, "
                       f"outside {100 * RMS_TOLERANCE:g} %")
    return out


def figures(plot, log_text):
    """({figure: value}, [notes]) of the seed, from the record and the deck's log."""
    sigma = read_sigma(log_text)
    t = raw.vector(plot, "time")
    try:
        current = raw.vector(plot, bench.VECTOR, f"{bench.SENSE}#branch")
    except raw.RawError as exc:
        raise DeadSeed(f"the record holds no seed current: {exc}") from None
    live = check(t, current, sigma)
    values = {"seed_rms_ua": live["rms_a"] * 1e6, "seed_rms_ratio": live["rms_ratio"],
              "seed_drawn_pct": 100 * live["drawn_share"]}
    notes = [f"seed: RMS {live['rms_a'] * 1e6:.4g} uA over {live['periods']} periods, "
             f"{live['rms_ratio']:.4f} of sigma {sigma * 1e6:.4g} uA, a new draw in {100 * live['drawn_share']:.4g} %"]
    return values, notes
