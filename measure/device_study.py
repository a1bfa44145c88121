#!/usr/bin/env python3
"""Device study of sg13_lv_nmos and sg13_lv_pmos against gate length"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

CORNERS = {
    "typical": ("tt", 1.20, 27),
    "slow_hot": ("ss", 1.08, 100),
    "slow_cold": ("ss", 1.08, 0),
    "fast_cold": ("ff", 1.32, 0),
}
LENGTHS = (0.13, 0.2, 0.3, 0.5, 1.0)
WIDTH_N, WIDTH_P = 1.0, 2.5
WELL_BIAS = (0.0, 0.2, 0.4)

DECK = """device study {corner} L={length}u
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {vdd}
vwell well 0 {well}

* inverter held at its own threshold, copied so that its input can be driven
xbiasn bias bias 0 0 sg13_lv_nmos w={wn}u l={length}u
xbiasp bias bias vdd well sg13_lv_pmos w={wp}u l={length}u
* hold the bias node at AC, or the copy's current moves it and halves the drive
cbias bias 0 1
vin gate bias dc 0 ac 1
vdn outn bias 0
vdp outp bias 0
xn outn gate 0 0 sg13_lv_nmos w={wn}u l={length}u
xp outp gate vdd well sg13_lv_pmos w={wp}u l={length}u

* threshold by constant current, 100 nA x W/L at |Vds| = vdd/2
vgn gn 0 0
vdsn dn 0 {{vdd/2}}
xtn dn gn 0 0 sg13_lv_nmos w=1u l={length}u
vgp gp vdd 0
vdsp dp vdd {{-vdd/2}}
xtp dp gp vdd well sg13_lv_pmos w=1u l={length}u

.control
op
let vm = v(bias)
let id = i(vdn)
echo "vm = $&vm"
echo "id = $&id"
ac lin 1 100e6 100e6
let gmn = real(i(vdn))
let gmp = real(i(vdp))
let cin = imag(-i(vin)) / (2 * pi * 100e6)
echo "gmn = $&gmn"
echo "gmp = $&gmp"
echo "cin = $&cin"
dc vgn 0 {vdd} 2m
meas dc vtn when i(vdsn)={icrit} cross=1
echo "vtn = $&vtn"
dc vgp 0 {mvdd} -2m
meas dc vtp when i(vdsp)={micrit} cross=1
echo "vtp = $&vtp"
.endc
.end
"""


def run(folder, corner, length, forward=0.0):
    process, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    icrit = 100e-9 / length
    deck = DECK.format(corner=corner, length=length, models=models, process=process, temp=temp, vdd=vdd,
                       mvdd=-vdd, well=vdd - forward, wn=WIDTH_N, wp=WIDTH_P, icrit=-icrit, micrit=icrit)
    path = folder / f"{corner}_{length}_{forward:g}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    values = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    wanted = ("vm", "id", "gmn", "gmp", "cin", "vtn", "vtp")
    if done.returncode or any(name not in values for name in wanted):
        raise RuntimeError(f"ngspice failed on {path}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    values = {name: float(values[name]) for name in wanted}
    for name in ("id", "gmn", "gmp"):
        values[name] = abs(values[name])
    return values


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/device_study")
    parser.add_argument("--plot", help="PNG to write")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    rows = []
    for corner in CORNERS:
        for length in LENGTHS:
            print(f"device study: {corner} L={length} um", file=sys.stderr)
            values = run(folder, corner, length)
            gm = values["gmn"] + values["gmp"]
            rows.append(dict(corner=corner, length=length, vtn=values["vtn"], vtp=values["vtp"], vm=values["vm"],
                             id=values["id"] * 1e6, gm=gm * 1e3, gmn_id=values["gmn"] / values["id"],
                             gmp_id=values["gmp"] / values["id"], cin=values["cin"] * 1e15,
                             ft=gm / (2 * 3.141592653589793 * values["cin"]) / 1e9))

    print("| corner | L (um) | V_TN (V) | V_TP (V) | V_M (V) | I_D (uA) | g_m (mS) | g_mn/I_D (1/V) | g_mp/I_D (1/V) | C_in (fF) | f_T (GHz) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {row['length']:g} | {row['vtn']:.3f} | {row['vtp']:.3f} | {row['vm']:.3f} | {row['id']:.1f} | "
              f"{row['gm']:.3f} | {row['gmn_id']:.1f} | {row['gmp_id']:.1f} | {row['cin']:.2f} | {row['ft']:.1f} |")

    print("\n| corner | L (um) | PMOS well below VDD (V) | g_m (mS) | f_T (GHz) |")
    print("|---|---|---|---|---|")
    for forward in WELL_BIAS:
        values = run(folder, "slow_cold", 0.13, forward)
        gm = values["gmn"] + values["gmp"]
        print(f"| slow_cold | 0.13 | {forward:g} | {gm * 1e3:.3f} | {gm / (2 * 3.141592653589793 * values['cin']) / 1e9:.1f} |")
    if args.plot:
        plot(rows, args.plot)
    return 0


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 2, figsize=(8, 6), dpi=90)
    panels = (("vtn", "V_TN (V)"), ("gm", "inverter g_m at V_M (mS)"), ("id", "inverter I_D at V_M (uA)"), ("ft", "inverter g_m / 2 pi C_in (GHz)"))
    for axis, (key, label) in zip(axes.flat, panels):
        for corner in CORNERS:
            points = [(row["length"], row[key]) for row in rows if row["corner"] == corner]
            axis.plot(*zip(*points), marker="o", label=corner)
        axis.set_xscale("log")
        axis.set_xticks(LENGTHS, [f"{length:g}" for length in LENGTHS])
        axis.minorticks_off()
        axis.set_xlabel("L (um)")
        axis.set_ylabel(label)
        axis.grid(True, which="both", alpha=0.3)
    axes[0, 0].legend(fontsize=8)
    figure.suptitle("Inverter W_n = 1 um, W_p = 2.5 um at its own threshold (measure/device_study.py)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
