#!/usr/bin/env python3
"""Loop gain and phase margin by Tian's double injection"""

import argparse
import glob
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass

import numpy as np

TOP_INSTANCE = "xdut pd outp outn vdd 0 rx_afe"
MEAN_PHOTOCURRENT = 120e-6
RESPONSIVITY = 0.9
DRIVE_NET = "loop_drive"
LOAD_NET = "loop_load"
VOLTAGE_SOURCE = "vloop_inject"
CURRENT_SOURCE = "iloop_inject"


class LoopError(Exception):
    pass


@dataclass
class Loop:
    name: str
    path: tuple
    net: str
    terminals: tuple
    hold_net: str = None
    hold_terminals: tuple = ()
    hold_path: tuple = None


@dataclass(frozen=True)
class Selector:
    """Terminals picked by what they connect to, for flat netlists whose instances are renumbered.

    Every terminal on the loop's net (node `node` only, if given) of an element of model `model`
    that also has another terminal on `other`.
    """
    model: str
    node: int
    other: str

    def __str__(self):
        node = "" if self.node is None else f".{self.node}"
        return f"{self.model}{node}~{self.other}"


@dataclass
class Subckt:
    name: str
    header: list
    body: list


ARGUMENT = re.compile(r"^([A-Za-z]\w*)=([^:=@\s]*):([^:=@\s.]+):([^:=@\s]+)"
                      r"(?:@(?:([^:=@\s]*):)?([^:=@\s.]+):([^:=@\s]+))?$")
TERMINAL = re.compile(r"^([A-Za-z][\w]*)\.(\d+)$")
SELECTOR = re.compile(r"^([A-Za-z][\w]*)(?:\.(\d+))?~(\w+)$")
FORM = ("NAME=INSTANCE_PATH:NET:TERMINAL[,...][@[HOLD_PATH:]HOLD_NET:TERMINAL[,...]][|...], "
        "TERMINAL being INSTANCE.NODE or MODEL[.NODE]~OTHER_NET")


def parse_terminals(name, terminals):
    moved = []
    for item in terminals.split(","):
        terminal = TERMINAL.match(item)
        selector = SELECTOR.match(item)
        if terminal:
            moved.append((terminal.group(1).lower(), int(terminal.group(2))))
        elif selector:
            node = None if selector.group(2) is None else int(selector.group(2))
            moved.append(Selector(selector.group(1).lower(), node, selector.group(3).lower()))
        else:
            raise LoopError(f"{name}: terminal '{item}' is not INSTANCE.NODE_INDEX or MODEL[.NODE_INDEX]~NET")
    return tuple(moved)


def named(terminals):
    return {terminal[0] for terminal in terminals if not isinstance(terminal, Selector)}


def describe(terminals):
    return ", ".join(str(terminal) if isinstance(terminal, Selector) else f"{terminal[0]}.{terminal[1]}"
                     for terminal in terminals)


def parse_path(name, path):
    instances = tuple(path.split(".")) if path else ()
    if any(not re.fullmatch(r"[xX]\w*", instance) for instance in instances):
        raise LoopError(f"{name}: path '{path}' must list subcircuit instances (x...) joined by dots")
    return tuple(instance.lower() for instance in instances)


def parse_choices(text):
    """Alternative forms of one loop, NAME=FORM|FORM..., each a whole break with its own hold clause."""
    name, equals, forms = text.partition("=")
    if not equals or not forms:
        raise LoopError(f"'{text}' is not {FORM}")
    return [parse_loop(f"{name}={form}") for form in forms.split("|")]


