import re
import sys

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    if text[-1] in UNITS:
        return float(text[:-1]) * UNITS[text[-1]]
    return float(text)


def device(fields):
    """Name, nets, model and parameters of one X line."""
    params = {}
    while "=" in fields[-1]:
        key, text = fields.pop().split("=", 1)
        params[key.lower()] = text
    return {"name": fields[0], "nets": fields[1:-1], "model": fields[-1].lower(), "params": params}


def read_schematic(path, cell):
    ports, devices, inside = None, [], False
    for line in open(path):
        fields = line.split(";")[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt" and fields[1] == cell:
            ports, inside = fields[2:], True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Xx":
            devices.append(device(fields))
    if ports is None:
        sys.exit(f"merge_fingers: no subcircuit {cell} in {path}")
    return ports, devices


# MAGIC NET NAMES
# A net may carry several labels. The .ext file lists them as equiv lines; each
# is resolved to the name that ext2spice writes, the one on the node line.
def read_aliases(path):
    nodes, equivs = set(), []
    for line in open(path):
        if line.startswith("node "):
            nodes.add(line.split('"')[1])
        elif line.startswith("equiv "):
            equivs.append(line.split('"')[1::2])
    parent = {}

    def root(name):
        while parent.get(name, name) != name:
            name = parent[name]
        return name

    for a, b in equivs:
        ra, rb = root(a), root(b)
        if ra != rb:
            if rb in nodes:
                ra, rb = rb, ra
            parent[rb] = ra
    return {name: root(name) for name in parent}


def read_layout(spice, aliases, emitters):
    devices, caps = [], []
    for line in open(spice):
        fields = line.split()
        if not fields:
            continue
        if fields[0][0] == "X":
            devices.append(device(fields))
        elif fields[0][0] == "C" and value(fields[3]) > 0:
            caps.append([fields[1], fields[2], fields[3]])
    for dev in devices:
        if dev["model"] == "npn13g2":
            emitter = dev["nets"][2]
            if emitter not in emitters:
                sys.exit(f"merge_fingers: emitter {emitter} has no net")
            dev["nets"][2] = aliases.get(emitters[emitter], emitters[emitter])
            # Magic gives le and we exchanged, and the model reads neither
            dev["params"] = {}
    return devices, caps


# FINGER MERGE
# Fingers with the same gate, body, length, finger width and pair of diffusion nets
# are one device with m fingers. Each finger's junction area and perimeter go to the
# net they lie on, and the device carries their mean. ng stays 1: PSP's multi-finger
# form gives the gate far more resistance than the same fingers in parallel.
def merge(devices):
    groups, merged = {}, []
    for dev in devices:
        if dev["model"] not in MOS:
            merged.append(dev)
            continue
        d, g, s, b = dev["nets"]
        key = (dev["model"], g, b, frozenset((d, s)), dev["params"]["l"], dev["params"]["w"])
        groups.setdefault(key, []).append(dev)
    for fingers in groups.values():
        first = fingers[0]
        drain, gate, source, body = first["nets"]
        sums = {"ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for finger in fingers:
            p = finger["params"]
            same = finger["nets"][0] == drain
            sums["ad"] += value(p["ad"] if same else p["as"])
            sums["pd"] += value(p["pd"] if same else p["ps"])
            sums["as"] += value(p["as"] if same else p["ad"])
            sums["ps"] += value(p["ps"] if same else p["pd"])
        count = len(fingers)
        # The extraction carries the wiring and overlap capacitance, so the model's
        # pre-layout allowance is turned off as for any extracted MOS.
        params = {
            "w": first["params"]["w"],
            "l": first["params"]["l"],
            "m": str(count),
            "ad": f"{sums['ad'] / count * 1e12:.6g}p",
            "pd": f"{sums['pd'] / count * 1e6:.6g}u",
            "as": f"{sums['as'] / count * 1e12:.6g}p",
            "ps": f"{sums['ps'] / count * 1e6:.6g}u",
            "pre_layout": "0",
        }
        merged.append({"name": first["name"], "nets": [drain, gate, source, body],
                       "model": first["model"], "params": params})
    return merged


# SCHEMATIC NET NAMES
# Internal nets take the schematic's names by matching devices outward from the
# nets both sides name alike. A device is bound once every candidate in the layout
# would name the same nets, which settles symmetric halves from their ports.
PAIRS = {"sg13_hv_nmos": (0, 2), "sg13_hv_pmos": (0, 2), "rppd": (0, 1), "cap_cmim": (0, 1)}


def size(dev):
    p = dev["params"]
    if "w" not in p:
        return ()
    width = value(p["w"]) * value(p.get("m", "1"))
    return (round(width, 12), round(value(p["l"]), 12))


def orders(dev):
    nets = list(dev["nets"])
    yield nets
    if dev["model"] in PAIRS:
        i, j = PAIRS[dev["model"]]
        nets = list(nets)
        nets[i], nets[j] = nets[j], nets[i]
        yield nets


def binding(schematic, layout, names, taken):
    new = {}
    for net, sch in zip(layout, schematic):
        sch = sch.upper()
        known = names.get(net)
        if known is not None:
            if known != sch:
                return None
        elif sch in taken or new.get(net, sch) != sch:
            return None
        else:
            new[net] = sch
    if len(set(new.values())) != len(new):
        return None
    return new


def name_nets(schematic, layout):
    sch_nets = {n.upper() for dev in schematic for n in dev["nets"]}
    names = {net: net.upper() for dev in layout for net in dev["nets"] if net.upper() in sch_nets}
    left = list(schematic)
    free = list(layout)
    progress = True
    while left and progress:
        progress = False
        for sch in list(left):
            taken = set(names.values())
            options = []
            for dev in free:
                if dev["model"] != sch["model"] or size(dev) != size(sch):
                    continue
                for nets in orders(dev):
                    new = binding(sch["nets"], nets, names, taken)
                    if new is not None:
                        options.append((dev, new))
                        break
            if options and all(new == options[0][1] for _, new in options):
                dev, new = options[0]
                names.update(new)
                free.remove(dev)
                left.remove(sch)
                progress = True
    return names


# FLOATING NETS
# Nets reached only through capacitors (dummy metal, unused plates) get a 1e15 ohm
# tie to ground, or the operating point is singular.
def floating(devices, ports):
    links = {}
    for dev in devices:
        nets = dev["nets"]
        if dev["model"] == "cap_cmim":
            continue
        if dev["model"] in MOS:
            nets = [nets[0], nets[2], nets[3]]
        for net in nets:
            links.setdefault(net, set()).update(nets)
    seen = set(ports)
    stack = list(ports)
    while stack:
        for other in links.get(stack.pop(), ()):
            if other not in seen:
                seen.add(other)
                stack.append(other)
    return seen


def main():
    spice, ext, emitter_file, schematic_path, out_path = sys.argv[1:6]
    cell = "mixer_core"
    ports, schematic = read_schematic(schematic_path, cell)
    aliases = read_aliases(ext)
    emitters = dict(line.split() for line in open(emitter_file) if line.strip())
    devices, caps = read_layout(spice, aliases, emitters)
    fingers = sum(dev["model"] in MOS for dev in devices)
    devices = merge(devices)
    names = name_nets(schematic, devices)

    def rename(net):
        name = names.get(net, net.upper())
        if name in ports:
            return name
        if net in names:
            return name.lower()
        return "net_" + re.sub(r"[^A-Za-z0-9]", "_", net).strip("_").lower()

    for port in ports:
        if port not in [rename(n) for dev in devices for n in dev["nets"]]:
            sys.exit(f"merge_fingers: port {port} is on no device")
    for dev in devices:
        dev["nets"] = [rename(n) for n in dev["nets"]]
    for cap in caps:
        cap[0], cap[1] = rename(cap[0]), rename(cap[1])
    reached = floating(devices, ports)
    nets = {n for cap in caps for n in cap[:2]} | {n for dev in devices for n in dev["nets"]}
    loose = sorted(nets - reached)
    unnamed = sorted({n.upper() for d in schematic for n in d["nets"]} - set(names.values()) - set(ports))

    with open(out_path, "w") as out:
        out.write(f"* {cell}, extracted by Magic with each finger group merged\n")
        out.write(f"* {fingers} MOS fingers merged into {sum(d['model'] in MOS for d in devices)} devices\n")
        if unnamed:
            out.write(f"* schematic nets not found: {' '.join(unnamed)}\n")
        out.write(f".subckt {cell} {' '.join(ports)}\n")
        for index, dev in enumerate(devices):
            params = " ".join(f"{k}={v}" for k, v in dev["params"].items())
            out.write(f"X{index} {' '.join(dev['nets'])} {dev['model']} {params}".rstrip() + "\n")
        for index, (a, b, text) in enumerate(caps):
            out.write(f"Cw{index} {a} {b} {text}\n")
        for index, net in enumerate(loose):
            out.write(f"Rfloat{index} {net} 0 1e15\n")
        out.write(f".ends {cell}\n")
    print(f"merge_fingers: {fingers} MOS fingers into {sum(d['model'] in MOS for d in devices)} devices, "
          f"{len(caps)} capacitors, {len(loose)} floating nets, {len(unnamed)} schematic nets unnamed")


if __name__ == "__main__":
    main()
