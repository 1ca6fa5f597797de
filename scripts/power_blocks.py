#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from command_bench import OUTSIDE_SIGNOFF, BenchError, deck, read_figures, signoff_files, simulate  # noqa: E402

SUPPLIES = ("avdd", "dvdd", "vrefp", "vrefn")
TOP = "rajca"
SPLIT = "rajca_blocks"
INSTANCE = "xadc"
INCLUDE = ".include $ROOT/spice/rajca.sp"

# one whole conversion, cycle 0 to cycle 0, as adc_dc averages power_mw
WINDOW = (510e-9, 2510e-9)


class PowerError(Exception):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def instance_words(words):
    """Nodes, cell and parameters of an X line."""
    end = next((k for k, word in enumerate(words) if "=" in word), len(words))
    if end < 3:
        raise PowerError(f"instance {words[0]} has no nodes")
    return words[1:end - 1], words[end - 1], words[end:]


def feed_net(supply, cell):
    return f"{supply}_{cell}"


def split_supplies(text, name=TOP, new_name=SPLIT):
    """The subcircuit with each supply port split into one port for every cell that it feeds.

    Returns the new subcircuit, the ports of the old one and the feeds as (supply, cell) in port order.
    """
    lines = logical_lines(text)
    starts = [k for k, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise PowerError(f"{len(starts)} definitions of subcircuit {name}")
    start = starts[0]
    end = next((k for k in range(start + 1, len(lines)) if lines[k].split()[:1] == [".ends"]), None)
    if end is None:
        raise PowerError(f"subcircuit {name} has no .ends")
    ports = lines[start].split()[2:]
    for supply in SUPPLIES:
        if supply not in ports:
            raise PowerError(f"subcircuit {name} has no port {supply}")

    feeds = {supply: [] for supply in SUPPLIES}
    body = []
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            body.append(line)
            continue
        if words[0][0] not in "xX":
            if any(word in SUPPLIES for word in words[1:]):
                raise PowerError(f"{words[0]} sits on a supply outside every block")
            body.append(line)
            continue
        nodes, cell, parameters = instance_words(words)
        renamed = []
        for node in nodes:
            if node in SUPPLIES:
                if cell not in feeds[node]:
                    feeds[node].append(cell)
                node = feed_net(node, cell)
            renamed.append(node)
        body.append(" ".join([words[0], *renamed, cell, *parameters]))

    for supply in SUPPLIES:
        if not feeds[supply]:
            raise PowerError(f"no block of {name} takes {supply}")
    new_ports = []
    order = []
    for port in ports:
        if port in SUPPLIES:
            new_ports += [feed_net(port, cell) for cell in feeds[port]]
            order += [(port, cell) for cell in feeds[port]]
        else:
            new_ports.append(port)
    text = "\n".join([f".subckt {new_name} {' '.join(new_ports)}", *body, f".ends {new_name}", ""])
    return text, ports, order


def measures(feeds, window):
    lines = []
    for supply, cell in feeds:
        net = feed_net(supply, cell)
        lines += [
            f"let p_{net} = v({net})*i(vfeed_{net})",
            f"meas tran w_{net} avg p_{net} from={window[0]:.6g} to={window[1]:.6g}",
            f"let {cell}_{supply}_uw = 1e6*w_{net}",
            f"print {cell}_{supply}_uw",
        ]
    return lines


def power_deck(deck, subckt_path, ports, feeds, window=WINDOW, include=INCLUDE, instance=INSTANCE,
               name=TOP, new_name=SPLIT):
    """The deck with its top level replaced by the split one and a 0 V source in every feed."""
    lines = logical_lines(deck)
    if sum(line.strip() == ".control" for line in lines) != 1 or sum(line.strip() == ".endc" for line in lines) != 1:
        raise PowerError("the deck needs exactly one .control block")
    if sum(line.strip() == include for line in lines) != 1:
        raise PowerError(f"the deck does not include the top level once as '{include}'")
    found = [k for k, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(found) != 1:
        raise PowerError(f"{len(found)} instances {instance} in the deck")
    nodes, cell, parameters = instance_words(lines[found[0]].split())
    if cell != name:
        raise PowerError(f"{instance} is a {cell}, not a {name}")
    if len(nodes) != len(ports):
        raise PowerError(f"{instance} has {len(nodes)} nodes for the {len(ports)} ports of {name}")

    sources = []
    new_nodes = []
    for port, node in zip(ports, nodes):
        if port not in SUPPLIES:
            new_nodes.append(node)
            continue
        for supply, block in feeds:
            if supply == port:
                net = feed_net(supply, block)
                new_nodes.append(net)
                sources.append(f"vfeed_{net} {node} {net} 0")

    saves = " ".join(f"{feed_net(s, c)} vfeed_{feed_net(s, c)}#branch" for s, c in feeds)
    out = []
    for k, line in enumerate(lines):
        if line.strip() == include:
            out.append(f".include {subckt_path}")
        elif k == found[0]:
            out.append(" ".join([instance, *new_nodes, new_name, *parameters]))
            out.append("* a 0 V source in each block's supply")
            out.extend(sources)
        elif line.strip() == ".control":
            out += [line, "set num_threads=1", f"save {saves}"]
        elif line.strip() == ".endc":
            out += ["* power of each block's supply over the same conversion", *measures(feeds, window), line]
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def block_powers(figures, feeds):
    """Power of every feed and of every block in uW; a feed that printed nothing fails."""
    feed_uw = {}
    for supply, cell in feeds:
        value = figures.get(f"{cell}_{supply}_uw")
        if value is None or not math.isfinite(value):
            raise PowerError(f"no power printed for {supply} of {cell}")
        feed_uw[(supply, cell)] = value
    blocks = {}
    for (supply, cell), value in feed_uw.items():
        blocks[cell] = blocks.get(cell, 0.0) + value
    return feed_uw, blocks


def main():
    root = Path.cwd()
    files = signoff_files("power_blocks")
    if files is None:
        return OUTSIDE_SIGNOFF
    header, netlist, work = files

    try:
        subckt, ports, feeds = split_supplies((root / "spice" / "rajca.sp").read_text())
        work.mkdir(parents=True, exist_ok=True)
        (work / "rajca_blocks.sp").write_text(subckt)
        bench = (root / "benches" / "adc_dc.sp").read_text()
        text = power_deck(bench, work / "rajca_blocks.sp", ports, feeds)

        # klu finds the operating point singular once the 0 V feeds are in (ngspice's own
        # sparse solver converges on it), so this run does without it
        text, count = re.subn(r"^(\.option .*) klu$", r"\1", text, count=1, flags=re.MULTILINE)
        if count != 1:
            raise PowerError("adc_dc has no '.option ... klu' line to take klu from")
        text = deck(text, "power_blocks: adc_dc with each block's supply through a 0 V source", header, netlist, root)
    except (PowerError, BenchError, OSError) as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        return 1

    run = simulate(work, text)
    if run.failed:
        print(f"power_blocks: the run failed, see {work / 'run.log'}", file=sys.stderr)
        return 1

    figures = read_figures(run.log)
    try:
        feed_uw, blocks = block_powers(figures, feeds)
        for name in ("code", "err_lsb", "power_mw"):
            if not math.isfinite(figures.get(name, math.nan)):
                raise PowerError(f"the run printed no {name}")
        if figures["err_lsb"] > 2:
            raise PowerError(f"the conversion is {figures['err_lsb']} LSB off, so the run is no valid conversion")
    except PowerError as error:
        print(f"power_blocks: {error}", file=sys.stderr)
        return 1

    print(f"code = {figures['code']:.0f}")
    print(f"err_lsb = {figures['err_lsb']:.4f}")
    for (supply, cell), value in feed_uw.items():
        print(f"{cell}_{supply}_uw = {value:.2f}")
    for cell, value in blocks.items():
        print(f"{cell}_uw = {value:.2f}")
    total = sum(blocks.values())
    supplied = 1000 * figures["power_mw"]
    print(f"blocks_uw = {total:.2f}")
    print(f"supplied_uw = {supplied:.2f}")

    # input, clock and source resistors
    print(f"outside_blocks_uw = {supplied - total:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