def parse_loop(text):
    """NAME=INSTANCE_PATH:NET:INSTANCE.NODE[,...], optionally followed by @[HOLD_PATH:]HOLD_NET:INSTANCE.NODE[,...]

    A hold clause without HOLD_PATH holds terminals in the same subcircuit as the break. With
    HOLD_PATH (empty for the rx_afe level) it holds them in that instance path instead.
    """
    match = ARGUMENT.match(text)
    if not match:
        raise LoopError(f"'{text}' is not {FORM}")
    name, path, net, terminals, hold_path, hold_net, hold_terminals = match.groups()
    loop = Loop(name, parse_path(name, path), net.lower(), parse_terminals(name, terminals))
    if hold_net:
        loop.hold_net = hold_net.lower()
        loop.hold_terminals = parse_terminals(name, hold_terminals)
        loop.hold_path = loop.path if hold_path is None else parse_path(name, hold_path)
        if loop.hold_path == loop.path:
            both = sorted(named(loop.terminals) & named(loop.hold_terminals))
            if both:
                raise LoopError(f"{name}: {', '.join(both)} cannot be both broken and held")
    return loop


# Read and edit netlists

def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r";|\s\$\s|\s\$$", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise LoopError(f"continuation line with nothing before it: '{raw}'")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def tokens(line):
    """Whitespace-separated fields, keeping braces and quotes whole and name=value together."""
    fields = re.findall(r"\{[^}]*\}|'[^']*'|[^\s=]+|=", line)
    joined = []
    for field in fields:
        if joined and (field == "=" or joined[-1].endswith("=")):
            joined[-1] += field
        else:
            joined.append(field)
    return joined


def split_netlist(text):
    """Top-level lines and subcircuit definitions, in their order."""
    items = []
    current = None
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise LoopError(f"nested .subckt inside {current.name}")
            fields = tokens(line)
            if len(fields) < 2:
                raise LoopError(f"unnamed subcircuit: '{line}'")
            current = Subckt(fields[1].lower(), fields, [])
        elif keyword == ".ends":
            if current is None:
                raise LoopError(f".ends with no .subckt: '{line}'")
            items.append(current)
            current = None
        elif current is not None:
            current.body.append(line)
        elif keyword != ".end":
            items.append(line)
    if current is not None:
        raise LoopError(f"subcircuit {current.name} has no .ends")
    return items


def join_netlist(items):
    out = []
    for item in items:
        if isinstance(item, Subckt):
            out.append(" ".join(item.header))
            out.extend(item.body)
            out.append(f".ends {item.name}")
        else:
            out.append(item)
    return "\n".join(out) + "\n"


NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4, "e": 4, "g": 4, "f": 2, "h": 2, "b": 2}


def node_span(fields):
    """Index range of the node fields on an element line."""
    kind = fields[0][0].lower()
    if kind == "x":
        end = len(fields)
        for index, field in enumerate(fields[1:], 1):
            if "=" in field or field.lower() == "params:":
                end = index
                break
        return 1, end - 1
    if kind in "eg" and any(field.lower().split("=")[0] in ("poly", "value", "vol", "cur") for field in fields):
        return 1, 3
    if kind in NODE_COUNTS:
        return 1, min(1 + NODE_COUNTS[kind], len(fields))
    raise LoopError(f"cannot read the nodes of element '{fields[0]}'")


def port_span(header):
    end = len(header)
    for index, field in enumerate(header[2:], 2):
        if "=" in field or field.lower() == "params:":
            end = index
            break
    return 2, end


def find_element(lines, name):
    for index, line in enumerate(lines):
        fields = tokens(line)
        if fields[0].lower() == name:
            return index, fields
    return None, None


def nets_of(subckt):
    start, end = port_span(subckt.header)
    nets = {field.lower() for field in subckt.header[start:end]}
    for line in subckt.body:
        fields = tokens(line)
        if fields[0].startswith("."):
            continue
        first, last = node_span(fields)
        nets.update(field.lower() for field in fields[first:last])
    return nets


def fresh_name(base, used):
    name, number = base, 1
    while name in used:
        number += 1
        name = f"{base}{number}"
    return name


