# ==============================================================================
# tables.py   sg13_lv gm/ID and inverter delay tables
# ==============================================================================
"""Build gm/ID and delay tables of the sg13_lv devices with ngspice.

Writes build/tables/gmid_<corner>_<device>.csv and build/tables/delay.csv,
and prints a short summary.  Every device size in cells/ cites these tables.
"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "tables"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
OSDI = MODELS.parent / "osdi"

LENGTHS_UM = (0.13, 0.5, 1.0, 2.0)
WIDTH_UM = 5.0
DEVICES = ("nmos", "pmos")
COLUMNS = ("vgs", "id", "gm", "gds", "cgg", "vdsat")


def corners():
    limits = tomllib.loads((ROOT / "signoff/meadow.limits.toml").read_text())
    return [(c["name"], c["process"], c["vdd"], c["temp"]) for c in limits["corner"]]


def preamble(process, temp):
    return [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".temp {temp}"]


def run_deck(text, folder):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "run.sp"
    deck.write_text(text)
    (folder / ".spiceinit").write_text(f"osdi '{OSDI}/psp103.osdi'\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder,
                            capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "error" in result.stdout.lower():
        raise RuntimeError(f"ngspice failed in {folder}")


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------

def gmid_deck(process, vdd, temp, device, length_um):
    sign = 1 if device == "nmos" else -1
    probe = f"@n.xm1.nsg13_lv_{device}"
    vectors = " ".join(f"{probe}[{q}]" for q in ("ids", "gm", "gds", "cgg", "vdss"))
    return "\n".join([
        f"{device} gm/ID sweep",
        *preamble(process, temp),
        f"xm1 d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length_um}u ng=1 "
        f"ad={WIDTH_UM * 0.29:.4f}p as={WIDTH_UM * 0.29:.4f}p "
        f"pd={2 * (WIDTH_UM + 0.29):.3f}u ps={2 * (WIDTH_UM + 0.29):.3f}u",
        f"vd d 0 {sign * vdd / 2}",
        "vg g 0 0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"save {vectors}",
        f"dc vg 0 {sign * vdd} {sign * 0.01}",
        f"wrdata sweep.dat {vectors}",
        ".endc",
        ".end",
    ]) + "\n"


def gmid_table(name, process, vdd, temp, device):
    rows = []
    for length in LENGTHS_UM:
        folder = OUT / "runs" / f"{name}_{device}_{length}"
        run_deck(gmid_deck(process, vdd, temp, device, length), folder)
        data = np.loadtxt(folder / "sweep.dat")
        vgs, ids, gm, gds, cgg, vdsat = np.abs(data).T
        for k in range(len(vgs)):
            rows.append((length, vgs[k], ids[k], gm[k], gds[k], cgg[k], vdsat[k]))
    table = np.array(rows)
    path = OUT / f"gmid_{name}_{device}.csv"
    np.savetxt(path, table, delimiter=",", fmt="%.6e",
               header="l_um,vgs,id,gm,gds,cgg,vdsat", comments="")
    return table


def at_gmid(table, length, target):
    rows = table[table[:, 0] == length]
    gmid = rows[:, 3] / rows[:, 2]
    usable = (rows[:, 2] > 1e-9) & (gmid < 28)
    rows, gmid = rows[usable], gmid[usable]
    k = np.argmin(np.abs(gmid - target))
    id_per_um = rows[k, 2] / WIDTH_UM
    ft = rows[k, 3] / (2 * np.pi * rows[k, 5])
    return id_per_um, ft, rows[k, 3] / rows[k, 4]


# ------------------------------------------------------------------------------
# Inverter delay
# ------------------------------------------------------------------------------

def delay_deck(process, vdd, temp):
    def inverter(name, a, y, size):
        wn, wp = 0.5 * size, 1.0 * size
        return [
            f"xn{name} {y} {a} 0 0 sg13_lv_nmos w={wn}u l=0.13u ad={wn * 0.29:.4f}p "
            f"as={wn * 0.29:.4f}p pd={2 * (wn + 0.29):.3f}u ps={2 * (wn + 0.29):.3f}u",
            f"xp{name} {y} {a} vdd vdd sg13_lv_pmos w={wp}u l=0.13u ad={wp * 0.29:.4f}p "
            f"as={wp * 0.29:.4f}p pd={2 * (wp + 0.29):.3f}u ps={2 * (wp + 0.29):.3f}u",
        ]
    lines = ["fo4 inverter delay", *preamble(process, temp),
             f"vdd vdd 0 {vdd}", f"vin in 0 pulse(0 {vdd} 1n 50p 50p 5n 10n)"]
    lines += inverter("1", "in", "a", 1) + inverter("2", "a", "b", 4) + inverter("3", "b", "c", 16)
    lines += inverter("4", "c", "e", 64)
    lines += [".control", "set num_threads=1", "tran 2p 12n",
              f"meas tran tphl trig v(a) val={vdd / 2} fall=1 targ v(b) val={vdd / 2} rise=1",
              f"meas tran tplh trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def delay_row(name, process, vdd, temp):
    folder = OUT / "runs" / f"{name}_delay"
    run_deck(delay_deck(process, vdd, temp), folder)
    found = {}
    for line in (folder / "run.log").read_text().splitlines():
        parts = line.replace("=", " = ").split()
        if len(parts) >= 3 and parts[0] in ("tphl", "tplh") and parts[1] == "=":
            found[parts[0]] = float(parts[2])
    if set(found) != {"tphl", "tplh"}:
        raise RuntimeError(f"no FO4 delay in {folder}")
    return found["tphl"], found["tplh"]


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    OUT.mkdir(parents=True, exist_ok=True)
    delays = []
    print(f"{'corner':<12} {'dev':<5} {'L um':>5} {'gm/ID':>6} {'ID/W uA/um':>11} {'fT GHz':>7} {'gm/gds':>7}")
    for name, process, vdd, temp in corners():
        for device in DEVICES:
            table = gmid_table(name, process, vdd, temp, device)
            for length in LENGTHS_UM:
                for target in (10, 18):
                    id_w, ft, gain = at_gmid(table, length, target)
                    print(f"{name:<12} {device:<5} {length:>5} {target:>6} {id_w * 1e6:>11.3f} "
                          f"{ft / 1e9:>7.2f} {gain:>7.1f}")
        tphl, tplh = delay_row(name, process, vdd, temp)
        delays.append((name, tphl * 1e12, tplh * 1e12))
    with open(OUT / "delay.csv", "w") as handle:
        handle.write("corner,tphl_ps,tplh_ps\n")
        for name, fall, rise in delays:
            handle.write(f"{name},{fall:.2f},{rise:.2f}\n")
            print(f"fo4_delay {name:<12} fall {fall:6.1f} ps  rise {rise:6.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
