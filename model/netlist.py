"""The core netlist, flattened, and the devices of each role in the model."""

import decimal
import re

GROUND_NETS = {"0", "vss", "gnd"}
RESISTORS = ("rsil", "rppd", "rhigh")


class NetlistError(Exception):
    pass


class Device:
    def __init__(self, name, kind, nets, parameters):
        self.name = name
        self.kind = kind.lower()
        self.nets = nets
        self.parameters = parameters

    def line(self, nets, name=None):
        """The device's instance line on other nets."""
        return " ".join([name or self.name, *nets, self.kind, *self.parameters])


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any statement")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {words[1]} starts inside {current[0]}")
            current = (words[1].lower(), [w.lower() for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subcircuits[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        elif keyword.startswith("."):
            continue
        else:
            raise NetlistError(f"statement outside a subcircuit: {line}")
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    return subcircuits


def _split_instance(words):
    parameters = [w for w in words[1:] if "=" in w]
    positional = [w for w in words[1:] if "=" not in w]
    if len(positional) < 2:
        raise NetlistError(f"instance {words[0]} has no nets")
    return positional[:-1], positional[-1].lower(), parameters


def flatten(text, top):
    """Devices of subcircuit top, with the nets of inner subcircuits named as the extraction does."""
    subcircuits = read_subcircuits(text)
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices = []

    def expand(name, mapping, prefix):
        ports, body = subcircuits[name]
        for line in body:
            words = line.split()
            letter = words[0][0].lower()

            def net(local):
                local = local.lower()
                if local in mapping:
                    return mapping[local]
                if local in GROUND_NETS:
                    return local
                return f"{prefix}{local}"

            if letter == "x":
                nets, kind, parameters = _split_instance(words)
                if kind in subcircuits:
                    inner_ports = subcircuits[kind][0]
                    if len(inner_ports) != len(nets):
                        raise NetlistError(f"{words[0]}: {len(nets)} nets for {kind}")
                    inner = {port: net(n) for port, n in zip(inner_ports, nets)}
                    expand(kind, inner, f"{prefix}{words[0].lower()}_")
                else:
                    devices.append(Device(prefix + words[0].lower(), kind,
                                          [net(n) for n in nets], parameters))
            elif letter in "crl":
                if len(words) < 4:
                    raise NetlistError(f"short element line: {line}")
                devices.append(Device(prefix + words[0].lower(), letter,
                                      [net(words[1]), net(words[2])], words[3:]))
            else:
                raise NetlistError(f"element not understood: {line}")

    ports = subcircuits[top][0]
    expand(top, {port: port for port in ports}, "")
    return ports, devices


def value(text):
    """A SPICE number with its scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not match:
        raise NetlistError(f"not a number: {text}")
    exponents = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
    suffix = match.group(2)
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(key):
            # scaled in decimal, so 0.1n reads as the double nearest 1e-10
            return float(decimal.Decimal(match.group(1)).scaleb(exponents[key]))
    return float(match.group(1))


class Roles:
    """Devices of the core that the model stands for, found by the nets they connect."""

    def __init__(self, devices):
        self.devices = devices
        hbt = [d for d in devices if d.kind.startswith("npn13g2")]
        self.q1 = [d for d in hbt if d.nets[:3] == ["c1", "bias", "emit"]]
        self.q2 = [d for d in hbt if d.nets[0] == "tank" and d.nets[2] == "c1"]
        self.cin = self._between("cap_cmim", "in", "bias")
        self.cex = self._between("cap_cmim", "bias", "emit")
        self.cs = self._between("cap_cmim", "tank", "out")
        self.rfb = self._between("rppd", "out", "in")
        if not any("vtank" in d.nets for d in devices):
            raise NetlistError("no net vtank: Ld's cold end, the tank decoupling and the tank "
                               "feed from vdd meet on the core port VTANK")
        self.decoupling = self._between("cap_cmim", "vtank", "vss")
        for name in ("q1", "q2", "cin", "cex", "cs", "rfb", "decoupling"):
            if not getattr(self, name):
                raise NetlistError(f"no device found for {name}")
        self.tank_feed = [d for d in devices if d.kind in RESISTORS
                          and set(d.nets[:2]) == {"vdd", "vtank"}]
        if not self.tank_feed:
            raise NetlistError("no tank feed: no resistor between vdd and vtank")
        bases = {d.nets[1] for d in self.q2}
        if len(bases) != 1:
            raise NetlistError(f"Q2 devices have {len(bases)} base nets")
        self.q2_base = bases.pop()
        self.r_stop = [d for d in devices if d.kind == "rsil"
                       and set(d.nets[:2]) == {"casc", self.q2_base}]
        if not self.r_stop:
            raise NetlistError("no base stopper between casc and the Q2 base")
        self.bias_feed = [d for d in devices if d.kind == "rppd" and "bias" in d.nets[:2]]
        if not self.bias_feed:
            raise NetlistError("no resistor feeds bias")

        self.model_nets = {"in": "in", "bias": "bias", "emit": "emit", "c1": "c1",
                           "tank": "tank", "vtank": "vtank", "vdd": "vdd", "out": "out",
                           "casc": "casc", self.q2_base: "b2"}
        self.bank, self.bank_nets = self._bank()
        self.bank_inner = sorted(self.bank_nets - {"tank"})
        shared = set(self.bank_inner) & set(self.model_nets)
        if shared:
            raise NetlistError(f"the tank bank reaches {', '.join(sorted(shared))}, which the "
                               f"model holds as nodes of its own")

        self.rail_feed, self.rail_shunt, self.rail_nets = self._rail_filter()

    def _rail_filter(self):
        """Series resistors from vdd other than the tank feed, and the gate capacitance on
        their far ends."""
        taken = set(id(d) for d in self.bank + self.tank_feed)
        feed = [d for d in self.devices if d.kind in RESISTORS and "vdd" in d.nets[:2]
                and id(d) not in taken]
        if not feed:
            raise NetlistError("no rail filter: no resistor from vdd but the tank feed")
        far = {d.nets[1] if d.nets[0] == "vdd" else d.nets[0] for d in feed}
        if far & (GROUND_NETS | {"vtank"}):
            raise NetlistError(f"rail filter resistor ends on {', '.join(sorted(far))}")
        shunt = [d for d in self.devices if d.kind.startswith("sg13_hv_nmos")
                 and d.nets[1] in far and set(d.nets[:1] + d.nets[2:]) <= GROUND_NETS]
        shunt += [d for d in self.devices if d.kind == "cap_cmim"
                  and len(set(d.nets[:2]) & far) == 1 and set(d.nets[:2]) - far <= GROUND_NETS]
        if not shunt:
            raise NetlistError(f"no shunt capacitance on the rail filter's far end "
                               f"{', '.join(sorted(far))}")
        return feed, shunt, far

    def _between(self, kind, a, b):
        return [d for d in self.devices if d.kind == kind and set(d.nets[:2]) == {a, b}]

    def _bank(self):
        """Devices reached from tank through anything but the cascode, Cs, the supplies and
        the switch gates, which the BAND inverter holds."""
        taken = set(id(d) for d in self.q2 + self.cs)
        stops = {"vdd", "vtank", "vss", "0", "band", "out"}
        nets = {"tank"}
        frontier = ["tank"]
        bank = []
        while frontier:
            net = frontier.pop()
            for device in self.devices:
                if id(device) in taken or device.kind == "c" or net not in device.nets:
                    continue
                if device.kind.startswith("sg13_hv_nmos"):
                    if device.nets[1] == net:
                        continue
                    stops.add(device.nets[1])
                taken.add(id(device))
                bank.append(device)
                for other in device.nets:
                    if other not in nets and other not in stops:
                        nets.add(other)
                        frontier.append(other)
        return bank, nets - stops

    def switch_gates(self):
        return sorted({d.nets[1] for d in self.bank if d.kind.startswith("sg13_hv_nmos")})

    def wiring(self):
        """Extracted capacitance of the model's nodes: to ground, between nodes, inside the bank."""
        ground, coupling, bank = {}, {}, []
        for device in self.devices:
            if device.kind != "c":
                continue
            a, b = device.nets
            farad = value(device.parameters[0])
            inside = {a, b} <= (self.bank_nets | {"vdd", "vtank", "vss", "0",
                                                  *self.switch_gates()})
            if inside and ({a, b} & set(self.bank_inner)):
                bank.append(device)
                continue
            names = [self.model_nets.get(a), self.model_nets.get(b)]
            if names[0] and names[1]:
                if names[0] != names[1]:
                    key = "|".join(sorted(names))
                    coupling[key] = coupling.get(key, 0.0) + farad
            elif names[0] or names[1]:
                node = names[0] or names[1]
                ground[node] = ground.get(node, 0.0) + farad
        return ground, coupling, bank