def move_terminal(container, loop, instance, position, net, new_net, held=False):
    index, fields = find_element(container.body, instance)
    if index is None:
        raise LoopError(f"{loop.name}: no instance {instance} in subcircuit {container.name}")
    first, last = node_span(fields)
    if position >= last - first:
        raise LoopError(f"{loop.name}: {instance} has {last - first} nodes, no node {position}")
    node = fields[first + position]
    if node.lower() != net:
        wanted = f"the hold net {net}" if held else net
        raise LoopError(f"{loop.name}: node {position} of {instance} is on {node}, not {wanted}")
    fields[first + position] = new_net
    container.body[index] = " ".join(fields)


def model_of(fields):
    first, last = node_span(fields)
    kind = fields[0][0].lower()
    if kind == "x" and last < len(fields):
        return fields[last].lower()
    if kind == "m" and len(fields) > 5:
        return fields[5].lower()
    return None


def resolve_terminals(container, loop, terminals, net):
    """Named terminals as they are, and every terminal that a selector picks on the net."""
    resolved = []
    for terminal in terminals:
        if not isinstance(terminal, Selector):
            resolved.append(terminal)
            continue
        found = []
        for line in container.body:
            fields = tokens(line)
            if fields[0].startswith(".") or model_of(fields) != terminal.model:
                continue
            first, last = node_span(fields)
            nodes = [field.lower() for field in fields[first:last]]
            for position, node in enumerate(nodes):
                if node != net or (terminal.node is not None and position != terminal.node):
                    continue
                if terminal.other in nodes[:position] + nodes[position + 1:]:
                    found.append((fields[0].lower(), position))
        if not found:
            raise LoopError(f"{loop.name}: no {terminal.model} terminal on {net} next to {terminal.other} "
                            f"in subcircuit {container.name}")
        resolved.extend(found)
    return resolved


def hold_outer_loop(container, loop):
    """Move the hold terminals to a node that keeps the operating point but sits at AC ground.

    The node follows the hold net at DC through 1 H and is shorted to ground at AC by 1 F, so an
    outer loop that passes through those terminals is open at AC while the inner loop is measured.
    The inductor also loads the hold net with 2 pi f ohms, so hold a net outside the inner loop
    (the input of the stage that every outer loop passes through) rather than a node of it.
    """
    if loop.hold_net not in nets_of(container):
        raise LoopError(f"{loop.name}: no hold net {loop.hold_net} in subcircuit {container.name}")
    node = fresh_name("brk_hold", nets_of(container))
    for instance, position in resolve_terminals(container, loop, loop.hold_terminals, loop.hold_net):
        move_terminal(container, loop, instance, position, loop.hold_net, node, held=True)
    elements = {tokens(line)[0].lower() for line in container.body}
    inductor = fresh_name("lbrk_hold", elements)
    capacitor = fresh_name("cbrk_hold", elements)
    container.body += [
        "* outer loop held open at AC, stability testbench copy only (not in the product cells)",
        f"{inductor} {loop.hold_net} {node} 1",
        f"{capacitor} {node} 0 1",
    ]


def subcircuit_of(container, instance, subckts, loop):
    """Line index, fields, subcircuit-name index and definition of one instance in a container."""
    index, fields = find_element(container.body, instance)
    if index is None:
        raise LoopError(f"{loop.name}: no instance {instance} in {container.name}")
    first, last = node_span(fields)
    if fields[0][0].lower() != "x" or last >= len(fields):
        raise LoopError(f"{loop.name}: {instance} in {container.name} is not a subcircuit instance")
    original = subckts.get(fields[last].lower())
    if original is None:
        raise LoopError(f"{loop.name}: subcircuit {fields[last]} of {instance} is not in the netlist")
    return index, fields, last, original


