#!/usr/bin/env python3
"""Device study of sg13_lv_nmos and sg13_lv_pmos against gate length"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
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
FORWARD_LENGTHS = (0.13, 0.2)
FORWARD_BIAS = tuple(round(0.1 * step, 1) for step in range(8))
WANTED = ("vm", "id", "gmn", "gmp", "cin", "vtn", "vtp", "ibn", "ibp")
CHAIN_CELLS = ("xtia", "xpost", "xbuf")

# forward bias (p-well, n-well) where the loop leaves the wells, printed by the offset bench
LOOP_BIAS = {
    "typical": (0.053, 0.054),
    "slow_hot": (0.448, 0.413),
    "slow_cold": (0.669, 0.652),
    "fast_cold": (0.0, 0.0),
}

# p-well boxes of the chain (rx_afe) and of the bias block, and the n-wells estimated as 2.5
# times the chain's p-well boxes plus one box for the bias block's PMOS, l and w in um
PWELL_BOXES = ((40, 20), (60, 20), (20, 12), (26, 16))
NWELL_BOXES = ((100, 20), (150, 20), (50, 12), (26, 16))

JUNCTION_DECK = """well junction capacitance {corner}
.lib {models}/cornerDIO.lib dio_{process}
.temp {temp}
vdd vdd 0 {vdd}
vbn vbn 0 {pwell} ac 1
vbp vbp 0 {well} ac 1
{boxes}
.control
ac lin 1 1e6 1e6
let cpwell = imag(-i(vbn)) / (2 * pi * 1e6)
let cnwell = imag(-i(vbp)) / (2 * pi * 1e6)
echo "cpwell = $&cpwell"
echo "cnwell = $&cnwell"
.endc
.end
"""

DECK = """device study {corner} L={length}u
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp}
.param vdd={vdd}
vdd vdd 0 {vdd}
vwell well 0 {well}
vpwell pwell 0 {pwell}

* inverter held at its own threshold, copied so that its input can be driven
* The self-biased pair has wells of its own so that their sources read its body current.
vbodyn bodyn pwell 0
vbodyp well bodyp 0
xbiasn bias bias 0 bodyn sg13_lv_nmos w={wn}u l={length}u
xbiasp bias bias vdd bodyp sg13_lv_pmos w={wp}u l={length}u
* hold the bias node at AC, or the copy's current moves it and halves the drive
cbias bias 0 1
vin gate bias dc 0 ac 1
vdn outn bias 0
vdp outp bias 0
xn outn gate 0 pwell sg13_lv_nmos w={wn}u l={length}u
xp outp gate vdd well sg13_lv_pmos w={wp}u l={length}u

* threshold by constant current, 100 nA x W/L at |Vds| = vdd/2
vgn gn 0 0
vdsn dn 0 {{vdd/2}}
xtn dn gn 0 pwell sg13_lv_nmos w=1u l={length}u
vgp gp vdd 0
vdsp dp vdd {{-vdd/2}}
xtp dp gp vdd well sg13_lv_pmos w=1u l={length}u

.control
op
let vm = v(bias)
let id = i(vdn)
let ibn = i(vbodyn)
let ibp = i(vbodyp)
echo "vm = $&vm"
echo "id = $&id"
echo "ibn = $&ibn"
echo "ibp = $&ibp"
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


def read_values(text):
    """Figures printed by one run, with the body currents as forward currents into each well"""
    found = dict(re.findall(r"^(\w+) = (\S+)$", text, re.M))
    missing = [name for name in WANTED if name not in found]
    if missing:
        raise ValueError(f"run printed no {', '.join(missing)}")
    values = {name: float(found[name]) for name in WANTED}
    for name in ("id", "gmn", "gmp"):
        values[name] = abs(values[name])

    # forward body current leaves both probes at their negative terminal
    values["ibn"] = -values["ibn"]
    values["ibp"] = -values["ibp"]
    return values


def run(folder, corner, length, forward=0.0, forward_n=0.0):
    process, vdd, temp = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    icrit = 100e-9 / length
    deck = DECK.format(corner=corner, length=length, models=models, process=process, temp=temp, vdd=vdd,
                       mvdd=-vdd, well=vdd - forward, pwell=forward_n, wn=WIDTH_N, wp=WIDTH_P, icrit=-icrit,
                       micrit=icrit)
    path = folder / f"{corner}_{length}_{forward:g}_{forward_n:g}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    try:
        if done.returncode:
            raise ValueError(f"exit status {done.returncode}")
        return read_values(done.stdout)
    except ValueError as error:
        raise RuntimeError(f"ngspice failed on {path} ({error}):\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")


