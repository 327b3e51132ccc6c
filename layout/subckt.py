"""Wrap Magic's flat extraction as the subcircuit pepdbl_core with the schematic's port order.

Magic writes the flattened top cell without ports and the kit's MOS without pre_layout=0, which
would add the kit's own layout estimates on top of the extracted ones."""

import re
import sys

# labelled inner nets take their schematic paths, so a bench probes v(xdut.xip.xcore.xquad.gp)
# alike on the schematic and on this netlist
INNER = {"GP": "xquad.gp", "GN": "xquad.gn", "CT": "xload.ct"}
SUPPLIES = ("VDD", "VSS")
SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12}


def farads(text):
    number = re.match(r"[\d.eE+-]+", text).group()
    return float(number) * SCALE.get(text[len(number):].lower()[:1], 1.0)


def element(line):
    """Kind, nets and value of an element line: the nets are the words before the first
    parameter, less the model name of a subcircuit call."""
    words = line.split("$")[0].split()
    if line[:1] in "Cc":
        return "C", words[1:3], farads(words[3])
    nets = [word for word in words[1:] if "=" not in word][:-1]
    return "X", nets, None


source, schematic, target = sys.argv[1:]

header = next((line.split() for line in open(schematic) if re.match(r"\.subckt\s+pepdbl_core\b", line, re.I)), None)
if header is None:
    sys.exit(f"{schematic} has no .subckt pepdbl_core line")
ports = header[2:]

body, inside = [], False
for line in open(source):
    if re.match(r"\.subckt\b", line, re.I):
        inside = True
    elif re.match(r"\.ends\b", line, re.I):
        inside = False
    elif inside and line[:1] in "XCxc":
        body.append(element(line) + (line,))
if not body:
    sys.exit(f"{source} holds no subcircuit body")

nets = {net for _, element_nets, _, _ in body for net in element_nets}
missing = [net for net in ports + list(INNER) if net not in nets]
if missing:
    sys.exit(f"{source}: no net named {' '.join(missing)}")

# magic gives each resistor body a net that only capacitors reach, which leaves the operating
# point singular: each such net joins the signal net it couples to most
reached = set(ports) | {net for kind, element_nets, _, _ in body if kind == "X" for net in element_nets}
coupling = {}
for kind, (first, second), value, _ in (item for item in body if item[0] == "C"):
    for net, other in ((first, second), (second, first)):
        if net not in reached:
            share = coupling.setdefault(net, {})
            if other not in SUPPLIES:
                share[other] = share.get(other, 0.0) + value
alone = [net for net, share in coupling.items() if not share]
if alone:
    sys.exit(f"{source}: net(s) {' '.join(alone)} reach no device and couple to no signal net")
joined = {net: max(share, key=share.get) for net, share in coupling.items()}

# magic lists the capacitors in an order that differs from run to run, so they are sorted and
# renumbered: every build then simulates the same netlist
capacitors = []
with open(target, "w") as out:
    out.write("* pepdbl_core, flat C-only extraction by Magic with parallel fingers merged; written by make\n")
    out.write(".subckt pepdbl_core " + " ".join(ports) + "\n")
    for kind, element_nets, value, line in body:
        words = line.split("$")[0].split()
        if kind == "C":
            pair = sorted(INNER.get(net, net) for net in (joined.get(net, net) for net in element_nets))
            if pair[0] != pair[1]:
                capacitors.append((pair, value, words[3]))
        else:
            words = [INNER.get(word, word) for word in words]
            out.write(" ".join(words + (["pre_layout=0"] if re.search(r"\bsg13_lv_[np]mos\b", line) else [])) + "\n")
    for number, ((first, second), _, text) in enumerate(sorted(capacitors)):
        out.write(f"C{number} {first} {second} {text}\n")
    out.write(".ends pepdbl_core\n")
