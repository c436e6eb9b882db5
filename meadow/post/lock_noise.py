# ==============================================================================
# lock_noise.py   gain jitter of the bang-bang lock from reading noise
# ==============================================================================

import math
import re
import sys

import numpy as np

from meadow import measure

FILE        = "run.log"
FIGURES     = ("master_noise_mv", "ktc_out_mv", "read_noise_mv", "read_noise_pct")

# small step of the lock, as a share of the gain (%)
PACKET      = 0.1

# loop simulation
CONVERSIONS = 200000
SKIPPED     = 2000      # conversions left out while the loop finds its level
SEED        = 1


# ------------------------------------------------------------------------------
# Deck figures
# ------------------------------------------------------------------------------

def figures(path, names=FIGURES):
    """The deck's 'name = number' figures from its log, each once, positive and finite."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError:
        raise ValueError(f"{path}: no such file") from None

    values = {}
    for name in names:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{path}: expected one {name} line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{path}: {name} '{found[0]}' is not a number") from None
        if not 0.0 < value < math.inf:
            raise ValueError(f"{path}: {name} of {found[0]}")
        values[name] = value
    return values


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def jitter_pct(noise_pct, packet_pct=PACKET, conversions=CONVERSIONS,
               skipped=SKIPPED, seed=SEED):
    """Rms gain error of the bang-bang lock about its mean (%).

    Each conversion the comparator sees the gain error e plus the noise of
    one reading, sigma (the reading's rms noise over the ladder target),
    and the integrator moves the gain by one packet p against its decision:

        e[n+1] = e[n] - p * sign(e[n] + sigma * w[n]),   w[n] ~ N(0, 1)

    A decision at exactly zero counts as low. Without noise the loop
    alternates between +p/2 and -p/2, so the figure is p/2. For sigma much
    larger than p it tends to sqrt(sqrt(pi / 8) p sigma).
    """
    if not noise_pct >= 0.0 or not packet_pct > 0.0:
        raise ValueError(f"noise {noise_pct} % and packet {packet_pct} % are not usable")
    if skipped >= conversions:
        raise ValueError(f"{skipped} conversions skipped of {conversions}")

    noise = noise_pct * np.random.default_rng(seed).standard_normal(conversions)
    error = packet_pct / 2
    errors = np.empty(conversions)
    for n in range(conversions):
        errors[n] = error
        error += -packet_pct if error + noise[n] > 0.0 else packet_pct
    return float(np.std(errors[skipped:]))


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def main(argv):
    try:
        values = figures(measure.record_path(argv, FILE))
        jitter = jitter_pct(values["read_noise_pct"])
    except ValueError as error:
        print(f"lock_noise: {error}", file=sys.stderr)
        return 1

    print(f"lock_jitter_pct = {jitter:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