def junction_capacitance(folder, corner):
    """Each well's junction capacitance to the other rail at the loop's forward bias, in F"""
    process, vdd, temp = CORNERS[corner]
    forward_n, forward_p = LOOP_BIAS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")
    boxes = [f"xiso{index} vbn vdd 0 isolbox l={length}u w={width}u"
             for index, (length, width) in enumerate(PWELL_BOXES)]
    boxes += [f"xnwell{index} vbp 0 ddnwpsub l={length}u w={width}u"
              for index, (length, width) in enumerate(NWELL_BOXES)]
    deck = JUNCTION_DECK.format(corner=corner, models=models, process=process, temp=temp, vdd=vdd,
                                pwell=forward_n, well=vdd - forward_p, boxes="\n".join(boxes))
    path = folder / f"junction_{corner}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=300)
    found = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    if done.returncode or "cpwell" not in found or "cnwell" not in found:
        raise RuntimeError(f"ngspice failed on {path}:\n{done.stdout[-2000:]}\n{done.stderr[-2000:]}")
    return float(found["cpwell"]), float(found["cnwell"])


def chain_devices(root):
    """Summed gate width (um) and finger count of the chain's NMOS on vbn and PMOS on vbp, counted through rx_afe"""
    subckts = {}
    name = None
    for path in sorted(Path(root, "circuit").glob("*.sp")):
        for line in path.read_text().splitlines():
            fields = line.split()
            if not fields or fields[0].startswith("*"):
                continue
            if fields[0].lower() == ".subckt":
                name = fields[1].lower()
                subckts[name] = []
            elif fields[0].lower() == ".ends":
                name = None
            elif name and fields[0].lower().startswith("x"):
                subckts[name].append(fields)
    if "rx_afe" not in subckts:
        raise ValueError("no rx_afe in circuit/")

    totals = {"vbn": [0.0, 0], "vbp": [0.0, 0]}

    def visit(cell, depth):
        for fields in subckts[cell]:
            nodes = [field for field in fields[1:] if "=" not in field]
            model = nodes[-1].lower()
            if depth == 0 and fields[0].lower() not in CHAIN_CELLS:
                continue
            if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
                body = nodes[3].lower()
                values = dict(field.lower().split("=", 1) for field in fields if "=" in field)
                if body in totals and "w" in values:
                    totals[body][0] += float(values["w"].rstrip("u"))
                    totals[body][1] += int(values.get("ng", "1"))
            elif model in subckts:
                visit(model, depth + 1)

    visit("rx_afe", 0)
    if not totals["vbn"][0] or not totals["vbp"][0]:
        raise ValueError(f"no chain devices on the wells: {totals}")
    return {body: tuple(total) for body, total in totals.items()}


def chain_widths(root):
    """Summed gate width (um) of the chain's NMOS on vbn and PMOS on vbp"""
    devices = chain_devices(root)
    return devices["vbn"][0], devices["vbp"][0]


def write_spiceinit(folder):
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def inverter_row(corner, length, forward, values):
    gm = values["gmn"] + values["gmp"]
    return dict(corner=corner, length=length, forward=forward, vtn=values["vtn"], vtp=values["vtp"],
                vm=values["vm"], id=values["id"] * 1e6, gm=gm * 1e3, gmn_id=values["gmn"] / values["id"],
                gmp_id=values["gmp"] / values["id"], cin=values["cin"] * 1e15,
                ft=gm / (2 * math.pi * values["cin"]) / 1e9, ibn=values["ibn"] * 1e9, ibp=values["ibp"] * 1e9)


def current_text(value):
    """Body current for a table, with reverse leakage shown as zero"""
    return f"{max(value, 0.0):.3f}" if value < 1 else f"{value:.3g}"


def best_length(rows, corner, forward, key="gm"):
    """Gate length with the highest figure at one corner and forward bias"""
    found = [row for row in rows if row["corner"] == corner and math.isclose(row["forward"], forward)]
    if len({row["length"] for row in found}) < 2:
        raise ValueError(f"fewer than two gate lengths at {corner}, {forward:g} V")
    return max(found, key=lambda row: row[key])["length"]


