#!/usr/bin/env python3
"""Supply current of each block of the receiver"""

import argparse
import os
import re
import sys

import loop_gain
from loop_gain import LoopError

BLOCKS = ("tia_pair", "postamp", "outbuf", "avg_loop", "body_bias")
RESPONSIVITY = 0.9
MEAN = 120e-6
LOW, HIGH = 20e-6, 220e-6
BIT = 1 / 6e9


class SplitError(Exception):
    pass


def split_top(text, blocks=BLOCKS):
    """rx_afe as rx_afe_split, each listed block on a supply node of its own.

    The well junctions, the PNP estimate and the wire loads stay on vdd, so vdd carries what
    rx_afe itself holds beside the blocks.
    """
    match = re.search(r"^\.subckt\s+rx_afe\s+([^\n]*)$(.*?)^\.ends\s+rx_afe\s*$", text, re.M | re.S | re.I)
    if not match:
        raise SplitError("no rx_afe subcircuit")
    ports, body = match.group(1).split(), match.group(2)
    if "vdd" not in ports:
        raise SplitError("rx_afe has no vdd port")
    found = {}
    lines = []
    for line in body.splitlines():
        fields = line.split()
        nodes = [field for field in fields[1:] if "=" not in field] if fields and fields[0][0] in "xX" else []
        if nodes and nodes[-1] in blocks:
            cell = nodes[-1]
            if cell in found:
                raise SplitError(f"rx_afe holds {cell} twice")
            if "vdd" not in nodes[:-1]:
                raise SplitError(f"{fields[0]} ({cell}) has no vdd node")
            found[cell] = fields[0]
            fields = [f"vdd_{cell}" if field == "vdd" else field for field in fields]
            line = " ".join(fields)
        lines.append(line)
    missing = [cell for cell in blocks if cell not in found]
    if missing:
        raise SplitError(f"rx_afe holds no {', '.join(missing)}")
    header = ".subckt rx_afe_split " + " ".join(ports + [f"vdd_{cell}" for cell in blocks])
    return "\n".join([header] + lines + [".ends rx_afe_split"]) + "\n"


def split_deck(header, netlist, circuit, photodiode, blocks=BLOCKS):
    """Operating point at the mean light, then 1010 at 6 Gb/s around it, each supply's power printed."""
    supplies = " ".join(f"vdd_{cell}" for cell in blocks)
    lines = [
        "Supply split",
        f".include {os.path.abspath(header)}",
        f".include {os.path.abspath(netlist)}",
        f".include {os.path.abspath(circuit)}",
        f".include {os.path.abspath(photodiode)}",
        f"xdut pd outp outn vdd 0 {supplies} rx_afe_split",
        "xpd pd popt 0 photodiode",
        "xslp outp 0 slicer_load",
        "xsln outn 0 slicer_load",
        "vdd vdd 0 {vdd}",
        *[f"vsup_{cell} vdd_{cell} 0 {{vdd}}" for cell in blocks],
        f"vopt popt 0 dc {MEAN / RESPONSIVITY:.6e} pulse({LOW / RESPONSIVITY:.6e} {HIGH / RESPONSIVITY:.6e} "
        f"0 35p 35p {(BIT - 35e-12) * 1e12:.2f}p {2 * BIT * 1e12:.2f}p)",
        ".control",
        "set num_threads=1",
        f"tran 5p 4n {4 * BIT * 1e9:.4f}n 5p",
        "linearize " + " ".join(f"i(vsup_{cell})" for cell in blocks) + " i(vdd) v(vdd)",
        "let power_top = -mean(i(vdd) * v(vdd)) * 1e3",
        'echo "power_top = $&power_top"',
    ]
    for cell in blocks:
        lines += [f"let power_{cell} = -mean(i(vsup_{cell}) * v(vdd)) * 1e3",
                  f'echo "power_{cell} = $&power_{cell}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_powers(text, blocks=BLOCKS):
    """Each supply's power in mW from the run's output, and their sum."""
    powers = {}
    for name in ("top",) + tuple(blocks):
        found = re.findall(rf"^power_{name} = (\S+)$", text, re.M)
        if not found:
            raise SplitError(f"the run printed no power_{name}")
        try:
            powers[name] = float(found[-1])
        except ValueError:
            raise SplitError(f"the run printed power_{name} = {found[-1]}, not a number") from None
    powers["total"] = sum(powers.values())
    return powers


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, corner and vdd")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells' netlist")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder for decks and results")
    parser.add_argument("--root", default=".", help="project root")
    args = parser.parse_args(argv)

    try:
        # check the inputs
        for label, value in (("header", args.header), ("netlist", args.netlist), ("dir", args.dir)):
            if value is None:
                raise SplitError(f"no {label}; set SIGNOFF_{label.upper()} or --{label}")
        for path in (args.header, args.netlist):
            if not os.path.isfile(path):
                raise SplitError(f"no {path}")
        os.makedirs(args.dir, exist_ok=True)

        # write the split top level and run it
        with open(os.path.join(args.root, "circuit", "rx_afe.sp")) as handle:
            split = split_top(handle.read())
        circuit = os.path.join(args.dir, "rx_afe_split.sp")
        with open(circuit, "w") as handle:
            handle.write(split)
        deck = split_deck(args.header, args.netlist, circuit, os.path.join(args.root, "bench", "photodiode.sp"))
        print("supply_split: running the 1010 transient with one supply a block", file=sys.stderr)
        powers = read_powers(loop_gain.run_deck(deck, "supply_split", args.dir, args.header))
    except (SplitError, LoopError, OSError) as error:
        print(f"supply_split: error: {error}", file=sys.stderr)
        return 1
    for name, value in powers.items():
        print(f"power_{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
