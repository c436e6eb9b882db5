# ==============================================================================
# ramp.py   transistor ramp of the model bench
# ==============================================================================
"""64-point input ramp through the converter on transistors.

The levels sit at code centres, 4 codes apart, so an ideal converter shows
no transfer error at all after offset and gain removal.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from meadow import chain, measure, model

FILE       = "ramp.dat"
NODES_FILE = "ramp_nodes.dat"
LSB        = 1.0 / 256
# Released from power-down at 60 ns, as after a transmit event, so the
# ramp waits 20 conversions, past the rise of DV.
WARM_UP    = 20
RELEASE    = 60e-9
POINTS     = 64
EDGE       = 200e-12
PERIOD     = 50e-9
FIRST_RISE = 10e-9


def levels():
    return model.ramp_levels(POINTS)


def staircase(values):
    """PWL text of a level held for a period, changed at each CLK rise."""
    points = [(0.0, values[0])]
    for n, value in enumerate(values[1:], start=1):
        start = FIRST_RISE + n * PERIOD
        points += [(start, values[n - 1]), (start + EDGE, value)]
    return " ".join(f"{t:.4e} {v:.6f}" for t, v in points)


def node_vectors():
    """Vectors the model's figures are read from, inside the macro."""
    names = ["inp", "inn", "vrefp", "vrefn"]
    names += [f"xadc.{name}" for name in ["clkc", "clkf", "ph1", "ph1e", "ph2",
                                          "topp", "topn", "outp", "outn", "vlk"]]
    names += [f"xadc.c{k}" for k in range(14)]
    names += [f"xadc.f{m}" for m in range(31)]
    names += [f"xadc.ct{tap}" for tap in range(3, 30, 2)]
    names += [f"xadc.ft{tap}" for tap in range(1, 32)]
    return [f"v({name})" for name in names]


# The deck stopped with 'timestep too small' at ss_1v08_85, and with the
# sampled gain lock at tt_1v20_27. Every node therefore gets 1 TOhm to
# ground, which moves a floating top plate by about 3e-6 of its charge
# over a conversion. A deck that still stops that way is run once more
# with reltol halved; the run says so.
SHUNT   = ".options rshunt=1e12"
RETRY   = ".options reltol=5e-4"
STOPPED = "timestep too small"


