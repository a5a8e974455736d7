import os
import re
import subprocess
import sys
from pathlib import Path

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"

# Junction areas are shared out over the devices on each node (-d). Without
# that, a merged device takes its first finger's areas times M, which gave the
# triode loads up to 47 % more drain area than their fingers have.
MAGIC = """\
crashbackups stop
drc off
gds read {gds}
load {cell}
flatten {cell}_flat
load {cell}_flat
select top cell
extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -d -o {cell}_flat.spice
quit -noprompt
"""

NETGEN = """\
lvs "{layout} {cell}" "{schematic} {cell}" {setup} compare.out
foreach node {{{nodes}}} {{
    if {{![catch {{matching node $node}} found]}} {{ puts "MATCH $node $found" }}
}}
"""


def run(command, folder, log):
    result = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=600)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.exit(f"{command[0]} failed, see {folder / log}")
    return result.stdout


def cards(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    return lines


def ports(schematic, cell):
    for line in cards(schematic.read_text()):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == cell:
            return [word for word in words[2:] if "=" not in word]
    sys.exit(f"{schematic} holds no .subckt {cell}")


def split(card):
    words = card.split()
    nodes = [word for word in words[1:] if "=" not in word]
    values = [word for word in words[1:] if "=" in word]
    return words[0], nodes, values


# MAGIC

def extract(gds, cell, folder):
    (folder / "extract.tcl").write_text(MAGIC.format(gds=gds, cell=cell))
    log = run(["magic", "-dnull", "-noconsole", "-rcfile", str(PDK / "magic" / "sky130A.magicrc"), "extract.tcl"],
              folder, "magic.log")
    merged = re.search(r"Devs merged: (\d+)", log)
    netlist = folder / f"{cell}_flat.spice"
    if not merged or not netlist.exists():
        sys.exit(f"Magic wrote no merged netlist, see {folder / 'magic.log'}")
    devices, wires = [], []
    for card in cards(netlist.read_text()):
        if card[0] in "Xx":
            devices.append(card)
        elif card[0] in "Cc":
            wires.append(card)
        elif not card.lower().startswith((".subckt", ".ends", ".end")):
            sys.exit(f"unexpected line in Magic's netlist: {card}")
    return devices, wires, int(merged[1])


# NET NAMES FROM NETGEN

def for_netgen(devices):
    """Devices only, with each poly resistor under the schematic's name and width."""
    lines = []
    for card in devices:
        found = re.search(r"(sky130_fd_pr__res_\w+_po)_(\d+)p(\d+)\b", card)
        if found:
            card = card.replace(found[0], f"{found[1]} w={found[2]}.{found[3]}")
        lines.append(card)
    return lines


def names(devices, cell, pins, schematic, folder):
    """Schematic names of the inner nets, where netgen matches the two netlists uniquely."""
    inner = sorted({node for card in devices for node in split(card)[1][:-1]} - set(pins))
    layout = folder / "for_netgen.spice"
    layout.write_text("\n".join([f".subckt {cell} {' '.join(pins)}", *for_netgen(devices), f".ends {cell}", ""]))
    script = NETGEN.format(layout=layout.name, cell=cell, schematic=schematic.resolve(),
                           setup=PDK / "netgen" / "sky130A_setup.tcl",
                           nodes=" ".join("{" + node + "}" for node in inner))
    (folder / "names.tcl").write_text(script)
    log = run(["netgen", "-batch", "source", "names.tcl"], folder, "netgen.log")
    if "Circuits match uniquely." not in (folder / "compare.out").read_text():
        print(f"extract.py: netgen finds no unique match with {schematic}; inner nets keep Magic's names",
              file=sys.stderr)
        return {}
    return dict(re.findall(r"^MATCH (\S+) (\S+)$", log, re.M))


# NETLIST

def plain(node):
    return re.sub(r"\W+", "_", node).strip("_")


def main(argv):
    if len(argv) != 4:
        print("usage: extract.py LAYOUT.gds SCHEMATIC.spice NETLIST.spice", file=sys.stderr)
        return 2
    gds, schematic, target = Path(argv[1]).resolve(), Path(argv[2]), Path(argv[3])
    if not gds.exists():
        sys.exit(f"missing {gds}")
    cell = gds.stem
    folder = target.parent / f"{target.stem}.run"
    folder.mkdir(parents=True, exist_ok=True)

    pins = ports(schematic, cell)
    devices, wires, merged = extract(gds, cell, folder)
    found = {node for card in devices for node in split(card)[1][:-1]}
    if missing := [pin for pin in pins if pin not in found]:
        sys.exit(f"no device touches the ports {' '.join(missing)}")
    matched = names(devices, cell, pins, schematic, folder)
    taken = set(pins) | set(matched.values())

    def rename(node):
        if node in pins:
            return node
        if node in matched:
            return matched[node]
        word = plain(node)
        if word in taken:
            sys.exit(f"Magic's node {node} would take the name of another net")
        return word

    # The kit's MOS models scale their mismatch by mult, and ngspice
    # multiplies the device by m, so a merged device carries both.
    lines = []
    for card in devices:
        name, nodes, values = split(card)
        fingers = next((value.split("=")[1] for value in values if value.lower().startswith("m=")), None)
        if fingers and "fet" in nodes[-1]:
            values.append(f"mult={fingers}")
        lines.append(" ".join([name, *map(rename, nodes[:-1]), nodes[-1], *values]))
    # Magic writes the capacitors in an order that varies from run to run.
    pairs = []
    for card in wires:
        _, a, b, value = card.split()[:4]
        if a != b and not re.fullmatch(r"0+(\.0*)?f?", value):
            pairs.append((*sorted((rename(a), rename(b))), value))
    lines += [f"Cw{n} {a} {b} {value}" for n, (a, b, value) in enumerate(sorted(pairs))]

    target.write_text("\n".join([
        f"* {cell}, Magic's extraction of {gds.name} with parallel devices merged, written by layout/extract.py",
        f".subckt {cell} {' '.join(pins)}", *lines, f".ends {cell}", ""]))
    print(f"{target}: {len(devices)} devices ({merged} merged), {len(pairs)} wiring capacitors, "
          f"{len(matched)} inner nets named by netgen")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
