# ==============================================================================
# model.py   error-and-noise model of the two-step converter
# ==============================================================================

import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np

from meadow import measure

ROOT        = Path(__file__).resolve().parents[1]
RECORDS     = ROOT / "build/model/figures"
CORNERS     = ("tt_1v20_27", "ss_1v08_85", "ss_1v08_0", "ff_1v32_0")

BITS        = 8
COARSE      = 14
FINE        = 31
FINE_WEIGHT = 16
RATE        = 20e6
RECORD      = 4096
NOMINAL_LSB = 1.0 / 256

# seeds of the random terms
SAMPLING_SEED  = 11
AMPLIFIER_SEED = 12
MISMATCH_SEED  = 13


# ------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------
# Voltages are differential. Coarse thresholds, DAC levels and the sampling
# noise are referred to the input, the top-plate figures to the amplifier's
# input and the fine thresholds and amplifier noise to its output. The
# model bench (meadow.ramp) takes every figure at its own corner:
#
#   vref_v, alpha, top_offset_v, dac_levels_v    ramp, top plates against the input at the fine decision
#   amp_gain, amp_a3, amp_offset_v               ramp, outputs against top plates at the fine decision
#   coarse_thresholds_v, fine_thresholds_v       ramp, ladder taps at the decision, moved to agree with every latch
#   tracking_tau_s, tracking_tau_v2              sampling deck, AC of the charge frozen at the top-plate opening
#   sampling_noise_v                             sampling deck, .noise of that charge while tracking
#   amp_noise_v                                  sampling deck, .noise of the outputs in the residue phase
#
# The fine comparators' own noise and the coarse comparators' timing
# against the top-plate opening are not in the model.

SCALARS = (
    "vref_v",               # VREFP - VREFN
    "alpha",                # top-plate residue per input residue
    "top_offset_v",         # top plates at zero residue
    "amp_gain",             # A, output per top-plate volt at the decision
    "amp_a3",               # cubic term of the amplifier (V/V^3)
    "amp_offset_v",         # amplifier output at zero top-plate voltage
    "tracking_tau_s",       # tracking time constant at zero input
    "tracking_tau_v2",      # relative rise of tau per V^2 of input
    "sampling_noise_v",     # kT/C of the sampling network, rms
    "amp_noise_v",          # amplifier and fine-flash load noise at the output, rms
)
VECTORS = {
    "coarse_thresholds_v": COARSE,
    "dac_levels_v":        COARSE + 1,
    "fine_thresholds_v":   FINE,
}


def ideal_figures(vref=0.5):
    """Figures of an ideal converter with stage gain 8 and no noise."""
    lsb = 2 * vref / 2 ** BITS
    return {
        "corner": "ideal",
        "vref_v": vref,
        "alpha": 1.0,
        "top_offset_v": 0.0,
        "amp_gain": 8.0,
        "amp_a3": 0.0,
        "amp_offset_v": 0.0,
        "tracking_tau_s": 0.0,
        "tracking_tau_v2": 0.0,
        "sampling_noise_v": 0.0,
        "amp_noise_v": 0.0,
        "coarse_thresholds_v": [(2 * k - 1) * vref / 16 for k in range(-6, 8)],
        "dac_levels_v": [(c - 7) * vref / 8 for c in range(COARSE + 1)],
        "fine_thresholds_v": [8 * (m - 15) * lsb for m in range(FINE)],
    }


def check_figures(figures):
    """The figures as floats and arrays; a missing or unusable one raises ValueError."""
    if not isinstance(figures, dict):
        raise ValueError("figures are not a table of names")
    checked = {"corner": str(figures.get("corner", "unnamed"))}
    for name in SCALARS:
        if name not in figures:
            raise ValueError(f"figure {name} missing")
        try:
            value = float(figures[name])
        except (TypeError, ValueError):
            raise ValueError(f"figure {name} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"figure {name} is not finite")
        checked[name] = value
    for name, size in VECTORS.items():
        if name not in figures:
            raise ValueError(f"figure {name} missing")
        try:
            values = np.asarray(figures[name], dtype=float)
        except (TypeError, ValueError):
            raise ValueError(f"figure {name} is not a list of numbers") from None
        if values.shape != (size,) or not np.all(np.isfinite(values)):
            raise ValueError(f"figure {name} must hold {size} finite numbers")
        checked[name] = values

    for name in ("vref_v", "alpha", "amp_gain"):
        if checked[name] <= 0.0:
            raise ValueError(f"figure {name} of {checked[name]} must be positive")
    for name in ("tracking_tau_s", "sampling_noise_v", "amp_noise_v"):
        if checked[name] < 0.0:
            raise ValueError(f"figure {name} of {checked[name]} is negative")
    return checked


def read_figures(path):
    try:
        text = Path(path).read_text()
    except OSError:
        raise ValueError(f"{path}: no such file") from None
    try:
        figures = json.loads(text)
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        return check_figures(figures)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None


def write_figures(path, figures):
    """Store figures as JSON, arrays as lists, after checking them."""
    check_figures(figures)
    plain = {name: (np.asarray(value).tolist() if name in VECTORS else value)
             for name, value in figures.items()}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(plain, indent=2) + "\n")
    return path


