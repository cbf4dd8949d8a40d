# ==============================================================================
# merge_fingers.py   Extracted netlist with the schematic's device names
# ==============================================================================

"""Turn Magic's flat extraction of a leaf into a netlist for simulation.

Magic writes every finger as a device of its own, with numbered names. Here the
fingers of each schematic device are merged into one device with its own name,
its summed width, nf and junction areas, so that benches can probe it and the
run time stays near the schematic's. The parallel units of a MIM array merge
the same way into one device with their count as MF. Shorted dummies are kept,
merged by net, and every wiring capacitor is kept as Magic gives it.

A layout that does not match its schematic is still written, with what does
not match left as Magic gives it and a warning for each difference, because
LVS is what judges the layout and it must be able to run on a wrong one.
"""

import argparse
import collections
import math
import re
import sys

SIZE_TOLERANCE = 0.01
COLUMN = 0.29  # contacted diffusion column of the kit's generator, um
RESISTOR_WIDTHS = {"0p35": 0.35, "0p69": 0.69, "1p41": 1.41, "2p85": 2.85, "5p73": 5.73}


class NetlistError(Exception):
    pass


Device = collections.namedtuple("Device", "name nodes model params")


def warn(text):
    print(f"merge_fingers: warning: {text}", file=sys.stderr)


def node_name(node):
    """Magic's names for unlabelled nets hold characters that SPICE reads badly."""
    return re.sub(r"[^\w\[\]]", "_", node)


def as_drawn(device, prefix):
    params = " ".join(f"{key}={value}" for key, value in device.params.items())
    return f"{prefix}{device.name[1:]} {' '.join(map(node_name, device.nodes))} {device.model} {params}"