def break_loop(netlist_text, top_text, loop):
    """Copy the subcircuits along the path, re-point the one instance at each level and open the loop.

    The named terminals move to a new net that, like the driving net, is brought out to the
    top level through extra ports of the copies, as nets loop_drive and loop_load. A loop with
    a hold clause also has its hold terminals held at AC (see hold_outer_loop). The hold reuses
    the copies of the break where its path runs along the break's, and copies the subcircuits
    of the rest of its own path, so that no product cell is changed.
    """
    items = split_netlist(netlist_text)
    subckts = {item.name: item for item in items if isinstance(item, Subckt)}
    top = Subckt("(top level)", [], logical_lines(top_text))
    container, drive, load = top, DRIVE_NET, LOAD_NET
    chain = ("xdut",) + loop.path
    copies = {(): top}

    # copy and re-point one level at a time
    for depth, instance in enumerate(chain, 1):
        index, fields, last, original = subcircuit_of(container, instance, subckts, loop)
        copy_name = fresh_name(f"{original.name}_brk_{loop.name.lower()}", set(subckts))
        used = nets_of(original)
        inner_drive = fresh_name("brk_drive", used)
        inner_load = fresh_name("brk_load", used | {inner_drive})
        start, end = port_span(original.header)
        header = original.header[:end] + [inner_drive, inner_load] + original.header[end:]
        header[1] = copy_name
        copy = Subckt(copy_name, header, list(original.body))
        subckts[copy_name] = copy
        items.append(copy)

        fields = fields[:last] + [drive, load, copy_name] + fields[last + 1:]
        container.body[index] = " ".join(fields)
        container, drive, load = copy, inner_drive, inner_load
        copies[chain[:depth]] = copy

    # move the named terminals to the load side
    if loop.net not in nets_of(container):
        raise LoopError(f"{loop.name}: no net {loop.net} in subcircuit {container.name}")
    for instance, position in resolve_terminals(container, loop, loop.terminals, loop.net):
        move_terminal(container, loop, instance, position, loop.net, load)

    # bring the driving net out through a zero-volt source
    if loop.net not in nets_of(container):
        raise LoopError(f"{loop.name}: nothing is left on {loop.net} to drive the break")
    short = fresh_name("vbrk_short", {tokens(line)[0].lower() for line in container.body})
    container.body.append(f"{short} {loop.net} {drive} dc 0")

    # find or copy the subcircuit that holds the outer loop
    if loop.hold_net:
        hold_chain = ("xdut",) + loop.hold_path
        holder = top
        for depth, instance in enumerate(hold_chain, 1):
            if hold_chain[:depth] in copies:
                holder = copies[hold_chain[:depth]]
                continue
            index, fields, last, original = subcircuit_of(holder, instance, subckts, loop)
            copy_name = fresh_name(f"{original.name}_hold_{loop.name.lower()}", set(subckts))
            copy = Subckt(copy_name, [original.header[0], copy_name] + original.header[2:], list(original.body))
            subckts[copy_name] = copy
            items.append(copy)
            container_fields = fields[:last] + [copy_name] + fields[last + 1:]
            holder.body[index] = " ".join(container_fields)
            holder = copies[hold_chain[:depth]] = copy

        # hold the outer loop open at AC
        hold_outer_loop(holder, loop)

    top_lines = "\n".join(top.body) + "\n"
    return join_netlist(items), top_lines


# Simulate

def drop_title(text):
    return text.split("\n", 1)[1] if "\n" in text else ""


def expand_includes(text, folder, depth=0):
    """Netlist text with its .include files written in place, so that their subcircuits can be copied."""
    if depth > 8:
        raise LoopError("netlist includes nest more than 8 deep")
    out = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.inc(?:lude)?\s+['\"]?([^'\"\s]+)", line, re.I)
        path = match and os.path.join(folder, match.group(1))
        if path and os.path.isfile(path):
            out.append(expand_includes(open(path).read(), os.path.dirname(path), depth + 1))
        else:
            out.append(line)
    return "\n".join(out)


def fixture_lines(current):
    return "\n".join([
        TOP_INSTANCE,
        "xphoto pd popt 0 photodiode",
        f"vpopt popt 0 dc {current / RESPONSIVITY:.6e}",
        "xslicep outp 0 slicer_load",
        "xslicen outn 0 slicer_load",
        "vdd vdd 0 {vdd}",
    ]) + "\n"