def stage_gain(figures):
    return figures["alpha"] * figures["amp_gain"]


# ------------------------------------------------------------------------------
# Conversion
# ------------------------------------------------------------------------------

def track(figures, values, slopes):
    """Sampled input after the tracking network, first order in its lag.

    tau rises with the input as the transmission gates lose drive, so the
    lag tau (1 + k v^2) dv/dt carries the network's third-order distortion.
    """
    tau = figures["tracking_tau_s"] * (1.0 + figures["tracking_tau_v2"] * values ** 2)
    return values - tau * slopes


def convert(figures, sampled, coarse_input=None, sampling_noise=None, amp_noise=None):
    """Codes D = 16 C + F of the sampled inputs.

    coarse_input is what the coarse comparators see (the input without the
    tracking lag); by default the sampled input itself. The noise arguments
    are per-sample voltages, sampling noise at the input and amplifier
    noise at its output.
    """
    sampled = np.atleast_1d(np.asarray(sampled, dtype=float))
    if coarse_input is None:
        coarse_input = sampled
    coarse_input = np.atleast_1d(np.asarray(coarse_input, dtype=float))

    # coarse flash
    coarse = np.sum(coarse_input[:, None] > figures["coarse_thresholds_v"][None, :], axis=1)

    # DAC and sampling
    held = sampled if sampling_noise is None else sampled + sampling_noise
    residue = held - figures["dac_levels_v"][coarse]
    top = figures["alpha"] * residue + figures["top_offset_v"]

    # residue amplifier
    out = figures["amp_offset_v"] + figures["amp_gain"] * top + figures["amp_a3"] * top ** 3
    if amp_noise is not None:
        out = out + amp_noise

    # fine flash and correction
    fine = np.sum(out[:, None] > figures["fine_thresholds_v"][None, :], axis=1)
    return FINE_WEIGHT * coarse + fine


def lsb(figures):
    return 2 * figures["vref_v"] / 2 ** BITS


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def ramp_levels(points=64):
    """Code centres 4 codes apart, as on the transistor ramp.

    The bench's references are nominal, so the levels take 1 V of full
    scale, not the reference measured at the ladder.
    """
    centres = 2 + 4 * np.arange(points)
    return (centres + 0.5 - 2 ** (BITS - 1)) * NOMINAL_LSB


def ramp_error_lsb(figures, levels=None):
    """Codes and maximum transfer error of a noiseless static ramp.

    The transistor ramp is noiseless and static, so the model's ramp
    takes neither noise nor tracking lag.
    """
    if levels is None:
        levels = ramp_levels()
    codes = convert(figures, levels)
    return codes, measure.transfer_error_lsb(levels, codes, lsb=lsb(figures))


def agreement_lsb(model_error, transistor_error):
    for value in (model_error, transistor_error):
        if not math.isfinite(value) or value < 0.0:
            raise ValueError(f"transfer error of {value} LSB is not usable")
    return abs(model_error - transistor_error)


# ------------------------------------------------------------------------------
# Sine
# ------------------------------------------------------------------------------

