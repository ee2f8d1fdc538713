#!/usr/bin/env python3
# Tail device probes from the simulated netlist

import os
import re
import sys

KIT_MOS = re.compile(r"^sky130_fd_pr__[np]fet_")
TAIL_GATES = ("xdut_vtail", "xdut_vcasc")
CORES = ("xi", "xq")


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined, comments and blanks dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    # Blank out quoted and braced parameter expressions, which may hold spaces
    lines = [re.sub(r"'[^']*'|\{[^}]*\}", "0", line) for line in lines]
    return [line.lower().split() for line in lines]


def read_subcircuits(texts):
    """Every .subckt body as (ports, instance lines), and the lines outside them."""
    subcircuits = {}
    top = []
    current = None
    for text in texts:
        for words in logical_lines(text):
            if words[0] == ".subckt":
                if current is not None:
                    raise NetlistError(f"subcircuit {current[0]} has no .ends")
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends":
                if current is None:
                    raise NetlistError(".ends without .subckt")
                subcircuits[current[0]] = (current[1], current[2])
                current = None
            elif words[0].startswith("x"):
                (current[2] if current else top).append(words)
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits, top


def instance_parts(words):
    """Split an instance line into name, nets and subcircuit name."""
    positional = [word for word in words[1:] if "=" not in word]
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no subcircuit")
    return words[0], positional[:-1], positional[-1]


def flatten(subcircuits, name, path, nets, devices):
    """Collect every kit MOS under one instance with its full ngspice name and nets."""
    ports, body = subcircuits[name]
    if len(ports) != len(nets):
        raise NetlistError(f"{path} has {len(nets)} nets for the {len(ports)} ports of {name}")
    mapping = dict(zip(ports, nets))

    for words in body:
        instance, local, model = instance_parts(words)
        outer = [mapping.get(net, f"{path}.{net}") for net in local]
        if KIT_MOS.match(model):
            if len(outer) != 4:
                raise NetlistError(f"{path}.{instance} has {len(outer)} terminals")
            devices.append((f"m.{path}.{instance}.m{model}", *outer))
        elif model in subcircuits:
            flatten(subcircuits, model, f"{path}.{instance}", outer, devices)
        elif not model.startswith("sky130_fd_pr__"):
            raise NetlistError(f"{path}.{instance} uses {model}, which no netlist defines")


def normal(net):
    """One spelling for a net in a hierarchical and in a flat netlist."""
    return net.replace(".", "_")


def read_devices(folder):
    texts = []
    for name in ("run.sp", "cells.spice"):
        path = os.path.join(folder, name)
        try:
            with open(path, encoding="ascii") as handle:
                texts.append(handle.read())
        except (OSError, UnicodeDecodeError) as error:
            raise NetlistError(f"cannot read {path}: {error}") from None
    subcircuits, top = read_subcircuits(texts)

    # Start at the device under test
    duts = [words for words in top if words[0] == "xdut"]
    if len(duts) != 1:
        raise NetlistError("the deck has no single instance xdut")
    _, nets, model = instance_parts(duts[0])
    if model not in subcircuits:
        raise NetlistError(f"xdut uses {model}, which no netlist defines")

    devices = []
    flatten(subcircuits, model, "xdut", [f"top_{net}" for net in nets], devices)
    return devices


def roles(devices):
    """Tail devices of the dividers and buffers, and each core's tail mirror devices."""
    tail = [device for device in devices
            if normal(device[2]) in TAIL_GATES and not device[0].startswith("m.xdut.xbias.")]
    if not tail:
        raise NetlistError("no device has its gate on vtail or vcasc")

    mirrors = {}
    for core in CORES:
        drain = f"xdut_xdividers_{core}_mid"
        mirrors[core] = [device[0] for device in tail
                         if drain in (normal(device[1]), normal(device[3])) and normal(device[2]) == "xdut_vtail"]
        if not mirrors[core]:
            raise NetlistError(f"core {core} has no tail mirror device draining into {drain}")
    return tail, mirrors


def quad_nodes(devices):
    """Each core's quad drain nodes, pair side and dump side, as ngspice names them."""
    nodes = {}
    names = {normal(net): net for device in devices for net in device[1:]}
    for core in CORES:
        base = f"xdut_xdividers_{core}_"
        if base + "s" not in names or base + "sd" not in names:
            raise NetlistError(f"core {core} has no nodes s and sd")
        nodes[core] = (names[base + "s"], names[base + "sd"])
    return nodes


def pair_devices(devices, tail):
    """Buffer input pair devices, those that a tail mirror drains into with no cascode between.

    Each comes with the sign that turns its vds into drain above source, taking
    the terminal on the tail node as the source whichever way a netlist names it.
    """
    nodes = {normal(net) for name, drain, gate, source, bulk in tail if normal(gate) == "xdut_vtail"
             for net in (drain, source) if normal(net) != normal(bulk)}
    pairs = []
    for device in devices:
        name, drain, _, source, _ = device
        if device in tail:
            continue
        if normal(source) in nodes:
            pairs.append((name, 1))
        elif normal(drain) in nodes:
            pairs.append((name, -1))
    if not pairs:
        raise NetlistError("no device sits on a tail mirror without a cascode")
    return pairs