def number(text):
    """A SPICE number in um-free form: 2, 1.5e-3, 0.5u."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([a-z]*)", text.strip().strip("'").lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    suffix = match.group(2)
    if suffix not in scale:
        raise NetlistError(f"unknown suffix in {text}")
    return float(match.group(1)) * scale[suffix]


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing before it")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_words(line):
    """Words of a line, with quoted parameter values kept whole."""
    return re.findall(r"\S+?='[^']*'|\S+", line)


def read_subcircuit(text, name):
    """(ports, devices, capacitors) of one .subckt in a flat netlist."""
    ports, devices, capacitors, inside = None, [], [], False
    for line in logical_lines(text):
        words = split_words(line)
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            inside = words[1].lower() == name.lower()
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword.startswith("."):
            continue
        if keyword[0] == "x":
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 3:
                raise NetlistError(f"device with too few nodes: {line}")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key.lower()] = value
            devices.append(Device(words[0], positional[:-1], positional[-1].lower(), params))
        elif keyword[0] == "c":
            if len(words) < 4:
                raise NetlistError(f"capacitor without a value: {line}")
            capacitors.append((words[1], words[2], number(words[3])))
        else:
            raise NetlistError(f"unexpected element: {line}")
    if ports is None:
        raise NetlistError(f"no .subckt {name}")
    return ports, devices, capacitors


def kind(model):
    if "fet" in model:
        return "mos"
    if "res_" in model:
        return "resistor"
    if "cap_mim" in model:
        return "capacitor"
    raise NetlistError(f"unknown device model {model}")


def close(a, b, tolerance=SIZE_TOLERANCE):
    return math.isclose(a, b, rel_tol=tolerance)


def merge_transistors(wanted, fingers):
    """One line for each schematic transistor, then one for each group of dummies."""
    lines, used = [], set()
    for device in wanted:
        drain, gate, source, body = device.nodes[:4]
        length, width = number(device.params["l"]), number(device.params["w"])
        mine = [index for index, finger in enumerate(fingers)
                if index not in used and finger.model == device.model
                and finger.nodes[1] == gate and finger.nodes[3] == body
                and {finger.nodes[0], finger.nodes[2]} == {drain, source}
                and close(number(finger.params["l"]), length)]
        if not mine:
            warn(f"{device.name} ({device.model}, {' '.join(device.nodes)}) has no finger in the layout")
            continue
        total = {"w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
        for index in mine:
            finger = fingers[index]
            same = finger.nodes[0] == drain
            total["w"] += number(finger.params["w"])
            total["ad"] += number(finger.params["ad" if same else "as"])
            total["as"] += number(finger.params["as" if same else "ad"])
            total["pd"] += number(finger.params["pd" if same else "ps"])
            total["ps"] += number(finger.params["ps" if same else "pd"])
        if not close(total["w"], width):
            warn(f"{device.name} is {width:g} um wide in the schematic and {total['w']:g} um in the layout")
        used.update(mine)
        lines.append(f"{device.name} {drain} {gate} {source} {body} {device.model} L={length:g} W={total['w']:.6g} "
                     f"nf={len(mine)} ad={total['ad']:.6g} as={total['as']:.6g} pd={total['pd']:.6g} ps={total['ps']:.6g}")

    dummies = collections.OrderedDict()
    for index, finger in enumerate(fingers):
        if index in used:
            continue
        if len(set(finger.nodes[:3])) != 1:
            warn(f"{finger.name} ({' '.join(finger.nodes)}) is in the layout and not in the schematic")
            lines.append(as_drawn(finger, "XLAYOUT"))
            continue
        key = (finger.model, finger.nodes[0], finger.nodes[3], number(finger.params["l"]), number(finger.params["w"]))
        dummies.setdefault(key, []).append(finger)
    # Magic hands one shorted dummy the area of its whole net, which would count
    # the net's junctions twice. Each dummy finger is given its own outer column
    # and half of its inner one instead.
    for count, ((model, net, body, length, width), group) in enumerate(dummies.items(), 1):
        area = len(group) * (COLUMN + COLUMN / 2) * width / 2
        perimeter = len(group) * (3 * width + 3 * COLUMN) / 2
        lines.append(f"XDUMMY{count} {net} {net} {net} {body} {model} L={length:g} W={width * len(group):.6g} "
                     f"nf={len(group)} ad={area:.6g} as={area:.6g} pd={perimeter:.6g} ps={perimeter:.6g}")
    return lines


def resistor_width(model):
    match = re.search(r"_(\dp\d\d)$", model)
    if not match or match.group(1) not in RESISTOR_WIDTHS:
        raise NetlistError(f"cannot tell the width of {model}")
    return RESISTOR_WIDTHS[match.group(1)]


def merge_resistors(wanted, drawn):
    lines, used = [], set()
    for device in wanted:
        ends = set(device.nodes[:2])
        width, length = number(device.params["w"]), number(device.params["l"])
        mine = [index for index, resistor in enumerate(drawn)
                if index not in used and set(resistor.nodes[:2]) == ends and close(resistor_width(resistor.model), width, 1e-3)]
        if not mine:
            warn(f"{device.name} ({' '.join(device.nodes[:2])}) is not in the layout")
            continue
        resistor = drawn[mine[0]]
        drawn_length = number(resistor.params["l"])
        if not close(drawn_length, length):
            warn(f"{device.name} is {length:g} um long in the schematic and {drawn_length:g} um in the layout")
        used.add(mine[0])
        lines.append(f"{device.name} {' '.join(device.nodes[:3])} {device.model} W={width:g} L={drawn_length:.6g}")
    for count, (index, resistor) in enumerate(((i, r) for i, r in enumerate(drawn) if i not in used), 1):
        if resistor.nodes[0] != resistor.nodes[1]:
            warn(f"{resistor.name} ({' '.join(resistor.nodes)}) is in the layout and not in the schematic")
            lines.append(as_drawn(resistor, "XLAYOUT"))
            continue
        lines.append(f"XRDUMMY{count} {' '.join(resistor.nodes[:3])} sky130_fd_pr__res_high_po "
                     f"W={resistor_width(resistor.model):g} L={number(resistor.params['l']):.6g}")
    return lines


def unit_count(device):
    """MF of a schematic capacitor, or its m where MF is not given."""
    value = device.params.get("mf", device.params.get("m", "1"))
    count = number(value)
    if count < 1 or count != int(count):
        raise NetlistError(f"{device.name} has a unit count of {value}")
    return int(count)


def merge_capacitors(wanted, drawn):
    """One line for each schematic MIM, its parallel units counted in MF, then
    one for each group of dummies with both plates on one net."""
    lines, remaining = [], list(drawn)
    for device in wanted:
        units = [one for one in remaining if one.nodes[:2] == device.nodes[:2]]
        if not units:
            warn(f"{device.name} ({' '.join(device.nodes[:2])}, top plate first) is not in the layout")
            continue
        for one in units:
            remaining.remove(one)
            for key in ("w", "l"):
                if not close(number(one.params[key]), number(device.params[key])):
                    warn(f"{device.name} has {key} = {device.params[key]} in the schematic and {one.params[key]} in unit {one.name}")
        count = unit_count(device)
        if len(units) != count:
            warn(f"{device.name} has {count} units in the schematic and {len(units)} in the layout")
        first = units[0]
        lines.append(f"{device.name} {device.nodes[0]} {device.nodes[1]} {device.model} "
                     f"W={number(first.params['w']):g} L={number(first.params['l']):g} MF={len(units)} m={len(units)}")

    dummies = collections.OrderedDict()
    for one in remaining:
        if one.nodes[0] == one.nodes[1]:
            key = (one.model, one.nodes[0], number(one.params["w"]), number(one.params["l"]))
            dummies.setdefault(key, []).append(one)
            continue
        swapped = [device for device in wanted if device.nodes[:2] == one.nodes[1::-1]]
        if swapped:
            warn(f"{one.name} ({' '.join(one.nodes)}) is a unit of {swapped[0].name} with its plates swapped")
        else:
            warn(f"{one.name} ({' '.join(one.nodes)}) is in the layout and not in the schematic")
        lines.append(as_drawn(one, "XLAYOUT"))
    for count, ((model, net, width, length), group) in enumerate(dummies.items(), 1):
        lines.append(f"XCDUMMY{count} {net} {net} {model} W={width:g} L={length:g} MF={len(group)} m={len(group)}")
    return lines


def merge(schematic_text, extracted_text, cell):
    ports, wanted, schematic_capacitors = read_subcircuit(schematic_text, cell)
    if schematic_capacitors:
        raise NetlistError(f"the schematic of {cell} still holds {len(schematic_capacitors)} wiring capacitors")
    _, found, capacitors = read_subcircuit(extracted_text, cell)
    nets = set(ports) | {node for device in wanted for node in device.nodes}
    strays = sorted({node for device in found for node in device.nodes} - nets
                    | {node for a, b, _ in capacitors for node in (a, b)} - nets)
    if strays:
        warn(f"nets in the layout with no schematic name: {' '.join(strays[:5])}")

    def of_kind(devices, name):
        return [device for device in devices if kind(device.model) == name]

    lines = merge_transistors(of_kind(wanted, "mos"), of_kind(found, "mos"))
    lines += merge_resistors(of_kind(wanted, "resistor"), of_kind(found, "resistor"))
    lines += merge_capacitors(of_kind(wanted, "capacitor"), of_kind(found, "capacitor"))
    lines += [f"Cw{index} {node_name(a)} {node_name(b)} {farads:.6g}" for index, (a, b, farads) in enumerate(capacitors) if a != b]
    return "\n".join([f".subckt {cell} {' '.join(ports)}", *lines, f".ends {cell}", ""])


def main():
    parser = argparse.ArgumentParser(description="Merge the fingers of a Magic extraction into the schematic's devices")
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--cell", required=True)
    args = parser.parse_args()
    try:
        with open(args.schematic) as file:
            schematic_text = file.read()
        with open(args.extracted) as file:
            extracted_text = file.read()
        text = merge(schematic_text, extracted_text, args.cell)
    except (OSError, NetlistError, KeyError) as error:
        sys.exit(f"merge_fingers: {error}")
    header = (f"* {args.cell}, extracted by Magic from its layout, fingers merged into the schematic's devices\n"
              f"* generated by scripts/merge_fingers.py\n")
    with open(args.output, "w") as file:
        file.write(header + text)


if __name__ == "__main__":
    main()