def sweep(folder, points, workers):
    """Run (corner, length, PMOS forward bias, NMOS forward bias) points, two at a time"""
    def one(point):
        corner, length, forward, forward_n = point
        print(f"device study: {corner} L={length} um, n-well {forward:g} V, p-well {forward_n:g} V", file=sys.stderr)
        return run(folder, *point)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(one, points))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default="build/device_study")
    parser.add_argument("--plot", help="PNG to write")
    parser.add_argument("--workers", type=int, default=2, help="ngspice runs at a time")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)

    # gate length at zero bias
    points = [(corner, length, 0.0, 0.0) for corner in CORNERS for length in LENGTHS]
    rows = [inverter_row(point[0], point[1], 0.0, values)
            for point, values in zip(points, sweep(folder, points, args.workers))]
    print("| corner | L (um) | V_TN (V) | V_TP (V) | V_M (V) | I_D (uA) | g_m (mS) | g_mn/I_D (1/V) | g_mp/I_D (1/V) | C_in (fF) | f_T (GHz) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|")
    for row in rows:
        print(f"| {row['corner']} | {row['length']:g} | {row['vtn']:.3f} | {row['vtp']:.3f} | {row['vm']:.3f} | {row['id']:.1f} | "
              f"{row['gm']:.3f} | {row['gmn_id']:.1f} | {row['gmp_id']:.1f} | {row['cin']:.2f} | {row['ft']:.1f} |")

    # PMOS n-well alone
    points = [("slow_cold", 0.13, forward, 0.0) for forward in WELL_BIAS]
    print("\n| corner | L (um) | PMOS well below VDD (V) | g_m (mS) | f_T (GHz) |")
    print("|---|---|---|---|---|")
    for point, values in zip(points, sweep(folder, points, args.workers)):
        row = inverter_row(point[0], point[1], point[2], values)
        print(f"| slow_cold | 0.13 | {point[2]:g} | {row['gm']:.3f} | {row['ft']:.1f} |")

    # both wells forward-biased by the same amount
    points = [(corner, length, forward, forward)
              for corner in CORNERS for length in FORWARD_LENGTHS for forward in FORWARD_BIAS]
    biased = [inverter_row(point[0], point[1], point[2], values)
              for point, values in zip(points, sweep(folder, points, args.workers))]
    print("\n| corner | forward bias, both wells (V) | g_m at 0.13 um (mS) | g_m/2piC_in at 0.13 um (GHz) | "
          "g_m at 0.2 um (mS) | g_m/2piC_in at 0.2 um (GHz) | p-well body current (nA) | n-well body current (nA) |")
    print("|---|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        for forward in FORWARD_BIAS:
            short, long = (next(row for row in biased if row["corner"] == corner and row["length"] == length
                                and math.isclose(row["forward"], forward)) for length in FORWARD_LENGTHS)
            print(f"| {corner} | {forward:.1f} | {short['gm']:.3f} | {short['ft']:.1f} | {long['gm']:.3f} | "
                  f"{long['ft']:.1f} | {current_text(short['ibn'])} | {current_text(short['ibp'])} |")

    # gate length at the slow corners with the bias applied
    print("\n| corner | forward bias (V) | L with the higher g_m (um) | L with the higher f_T (um) |")
    print("|---|---|---|---|")
    for corner in ("slow_cold", "slow_hot"):
        for forward in FORWARD_BIAS:
            print(f"| {corner} | {forward:.1f} | {best_length(biased, corner, forward):g} | "
                  f"{best_length(biased, corner, forward, 'ft'):g} |")

    # whole chain at the loop's forward bias, scaled from the study inverter
    width_n, width_p = chain_widths(Path(__file__).resolve().parents[1])
    points = [(corner, 0.13, LOOP_BIAS[corner][1], LOOP_BIAS[corner][0]) for corner in CORNERS]
    print(f"\nChain widths: {width_n:.1f} um of NMOS on vbn, {width_p:.1f} um of PMOS on vbp\n")
    print("| corner | p-well bias (V) | n-well bias (V) | p-well body current (uA) | n-well body current (uA) | "
          "p-well junction to vdd (pF) | n-well junction to substrate (pF) |")
    print("|---|---|---|---|---|---|---|")
    for point, values in zip(points, sweep(folder, points, args.workers)):
        corner = point[0]
        cpwell, cnwell = junction_capacitance(folder, corner)
        print(f"| {corner} | {point[3]:.3f} | {point[2]:.3f} | {current_text(values['ibn'] * width_n / WIDTH_N * 1e6)} | "
              f"{current_text(values['ibp'] * width_p / WIDTH_P * 1e6)} | {cpwell * 1e12:.2f} | {cnwell * 1e12:.2f} |")
    if args.plot:
        plot(rows, biased, args.plot)
    return 0


def plot(rows, biased, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(2, 3, figsize=(10, 5.6), dpi=72)
    panels = (("vtn", "V_TN (V)"), ("gm", "inverter g_m at V_M (mS)"), ("id", "inverter I_D at V_M (uA)"),
              ("ft", "inverter g_m / 2 pi C_in (GHz)"))
    for axis, (key, label) in zip((axes[0, 0], axes[0, 1], axes[1, 0], axes[1, 1]), panels):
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

    # forward bias of both wells
    for number, corner in enumerate(CORNERS):
        for length, style in zip(FORWARD_LENGTHS, ("-", "--")):
            points = [row for row in biased if row["corner"] == corner and row["length"] == length]
            forward = [row["forward"] for row in points]
            axes[0, 2].plot(forward, [row["gm"] for row in points], style, color=f"C{number}", marker=".",
                            label=f"{corner}, L={length:g}")
            axes[1, 2].semilogy(forward, [max(row["ibn"] + row["ibp"], 1e-3) for row in points], style,
                                color=f"C{number}", marker=".")
    axes[0, 2].set_ylabel("g_m, both wells biased (mS)")
    axes[1, 2].set_ylabel("body current, both wells (nA)")
    axes[0, 2].legend(fontsize=6)
    for axis in axes[:, 2]:
        axis.set_xlabel("forward bias (V)")
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle("Inverter W_n = 1 um, W_p = 2.5 um at its own threshold (make device-study)", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