def coherent_bin(frequency, rate=RATE, samples=RECORD):
    """The odd bin nearest the frequency, so every code step is visited."""
    if not 0.0 < frequency < rate / 2:
        raise ValueError(f"input of {frequency} Hz outside 0 to {rate / 2} Hz")
    cycles = int(round(frequency * samples / rate))
    if cycles % 2 == 0:
        cycles += 1 if frequency * samples / rate > cycles else -1
    return min(max(cycles, 1), samples // 2 - 1)


def sine_codes(figures, frequency, amplitude_dbfs, samples=RECORD, rate=RATE,
               noise=True):
    """Codes of a coherent sine, with the bin it lies in."""
    cycles = coherent_bin(frequency, rate, samples)
    amplitude = figures["vref_v"] * 10 ** (amplitude_dbfs / 20)
    omega = 2 * math.pi * cycles * rate / samples
    times = np.arange(samples) / rate

    # a phase off zero keeps samples off exact code edges
    phase = 0.1234
    values = amplitude * np.sin(omega * times + phase)
    slopes = amplitude * omega * np.cos(omega * times + phase)
    sampled = track(figures, values, slopes)

    sampling_noise = amp_noise = None
    if noise:
        sampling_noise = figures["sampling_noise_v"] * \
            np.random.default_rng(SAMPLING_SEED).standard_normal(samples)
        amp_noise = figures["amp_noise_v"] * \
            np.random.default_rng(AMPLIFIER_SEED).standard_normal(samples)
    codes = convert(figures, sampled, values, sampling_noise, amp_noise)
    return codes, cycles


def sndr_db(figures, frequency, amplitude_dbfs, **options):
    codes, cycles = sine_codes(figures, frequency, amplitude_dbfs, **options)
    return measure.sndr_db(codes - codes.mean(), cycles)


def with_fine_mismatch(figures, sigma_v):
    """A copy with fixed-seed random fine thresholds, sigma at the output."""
    changed = dict(figures)
    spread = np.random.default_rng(MISMATCH_SEED).standard_normal(FINE)
    changed["fine_thresholds_v"] = figures["fine_thresholds_v"] + sigma_v * spread
    return changed


# ------------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------------

def record_path(corner):
    return RECORDS / f"{corner}.json"


def describe(figures):
    """Lines of the figures that set the model, in input LSB where useful."""
    step = lsb(figures)
    gain = stage_gain(figures)
    coarse_ideal = ideal_figures(figures["vref_v"])
    coarse_error = (figures["coarse_thresholds_v"] - coarse_ideal["coarse_thresholds_v"]) / step
    dac_error = (figures["dac_levels_v"] - coarse_ideal["dac_levels_v"]) / step
    fine_error = (figures["fine_thresholds_v"] - coarse_ideal["fine_thresholds_v"]) / (8 * step)
    rows = [
        ("stage gain alpha A", f"{gain:.4f}"),
        ("alpha", f"{figures['alpha']:.4f}"),
        ("amplifier gain A", f"{figures['amp_gain']:.4f}"),
        ("amplifier a3 (1/V^2 of A)", f"{figures['amp_a3'] / figures['amp_gain']:.4g}"),
        ("amplifier offset at input (LSB)", f"{figures['amp_offset_v'] / gain / step:+.3f}"),
        ("top-plate offset at input (LSB)", f"{figures['top_offset_v'] / figures['alpha'] / step:+.3f}"),
        ("coarse threshold error, largest (LSB)", f"{coarse_error[np.argmax(abs(coarse_error))]:+.3f}"),
        ("DAC level error, largest (LSB)", f"{dac_error[np.argmax(abs(dac_error))]:+.3f}"),
        ("fine threshold error at input, largest (LSB)", f"{fine_error[np.argmax(abs(fine_error))]:+.3f}"),
        ("tracking tau (ps)", f"{1e12 * figures['tracking_tau_s']:.2f}"),
        ("tracking tau rise (1/V^2)", f"{figures['tracking_tau_v2']:.4g}"),
        ("sampling kT/C at input (uV rms)", f"{1e6 * figures['sampling_noise_v']:.1f}"),
        ("amplifier noise at output (uV rms)", f"{1e6 * figures['amp_noise_v']:.1f}"),
    ]
    width = max(len(name) for name, _ in rows)
    return [f"{name:<{width}}  {value}" for name, value in rows]


def parse(argv):
    parser = argparse.ArgumentParser(prog="python -m meadow.model")
    parser.add_argument("--corner", help="corner whose recorded block figures are read")
    parser.add_argument("--figures", help="a figures file in place of the corner's record")
    parser.add_argument("--fin", type=float, default=9.1e6, help="input frequency (Hz)")
    parser.add_argument("--amp", type=float, default=-1.0, help="input amplitude (dBFS)")
    parser.add_argument("--fine-sigma-mv", type=float, default=6.0,
                        help="random fine threshold sigma at the comparator input (mV), "
                             "by default the specification's limit")
    parser.add_argument("--describe", action="store_true", help="print the figures too")
    options = parser.parse_args(argv)
    if (options.corner is None) == (options.figures is None):
        parser.error("give exactly one of --corner and --figures")
    return options


def main(argv=None):
    options = parse(sys.argv[1:] if argv is None else argv)
    path = Path(options.figures) if options.figures else record_path(options.corner)
    try:
        figures = read_figures(path)
        if options.corner and figures["corner"] != options.corner:
            raise ValueError(f"{path}: holds corner {figures['corner']}, not {options.corner}")
        if options.fine_sigma_mv < 0.0:
            raise ValueError("--fine-sigma-mv must not be negative")
        if options.fine_sigma_mv > 0.0:
            figures = with_fine_mismatch(figures, 1e-3 * options.fine_sigma_mv)
        sndr = sndr_db(figures, options.fin, options.amp)
        _, error = ramp_error_lsb(figures)
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    if options.describe:
        print(f"corner {figures['corner']}")
        for line in describe(figures):
            print("  " + line)
    print(f"model_ramp_error_lsb = {error:.3f}")
    print(f"sndr_db = {sndr:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