def build_deck(loop, netlist_text, top_text, header, sweep, inject=0.0):
    """Deck of both injections. inject is a DC current into the driving side of the break, in A."""
    netlist, top = break_loop(netlist_text, top_text, loop)
    points, start, stop = sweep
    analysis = f"ac dec {points} {start:g} {stop:g}"
    lines = [f"loop gain {loop.name}"]
    if header:
        lines.append(f".include {header}")
    lines += [
        netlist.rstrip("\n"),
        top.rstrip("\n"),
        f"{VOLTAGE_SOURCE} {LOAD_NET} {DRIVE_NET} dc 0 ac 1",
        f"{CURRENT_SOURCE} 0 {DRIVE_NET} dc {inject:.6e} ac 0",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=16",
        analysis,
        f"wrdata {loop.name}_voltage.txt v({DRIVE_NET}) v({LOAD_NET})",
        f"alter {VOLTAGE_SOURCE} acmag=0",
        f"alter {CURRENT_SOURCE} acmag=1",
        analysis,
        f"wrdata {loop.name}_current.txt i({VOLTAGE_SOURCE})",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_wrdata(path, columns):
    """Frequency and complex columns of a wrdata file written with wr_singlescale."""
    if not os.path.isfile(path):
        raise LoopError(f"ngspice wrote no {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise LoopError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 1 + 2 * columns:
        raise LoopError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, wanted {1 + 2 * columns} columns")
    if not np.all(np.isfinite(data)):
        raise LoopError(f"{path}: values that are not finite")
    values = [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    return data[:, 0], values


def osdi_lines(header):
    folders = []
    if header and os.path.isfile(header):
        for match in re.finditer(r"^\.lib\s+(\S+)", open(header).read(), re.M | re.I):
            folders.append(os.path.join(os.path.dirname(os.path.dirname(match.group(1))), "osdi"))
    if os.environ.get("PDK_ROOT"):
        folders.append(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi"))
    for folder in folders:
        found = sorted(glob.glob(os.path.join(folder, "*.osdi")))
        if found:
            return [f"osdi {path}" for path in found]
    return []


def run_deck(deck, stem, workdir, header, label=None, osdi=(), timeout=None):
    """Run a deck in workdir with a one-thread init that loads the kit's OSDI models and any others given, failing on any error line or after timeout seconds."""
    deck_path = os.path.join(workdir, f"{stem}.cir")
    with open(deck_path, "w") as handle:
        handle.write(deck)
    loads = osdi_lines(header) + [f"osdi {os.path.abspath(path)}" for path in osdi]
    with open(os.path.join(workdir, ".spiceinit"), "w") as handle:
        handle.write("\n".join(["set num_threads=1", "set ng_nomodcheck"] + loads) + "\n")
    log_path = os.path.join(workdir, f"{stem}.log")
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", os.path.basename(deck_path)], cwd=workdir,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise LoopError(f"{label or stem}: ngspice timed out after {timeout} s, see {log_path}") from None
        except FileNotFoundError:
            raise LoopError("ngspice is not on PATH") from None
    log_text = open(log_path).read()
    errors = [line for line in log_text.splitlines() if re.search(r"\berror\b|aborted", line, re.I)]
    if result.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {result.returncode}"
        raise LoopError(f"{label or stem}: ngspice failed ({detail}), see {log_path}")
    return log_text


def run_ngspice(deck, loop, workdir, header):
    # clear the last results, then run both injections
    for stale in (f"{loop.name}_voltage.txt", f"{loop.name}_current.txt"):
        if os.path.exists(os.path.join(workdir, stale)):
            os.remove(os.path.join(workdir, stale))
    run_deck(deck, f"loop_{loop.name}", workdir, header, loop.name)

    # read both runs back
    frequency, (drive, load) = read_wrdata(os.path.join(workdir, f"{loop.name}_voltage.txt"), 2)
    frequency_current, (source_current,) = read_wrdata(os.path.join(workdir, f"{loop.name}_current.txt"), 1)
    if frequency.shape != frequency_current.shape or not np.allclose(frequency, frequency_current):
        raise LoopError(f"{loop.name}: the two injections have different frequency points")
    return frequency, loop_gain(drive, load, source_current)


# Compute loop gain and margins

def loop_gain(drive, load, source_current):
    """Loop gain from the voltage run (both sides of the break) and the current run (series source current).

    Voltage injection gives Tv = -v_drive / v_load. Unit current injection into the driving side
    gives i_drive = i + 1 into the driving side and i_load = -i into the load, with i the series
    source current, so Ti = i_drive / i_load. T = (Tv Ti - 1) / (Tv + Ti + 2), written without the
    division by i_load so that a load drawing no current does not divide by zero.
    """
    tv = -drive / load
    into_drive = source_current + 1
    into_load = -source_current
    return (tv * into_drive - into_load) / (tv * into_load + into_drive + 2 * into_load)


def margins(frequency, gain):
    """Phase margin and crossover frequency of one loop.

    The phase starts in (-270, 90] degrees at the lowest frequency, so a loop whose gain is
    negative there (positive feedback) starts near -180 and gets a negative margin. Every unity
    crossing is examined and the smallest margin is kept.

    A loop of the right sign whose phase passes -180 or +180 degrees while its gain is at or above
    unity is either conditionally stable or was broken into a circuit that is itself unstable
    (its loop gain then has right-half-plane poles). A Bode margin says nothing about such a
    loop, so it raises LoopError rather than printing a margin.

    A loop of the wrong sign usually leaves the operating point latched at a rail, where its gain
    falls below unity. Such a loop (negative gain at the lowest frequency, no crossing) is given a
    margin of -180 degrees and no crossover, so that it fails its limit as a figure. A loop of the
    right sign whose gain stays below unity over the whole sweep is stable whatever its phase
    (small-gain theorem), and is given a margin of +180 degrees and no crossover. A loop still at or
    above unity gain at the top of the sweep cannot be judged and raises LoopError.
    """
    magnitude = np.abs(gain)
    bad = np.nonzero((magnitude == 0) | ~np.isfinite(gain))[0]
    if len(bad):
        k = bad[0]
        if not np.isfinite(gain[k]):
            raise LoopError(f"loop gain is not finite at {frequency[k]:.3g} Hz ({len(bad)} points)")
        raise LoopError(f"loop gain is exactly zero at {frequency[k]:.3g} Hz ({len(bad)} points), below what the "
                        f"two injections resolve there")
    decibels = 20 * np.log10(magnitude)
    # start the phase at the low-frequency sign
    phase = np.degrees(np.unwrap(np.angle(gain)))
    start = np.degrees(np.angle(gain[0]))
    if start > 90:
        start -= 360
    phase += start - phase[0]

    # find every unity crossing
    if decibels[-1] >= 0:
        raise LoopError(f"loop gain is still {decibels[-1]:.1f} dB at {frequency[-1]:.3g} Hz, the top of the sweep")
    crossings = np.nonzero(np.sign(decibels[:-1]) != np.sign(decibels[1:]))[0]
    beyond = np.nonzero((decibels >= 0) & (np.abs(phase) >= 180))[0]
    if start > -90 and len(beyond):
        k = beyond[0]
        raise LoopError(f"phase reaches {phase[k]:.0f} deg at {frequency[k]:.3g} Hz with {decibels[k]:.1f} dB of "
                        f"gain, so no Bode margin applies (conditionally stable, or unstable once broken)")
    if len(crossings) == 0:
        return {"pm": -180.0 if gain[0].real < 0 else 180.0, "fc": None, "gain_db": decibels[0]}
    results = []
    for k in crossings:
        share = decibels[k] / (decibels[k] - decibels[k + 1])
        log_frequency = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        crossing_phase = phase[k] + share * (phase[k + 1] - phase[k])
        results.append((180 + crossing_phase, 10 ** log_frequency))
    margin, crossover = min(results)
    return {"pm": margin, "fc": crossover, "gain_db": decibels[0]}


def held_loop(loop):
    """The outer loop of a hold clause, broken at the held terminals instead of held."""
    return Loop(f"{loop.name}_held", loop.hold_path, loop.hold_net, loop.hold_terminals)


def held_loop_state(loop, gain):
    """Whether the held loop has the wrong sign at the lowest frequency, and its gain there in dB.

    A hold keeps the operating point that the held loop sets. A held loop of the wrong sign has
    latched that operating point (or sits at an unstable balance). Every loop of the run shares
    that operating point, so none of their margins means anything there.
    """
    if not np.isfinite(gain[0]) or gain[0] == 0:
        raise LoopError(f"{loop.name}: held loop gain is zero or not finite at the lowest frequency")
    return bool(gain[0].real < 0), 20 * np.log10(np.abs(gain[0]))


def worst(figures):
    if not figures:
        raise LoopError("no loop was measured")
    return min(entry["pm"] for entry in figures.values())


# Run from the command line

def read_netlists(header, netlist, root, includes=()):
    """The cells' netlist with the top level, the bench models and any extra schematics, titles dropped."""
    for label, path in (("header", header), ("netlist", netlist)):
        if not path or not os.path.isfile(path):
            raise LoopError(f"no {label} file ({path or 'not given'}); set SIGNOFF_{label.upper()} or --{label}")
    parts = [expand_includes(open(netlist).read(), os.path.dirname(os.path.abspath(netlist)))]
    for relative in list(includes) + ["circuit/rx_afe.sp", "bench/photodiode.sp"]:
        path = os.path.join(root, relative)
        if not os.path.isfile(path):
            raise LoopError(f"no {path}")
        parts.append(drop_title(open(path).read()))
    return "\n".join(parts)


def choose(forms, netlist_text, top_text):
    """The first form whose break, and hold if any, fits the netlist."""
    errors = []
    for form in forms:
        try:
            break_loop(netlist_text, top_text, form)
            if form.hold_net:
                break_loop(netlist_text, top_text, held_loop(form))
        except LoopError as error:
            errors.append(str(error))
            continue
        if len(forms) > 1:
            where = ".".join(form.path) or "rx_afe"
            print(f"loop_gain: {form.name}: using the form at {where}:{form.net}", file=sys.stderr)
        return form
    raise LoopError("; ".join(errors))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("loops", nargs="+", metavar="NAME=INSTANCE_PATH:NET:TERMINALS[@[HOLD_PATH:]HOLD_NET:TERMINALS]",
                        help="one loop to break, e.g. cancel=:vcan:xtia.1, or an inner loop with its outer "
                             "loop held open at AC, e.g. gm3=xtia.xsig:out:xrfb.0@in:xmn2.1,xmp2.1 (same "
                             "subcircuit) or avcf=xtia.xsig:out:xmn1.1,xmp1.1@:vcan:xtia.1 (rx_afe level)")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"), help="models, corner and vdd")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"), help="the cells' netlist")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"), help="folder for decks and results")
    parser.add_argument("--root", default=".", help="project root, for circuit/rx_afe.sp and bench/photodiode.sp")
    parser.add_argument("--include", action="append", default=[], metavar="FILE",
                        help="schematic of a cell that the netlist does not hold, relative to the root")
    parser.add_argument("--current", type=float, default=MEAN_PHOTOCURRENT, help="mean photocurrent, A")
    parser.add_argument("--points", type=int, default=40, help="points a decade")
    parser.add_argument("--start", type=float, default=1.0, help="lowest frequency, Hz")
    parser.add_argument("--stop", type=float, default=200e9, help="highest frequency, Hz")
    args = parser.parse_args(argv)

    try:
        # check the arguments and the input files
        choices = [parse_choices(text) for text in args.loops]
        names = [forms[0].name for forms in choices]
        names += [held_loop(forms[0]).name for forms in choices if any(form.hold_net for form in forms)]
        if len(set(names)) != len(names):
            raise LoopError(f"loop names repeat: {', '.join(names)}")
        netlist_text = read_netlists(args.header, args.netlist, args.root, args.include)
        workdir = args.dir or tempfile.mkdtemp(prefix="loop_gain_")
        os.makedirs(workdir, exist_ok=True)
        header = os.path.abspath(args.header)

        # take the first form of each loop that the netlist has, a schematic or a flat extracted cell
        loops = [choose(forms, netlist_text, fixture_lines(args.current)) for forms in choices]

        # write every deck first, so that a wrong name stops the run before any simulation
        sweep = (args.points, args.start, args.stop)
        decks = {loop.name: build_deck(loop, netlist_text, fixture_lines(args.current), header, sweep)
                 for loop in loops}
        # loops that hold the same outer loop share one check of it
        holds = {}
        for loop in loops:
            if loop.hold_net:
                holds.setdefault((loop.hold_path, loop.hold_net, loop.hold_terminals), loop)
        held_decks = {loop.name: build_deck(held_loop(loop), netlist_text, fixture_lines(args.current), header,
                                            (1, args.start, 10 * args.start))
                      for loop in holds.values()}

        # check that no held loop has latched the operating point
        latched_by = None
        for loop in holds.values():
            held = held_loop(loop)
            where = ".".join(held.path) or "rx_afe"
            moved = describe(held.terminals)
            print(f"loop_gain: {loop.name}: holding {where}:{held.net} at {moved} at AC", file=sys.stderr)
            low, held_gain = run_ngspice(held_decks[loop.name], held, workdir, header)
            wrong, held_db = held_loop_state(loop, held_gain)
            sign = "wrong sign" if wrong else "right sign"
            print(f"loop_gain: {loop.name}: held loop {held_db:.1f} dB at {low[0]:g} Hz, {sign}", file=sys.stderr)
            if wrong and latched_by is None:
                latched_by = loop.name

        # break, simulate and judge each loop
        figures = {}
        for loop in loops:
            where = ".".join(loop.path) or "rx_afe"
            moved = describe(loop.terminals)
            print(f"loop_gain: {loop.name}: breaking {where}:{loop.net} at {moved}", file=sys.stderr)
            frequency, gain = run_ngspice(decks[loop.name], loop, workdir, header)
            try:
                entry = margins(frequency, gain)
            except LoopError as error:
                if latched_by is None:
                    raise LoopError(f"{loop.name}: {error}") from None
                print(f"loop_gain: {loop.name}: {error}", file=sys.stderr)
                entry = {"pm": None, "fc": None, "gain_db": 20 * np.log10(np.abs(gain[0]))}

            # report the loop, or set it to -180 on a latched operating point
            if latched_by is not None:
                found = "no margin" if entry["pm"] is None else f"margin {entry['pm']:.1f} deg"
                print(f"loop_gain: {loop.name}: {found} on an operating point latched by the held loop of "
                      f"{latched_by}, margin set to -180 deg", file=sys.stderr)
                entry = {"pm": -180.0, "fc": None, "gain_db": entry["gain_db"]}
            elif entry["fc"] is None:
                sign = "wrong sign" if entry["pm"] < 0 else "right sign"
                print(f"loop_gain: {loop.name}: {sign}, {entry['gain_db']:.1f} dB at {frequency[0]:g} Hz "
                      f"and below unity gain throughout, margin set to {entry['pm']:.0f} deg", file=sys.stderr)
            else:
                print(f"loop_gain: {loop.name}: {entry['gain_db']:.1f} dB at {frequency[0]:g} Hz, "
                      f"crossover {entry['fc']:.4g} Hz, margin {entry['pm']:.1f} deg", file=sys.stderr)
            figures[loop.name] = entry
    except LoopError as error:
        print(f"loop_gain: error: {error}", file=sys.stderr)
        return 1

    # print the figures, worst margin last
    for name, entry in figures.items():
        print(f"pm_{name} = {entry['pm']:.2f}")
        if entry["fc"] is not None:
            print(f"fc_{name}_ghz = {entry['fc'] / 1e9:.6g}")
        print(f"gain_{name}_db = {entry['gain_db']:.2f}")
    print(f"phase_margin = {worst(figures):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