def write_script(folder, tail, mirrors):
    """Control script that prints the least tail margin and keeps each core's tail current.

    An extracted finger may name its drain and source either way round, so
    voltages and currents are taken by magnitude.
    """
    lines = ["*ng_script", ".control", f"let tail_margins = vector({len(tail)})"]
    for index, (name, *_) in enumerate(tail):
        lines.append(f"let tail_margins[{index}] = abs(@{name}[vds]) - @{name}[vdsat]")
    lines += ["let tail_margin_mv = 1000*vecmin(tail_margins)",
              'echo "tail_margin_mv = $&tail_margin_mv"']

    # Keep each tail current in a variable, because vectors stay behind in the op plot
    for core, names in mirrors.items():
        total = " + ".join(f"abs(@{name}[id])" for name in names)
        lines += [f"let tail_{core}_ma = 1000*({total})",
                  f'echo "tail_{core}_ma = $&tail_{core}_ma"',
                  f"set tail_{core}_ma = $&tail_{core}_ma"]
    lines.append(".endc")
    with open(os.path.join(folder, "tail_probe.ctl"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def write_quad_script(folder, nodes):
    """Control script that prints the mean pair-side against dump-side drain potential."""
    lines = ["*ng_script", ".control"]
    for core, (pair, dump) in nodes.items():
        lines += [f"let drain_{core} = v({pair}) - v({dump})",
                  f"let drain_{core}_avg = 1",
                  f"meas tran drain_{core}_avg avg drain_{core} from=30n to=50n"]
    first, second = (f"abs(drain_{core}_avg)" for core in nodes)
    lines += [f"let quad_drain_offset_mv = 1000*{first}",
              f"if {second} gt {first}",
              f"  let quad_drain_offset_mv = 1000*{second}",
              "end",
              'echo "quad_drain_offset_mv = $&quad_drain_offset_mv"', ".endc"]
    with open(os.path.join(folder, "quad_probe.ctl"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")


def write_pair_scripts(folder, pairs):
    """Control scripts that name the pair devices' vds and vdsat for a save ahead of the transient,
    and print their least saturation margin and its share of the window in triode after it.

    A save made inside a sourced script is lost, so the first script only sets
    the variable pair_vectors, which the deck saves itself.
    """
    vectors = " ".join(f"@{name}[vds] @{name}[vdsat]" for name, _ in pairs)
    saves = ["*ng_script", ".control", f"set pair_vectors = ( {vectors} )", ".endc"]

    # Preset every measure, and check the record's length too, because an unsaved
    # device parameter reads as one value of the last time point and its measures then give 0.
    # The device's vds is taken inside its diffusion resistance, so it reads up to about
    # 20 mV below v(drain) - v(source) at full current, and it is the vds that vdsat belongs to.
    lines = ["*ng_script", ".control"]
    for index, (name, sign) in enumerate(pairs):
        lines += [f"let pair_margin_{index} = 1e3",
                  f"let pair_triode_{index} = -1",
                  f"let pair_{index} = {'' if sign > 0 else '-'}@{name}[vds] - @{name}[vdsat]",
                  f"let below_{index} = pair_{index} lt 0",
                  f"meas tran pair_margin_{index} min pair_{index} from=30n to=50n",
                  f"meas tran pair_triode_{index} avg below_{index} from=30n to=50n"]
    checks = " & ".join(f"length(pair_{index}) gt 1 & pair_margin_{index} lt 1e3 & pair_triode_{index} ge 0"
                        for index in range(len(pairs)))
    lines += [f"let pair_ok = {checks}",
              "if pair_ok = 0",
              '  echo "pair probe failed: a pair device has no transient record"',
              "  quit 1",
              "end"]

    # Keep the device with the least margin
    lines += ["let pair_margin_mv = 1000*pair_margin_0",
              "let pair_triode_pct = 100*pair_triode_0",
              f"set pair_device = {pairs[0][0]}"]
    for index, (name, _) in enumerate(pairs[1:], 1):
        lines += [f"if 1000*pair_margin_{index} lt pair_margin_mv",
                  f"  let pair_margin_mv = 1000*pair_margin_{index}",
                  f"  let pair_triode_pct = 100*pair_triode_{index}",
                  f"  set pair_device = {name}",
                  "end"]
    lines += ['echo "pair_margin_mv = $&pair_margin_mv"',
              'echo "pair_triode_pct = $&pair_triode_pct"',
              'echo "pair least margin in $pair_device"', ".endc"]

    for name, script in (("pair_save.ctl", saves), ("pair_probe.ctl", lines)):
        with open(os.path.join(folder, name), "w", encoding="ascii") as handle:
            handle.write("\n".join(script) + "\n")


def main(argv):
    folder = argv[1] if len(argv) > 1 else "."

    # Drop the probes of an earlier run, so that a failure here cannot pass with stale ones
    for name in ("tail_probe.ctl", "quad_probe.ctl", "pair_save.ctl", "pair_probe.ctl"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    try:
        devices = read_devices(folder)
        tail, mirrors = roles(devices)
        nodes = quad_nodes(devices)
        pairs = pair_devices(devices, tail)
        write_script(folder, tail, mirrors)
        write_quad_script(folder, nodes)
        write_pair_scripts(folder, pairs)
    except NetlistError as error:
        print(f"devices: {error}", file=sys.stderr)
        return 1
    print(f"devices: {len(devices)} MOS, {len(tail)} tail devices, "
          + ", ".join(f"{core} mirror {len(names)}" for core, names in mirrors.items())
          + f", {len(pairs)} pair devices", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