def body(inputs, options=(SHUNT,)):
    vcm = float(os.environ["SIGNOFF_VCM"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    stop = FIRST_RISE + (len(inputs) + chain.LATENCY + 1) * PERIOD
    vectors = "v(clk) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(dv)"
    nodes = " ".join(node_vectors())
    return "\n".join([
        chain.inline(chain.ROOT / "benches/chain.inc"),
        f"vinp INPS 0 pwl({staircase(vcm + inputs / 2)})",
        f"vinn INNS 0 pwl({staircase(vcm - inputs / 2)})",
        f"vpd PDS 0 pwl(0 {vdd} {RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0)",
        *options,
        ".control",
        f"save {vectors} {nodes}",
        f"tran 250p {stop:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {FILE} {vectors}",
        # The node record is put on the 250 ps grid of the analysis to
        # keep it near 20 MB.
        f"linearize {nodes}",
        f"wrdata {NODES_FILE} {nodes}",
        ".endc",
    ])


# ------------------------------------------------------------------------------
# Block figures at the decision instants
# ------------------------------------------------------------------------------
# Sample n is taken at CLK fall n. The coarse latches are read 15 ns after
# it, the top plates and amplifier outputs at the next CLKF rise, where
# the fine flash fires, and the fine latches 15 ns after that.

COARSE_READ = 15e-9
FINE_READ   = 15e-9


def crossings(times, trace, rising):
    level = 0.5 * (np.max(trace) + np.min(trace))
    rises, falls = measure.edges(times, trace, level)
    return np.asarray(rises if rising else falls)


def at(times, trace, instants):
    return np.interp(instants, times, trace)


def decisions(source, nodes_path, samples):
    """Readings of every sample at its decision instants, as arrays; source
    is the chain record, a chain.Record or its path."""
    record = chain.record(source)
    clock_times, clock = record.traces(["v(clk)"])
    falls = chain.clock_falls(clock_times, clock)
    if falls.size < samples:
        raise ValueError(f"{record.path}: {falls.size} sampling falls, expected {samples}")
    falls = falls[:samples]

    trace = measure.traces(nodes_path)
    times = trace("time")
    supply = np.max(clock)
    clkf_rises = crossings(times, trace("v(xadc.clkf)"), rising=True)
    decide = []
    for fall in falls:
        later = clkf_rises[clkf_rises > fall + 5e-9]
        if later.size == 0:
            raise ValueError(f"{nodes_path}: no CLKF rise after the sample at {fall * 1e9:.1f} ns")
        decide.append(later[0])
    decide = np.array(decide)
    if decide[-1] + FINE_READ > times[-1]:
        raise ValueError(f"{nodes_path}: record ends before the last fine decision")

    def node(name, instants):
        return at(times, trace(f"v({name})"), instants)

    coarse = np.column_stack([node(f"xadc.c{k}", falls + COARSE_READ) > supply / 2
                              for k in range(14)])
    fine = np.column_stack([node(f"xadc.f{m}", decide + FINE_READ) > supply / 2
                            for m in range(31)])

    # comparator k takes taps 3 + 2k and 29 - 2k, m takes m + 1 and 31 - m
    coarse_refs = np.column_stack([node(f"xadc.ct{3 + 2 * k}", falls) - node(f"xadc.ct{29 - 2 * k}", falls)
                                   for k in range(14)])
    fine_refs = np.column_stack([node(f"xadc.ft{m + 1}", decide) - node(f"xadc.ft{31 - m}", decide)
                                 for m in range(31)])
    return {
        "coarse": coarse,
        "fine": fine,
        "coarse_refs": coarse_refs,
        "fine_refs": fine_refs,
        "input": node("inp", falls) - node("inn", falls),
        "vref": node("vrefp", decide) - node("vrefn", decide),
        # the top plates carry minus alpha times the residue
        "top": node("xadc.topn", decide) - node("xadc.topp", decide),
        "out": node("xadc.outp", decide) - node("xadc.outn", decide),
        "out_cm": 0.5 * (node("xadc.outp", decide) + node("xadc.outn", decide)),
        "vlk": node("xadc.vlk", decide),
        "decide_ns": 1e9 * (decide - falls),
    }


def bracket(nominal, values, fired):
    """A threshold from its nominal value and the decisions it made.

    A nominal value that some decision contradicts is mirrored about the
    reading that contradicts it, because the threshold lies at least that
    far off and a threshold placed on the reading itself would leave the
    model no margin at all. It stays inside the gap between the readings
    that fired and those that did not, and takes the middle of the gap
    when the decisions cross.
    """
    low = np.max(values[~fired]) if np.any(~fired) else -np.inf
    high = np.min(values[fired]) if np.any(fired) else np.inf
    if low >= high:
        return float(0.5 * (low + high)), False
    if nominal > high:
        return float(max(2 * high - nominal, 0.5 * (low + high))), True
    if nominal < low:
        return float(min(2 * low - nominal, 0.5 * (low + high))), True
    return float(nominal), True


def ramp_figures(readings, inputs, corner):
    """The model's static figures from the ramp's readings.

    Every figure here comes from the transistor ramp at this corner. The
    tracking and noise figures are added from the sampling deck.
    """
    coarse_count = readings["coarse"].sum(axis=1)
    vref = float(np.mean(readings["vref"]))
    ideal_levels = (coarse_count - 7) * vref / 8
    top, out = readings["top"], readings["out"]

    # sampler and DAC, top = alpha (x - L(C)) + offset
    matrix = np.column_stack([inputs - ideal_levels, np.ones_like(inputs)])
    (alpha, top_offset), *_ = np.linalg.lstsq(matrix, top, rcond=None)
    levels = []
    for count in range(15):
        chosen = coarse_count == count
        if not np.any(chosen):
            raise ValueError(f"the ramp never reached coarse count {count}, so its DAC level is unknown")
        levels.append(float(np.mean(inputs[chosen] - (top[chosen] - top_offset) / alpha)))

    # amplifier, out = offset + A top + a3 top^3
    matrix = np.column_stack([np.ones_like(top), top, top ** 3])
    (amp_offset, amp_gain, amp_a3), *_ = np.linalg.lstsq(matrix, out, rcond=None)

    # thresholds
    coarse_thresholds, fine_thresholds, disagree = [], [], 0
    for k in range(14):
        value, agreed = bracket(np.mean(readings["coarse_refs"][:, k]), inputs, readings["coarse"][:, k])
        coarse_thresholds.append(value)
        disagree += not agreed
    for m in range(31):
        value, agreed = bracket(np.mean(readings["fine_refs"][:, m]), out, readings["fine"][:, m])
        fine_thresholds.append(value)
        disagree += not agreed

    return {
        "corner": corner,
        "vref_v": vref,
        "alpha": float(alpha),
        "top_offset_v": float(top_offset),
        "amp_gain": float(amp_gain),
        "amp_a3": float(amp_a3),
        "amp_offset_v": float(amp_offset),
        "coarse_thresholds_v": coarse_thresholds,
        "dac_levels_v": levels,
        "fine_thresholds_v": fine_thresholds,
        "inconsistent_thresholds": disagree,
        "top_fit_rms_v": float(np.std(top - alpha * (inputs - np.array(levels)[coarse_count]) - top_offset)),
        "amp_fit_rms_v": float(np.std(out - amp_offset - amp_gain * top - amp_a3 * top ** 3)),
        "out_cm_v": float(np.mean(readings["out_cm"])),
        "vlk_v": float(readings["vlk"][-1]),
        "decide_ns": float(np.mean(readings["decide_ns"])),
    }


# ------------------------------------------------------------------------------
# Tracking and noise of the front end
# ------------------------------------------------------------------------------
# The sampler, residue amplifier, bias, fine ladder and fine flash are held
# in one phase by DC sources, with VLK held where the ramp left it. In the
# tracking phase an AC run at the input frequency gives the lag of the
# charge that the top-plate opening freezes, at zero input and at the peaks
# of a -1 dBFS sine, and .noise of the same charge gives kT/C. In the
# residue phase .noise gives the amplifier's output noise with its load.
# Transient runs are noiseless, so both noise figures are estimates from
# .noise of a held phase.

SAMPLING_FILE = "sampling.log"
FINE_SIGMA    = 6e-3
TRACK_FREQUENCY = 9.1e6
PEAK = 0.5 * 10 ** (-1 / 20)
SAMPLING_FIGURES = ("tau_low_ps", "tau_mid_ps", "tau_high_ps", "ktc_uv", "amp_noise_uv")


def held_charge(side, top):
    """Mean bottom-plate voltage of one side's 16 units against its top plate."""
    units = [f"xunit{side}{k}" for k in range(14)] + [f"xfix{side}p", f"xfix{side}n"]
    total = " + ".join(f"v(xdac.{unit}.bot)" for unit in units)
    return f"(({total}) / 16 - v({top}))"


def sampling_body(vlk):
    vcm = measure.environment("SIGNOFF_VCM")
    vdd = measure.environment("SIGNOFF_VDD")
    omega = 2 * np.pi * TRACK_FREQUENCY
    phases = {"ph1": 1, "ph1b": 0, "ph1e": 1, "ph1eb": 0, "ph2": 0, "ph2b": 1}
    lines = [
        "vdda VDDA 0 {vdd}",
        "vpd PD 0 0",
        "vrefp REFPS 0 {vrefp}",
        "vrefn REFNS 0 {vrefn}",
        "vcm VCMS 0 {vcm}",
        "rrefp REFPS VREFP 2",
        "rrefn REFNS VREFN 2",
        "rcm VCMS VCM 2",
        f"vhold VLKH 0 {vlk:.6f}",
        "rhold VLKH VLK 1",
        "vsig SIG 0 dc 0 ac 1",
        f"ep INPX 0 vol='{vcm} + v(sig) / 2'",
        f"en INNX 0 vol='{vcm} - v(sig) / 2'",
        "rinp INPX INP 100",
        "rinn INNX INN 100",
    ]
    lines += [f"v{name} {name.upper()} 0 {{vdd * {level}}}" for name, level in phases.items()]
    lines += ["vhigh CH 0 {vdd}", "vlow CL 0 0"]
    # The fine flash is held in reset, as it is while the amplifier settles.
    # With its clock left floating, the noise analyses at ss_1v08_0 failed
    # gmin and source stepping and settled on a wrong operating point.
    lines += ["vclkf CLKF 0 0"]
    lines += [
        "xdac INP INN VREFP VREFN VCMIT TOPP TOPN PH1 PH1B PH1E PH1EB PH2 PH2B",
        "+ CL CL CL CL CL CL CL CH CH CH CH CH CH CH VDDA 0 sampler_dac",
        "xamp TOPN TOPP OUTP OUTN VREFP VREFN VCMI FT16 FT24 FT8 VBN VBP VCAS VLK PD VDDA 0 residue_amp",
        "xbias PD VCM VLK VBN VBP VCMI VCMIT VCAS VDDA 0 ra_bias",
        "xladder VREFP VREFN PD " + " ".join(f"FT{tap}" for tap in range(31, 0, -1)) + " VDDA 0 fine_ladder",
        chain.inline(chain.ROOT / "benches/fine_flash.inc"),
        f"bheld HELD 0 v = {held_charge('p', 'topp')} - {held_charge('n', 'topn')}",
    ]

    # The top plates float in the residue phase, so each is held at VCMI
    # through 1 GH and 1 kOhm without noise, a short at DC and open above
    # 20 Hz.
    for node in ("TOPP", "TOPN"):
        name = node.lower()
        lines += [f"lhold{name} VCMIT HOLD{name.upper()} 1e9",
                  f"rhold{name} HOLD{name.upper()} {node} 1k noisy=0"]

    # ngspice-45 refuses .noise under KLU
    lines += [".control", "option sparse"]
    for name, value in [("low", -PEAK), ("mid", 0.0), ("high", PEAK)]:
        lines += [
            f"alter @vsig[dc] = {value:.6f}",
            f"ac lin 1 {TRACK_FREQUENCY} {TRACK_FREQUENCY}",
            f"let tau_{name}_ps = -1e12 * ph(v(held)) / {omega}",
            f"echo \"tau_{name}_ps = $&tau_{name}_ps\"",
        ]

    # the integrated plot that noise leaves current holds onoise_total
    lines += [
        "alter @vsig[dc] = 0",
        "noise v(held) vsig dec 20 1k 200g",
        "let ktc_uv = 1e6 * onoise_total",
        "echo \"ktc_uv = $&ktc_uv\"",
    ]
    for name, level in phases.items():
        lines.append(f"alter @v{name}[dc] = {vdd * (1 - level)}")
    lines += [
        "noise v(outp, outn) vsig dec 20 10k 200g",
        "let amp_noise_uv = 1e6 * onoise_total",
        "echo \"amp_noise_uv = $&amp_noise_uv\"",
        ".endc",
    ]
    return "\n".join(lines)


def sampling_figures(log):
    """Tracking and noise figures from the sampling deck's log."""
    values = {}
    for name in SAMPLING_FIGURES:
        found = re.findall(rf"^\s*{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"sampling deck: expected one {name} line, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"sampling deck: {name} '{found[0]}' is not a number") from None
        if not 0.0 < value < math.inf:
            raise ValueError(f"sampling deck: {name} of {found[0]}")
        values[name] = value

    tau = 1e-12 * values["tau_mid_ps"]
    edge = 1e-12 * 0.5 * (values["tau_low_ps"] + values["tau_high_ps"])
    return {
        "tracking_tau_s": tau,
        "tracking_tau_v2": (edge / tau - 1.0) / PEAK ** 2,
        "sampling_noise_v": 1e-6 * values["ktc_uv"],
        "amp_noise_v": 1e-6 * values["amp_noise_uv"],
    }


def report(source):
    """Codes and transfer error of a ramp record after its warm-up; source
    is a chain.Record or its path."""
    rec = chain.record(source)
    path = rec.path
    _, codes, valid = chain.read_codes(rec)
    if codes.size < WARM_UP + POINTS:
        raise ValueError(f"{path}: {codes.size} codes, expected {WARM_UP + POINTS}")
    record = codes[WARM_UP:WARM_UP + POINTS]
    if not np.all(valid[WARM_UP:WARM_UP + POINTS]):
        first = int(np.argmin(valid[WARM_UP:WARM_UP + POINTS]))
        raise ValueError(f"{path}: DV is low at ramp point {first}")
    error = measure.transfer_error_lsb(levels(), record, lsb=LSB)
    print("ramp codes: " + " ".join(str(code) for code in record))
    print(f"ramp_error_lsb = {error:.3f}")
    return record, error


def compare(figures, codes, error):
    """Model figures against the transistor ramp, printed."""
    model_codes, model_error = model.ramp_error_lsb(figures, levels())
    differ = np.nonzero(model_codes != codes)[0]
    print("model codes: " + " ".join(str(code) for code in model_codes))
    print(f"model codes that differ: {differ.size}"
          + "".join(f", point {n} ({codes[n]} against {model_codes[n]})" for n in differ))
    print(f"model_ramp_error_lsb = {model_error:.3f}")
    print(f"agreement_lsb = {model.agreement_lsb(model_error, error):.3f}")


def main(argv):
    # The ramp is simulated on every call, so a record named on the command
    # line is refused rather than read in place of a fresh run.
    if len(argv) > 1:
        print("ramp: takes no arguments", file=sys.stderr)
        return 1
    try:
        path = measure.record_path(argv, FILE)
        nodes_path = measure.record_path(argv, NODES_FILE)
        for old in (path, nodes_path):
            if os.path.exists(old):
                os.remove(old)
        corner = os.environ.get("SIGNOFF_CORNER", "")
        if not corner:
            raise ValueError("SIGNOFF_CORNER is not set")

        ramp = levels()
        inputs = np.concatenate([np.full(WARM_UP, ramp[0]), ramp])
        try:
            chain.run_deck("ramp", body(inputs))
        except RuntimeError:
            log = Path(path).with_name("ramp.log").read_text(errors="replace")
            if STOPPED not in log.lower():
                raise
            print(f"note: the ramp deck stopped with '{STOPPED}' and was run again with '{RETRY}'")
            os.replace(Path(path).with_name("ramp.log"), Path(path).with_name("ramp_first.log"))
            chain.run_deck("ramp", body(inputs, (SHUNT, RETRY)))
        record = chain.Record(path)
        codes, error = report(record)

        readings = decisions(record, nodes_path, WARM_UP + POINTS)
        kept = {name: value[WARM_UP:] for name, value in readings.items()}
        figures = ramp_figures(kept, ramp, corner)
        figures.update(sampling_figures(chain.run_deck("sampling", sampling_body(figures["vlk_v"]))))

        model.write_figures(os.path.join(os.path.dirname(path), "model_figures.json"), figures)
        model.write_figures(model.record_path(corner), figures)
        checked = model.check_figures(figures)
        for line in model.describe(checked):
            print(line)
        compare(checked, codes, error)
        # The fine comparators' random offsets are drawn at the
        # specification's limit of 6 mV sigma, because the fine_offset
        # bench gives no figure of its own yet.
        print(f"sndr_db = {model.sndr_db(model.with_fine_mismatch(checked, FINE_SIGMA), 9.1e6, -1.0):.2f}")
    except (ValueError, RuntimeError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
