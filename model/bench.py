"""Model bench: block parameters from the core netlist at one corner, then the model and a
transistor S21 on the same netlist."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import lna, parameters
from .network import GROUND, Network, NetworkError
from .netlist import GROUND_NETS, NetlistError, Roles, flatten, value
from measure import SUPPLY_LEADS as BENCH_LEADS
from measure import MeasureError
from measure.sparam import PEAK_SPAN, PEAK_STEP, peak_frequency
from measure.wrdata import read

ROOT = Path(__file__).resolve().parent.parent
STATES = {"low": 3.5e9, "high": 3.7e9}
TAGS = {"low": "3p5", "high": "3p7"}
SPACING = 1e6
RAMP = 10e-6
SETTLED = (35e-6, 40e-6)
OP_TOLERANCE = 5e-3
CURRENT_TOLERANCE = 0.02
COIL_Q = 10
COIL_Q_FREQUENCY = 3.6e9
# largest difference of the bank's Y[i, j] and Y[j, i], against the larger diagonal
RECIPROCITY = 1e-4
# supply leads of the S-parameter benches, each taken at its worst
SUPPLY_LEADS = tuple({"r": 0.5, "l": value(lead)} for lead in BENCH_LEADS)
# The ramp, bias-feed and supply decks work below 100 MHz, where the supply lead's
# inductance is immaterial; they take the longest lead.
DECK_LEAD = SUPPLY_LEADS[-1]
SWEEP_POINTS = int(round((PEAK_SPAN[1] - PEAK_SPAN[0]) / PEAK_STEP)) + 1
KELVIN = 273.15
# op capacitances of the VBIC device: base-emitter, then base-collector and collector-substrate
DEVICE_CAPACITANCES = ("cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
# temperature exponents of the card's resistances, as ngspice names them
EXPONENTS = {"re": "xre", "rcx": "xrcx", "rbx": "xrbx"}
ERRORS = (
    re.compile(r"^\s*(error|fatal)", re.IGNORECASE),
    re.compile(r"timestep too small", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"transient op started", re.IGNORECASE),
    re.compile(r"no such vector", re.IGNORECASE),
)


class BenchError(Exception):
    pass


# Environment and runs

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run(folder, name, text):
    """One ngspice deck; returns its figures printed as 'name = number'."""
    deck = folder / f"{name}.cir"
    log = folder / f"{name}.log"
    messages = folder / f"{name}.err"
    deck.write_text(text)
    marker = f"{name} finished"
    settings = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # warnings go to their own file, so they cannot break a printed figure
    with open(log, "w") as handle, open(messages, "w") as errors:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=settings,
                                stdout=handle, stderr=errors).returncode
    output = log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"ngspice exited with {status} on {deck}")
    for line in (output + messages.read_text(errors="replace")).splitlines():
        if any(pattern.search(line) for pattern in ERRORS):
            raise BenchError(f"{deck}: {line.strip()}")
    if marker not in output:
        raise BenchError(f"{deck} stopped before its end")
    figures = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.\[\]@:]*)\s*=\s*(\S+)", output, re.MULTILINE):
        try:
            figures[match.group(1).lower()] = float(match.group(2).rstrip(","))
        except ValueError:
            continue
    return figures


def figure(figures, name, deck):
    if name not in figures:
        raise BenchError(f"{deck}: no figure {name}")
    number = figures[name]
    if not math.isfinite(number):
        raise BenchError(f"{deck}: {name} is not finite")
    return number


def header(title, env):
    return [title, f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]


def control(name, lines):
    return [".control", "set num_threads=1", *lines, f"echo {name} finished", ".endc", ".end", ""]


# The LNA around the core, as the product netlist has it

def product_top():
    text = (ROOT / "lna" / "lna.spice").read_text()
    coils = {}
    for name in ("lb", "le", "ld", "lsh"):
        match = re.search(rf"^X{name}\s+(\S+)\s+(\S+)\s+coil\s+l=(\S+)\s+srf=(\S+)", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"lna.spice: no coil X{name}")
        ends = {match.group(1).lower(), match.group(2).lower()}
        if name == "ld" and ends != {"tank", "vtank"}:
            raise BenchError(f"lna.spice: Ld runs from {match.group(1)} to {match.group(2)}, "
                             f"the model takes it from TANK to VTANK")
        inductance, resonance = value(match.group(3)), value(match.group(4))
        coils[name] = {"l": inductance,
                       "r": 2 * math.pi * COIL_Q_FREQUENCY * inductance / COIL_Q,
                       "c": 1 / ((2 * math.pi * resonance) ** 2 * inductance)}
    emitter = re.search(r"^\.subckt\s+lna\b.*emitter_return=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    cascode = re.search(r"^Lq2_base\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not emitter or not cascode:
        raise BenchError("lna.spice: no emitter return or cascode base return")
    return text, coils, value(emitter.group(1)), value(cascode.group(1))


def supplies(copies, lead=DECK_LEAD):
    lines = []
    for name, band in copies:
        lines += [f"Vsupply_{name} supply_{name} 0 pwl(0 0 {RAMP:g} {{vdd}})",
                  f"Rlead_{name} supply_{name} lead_{name} {lead['r']:g}",
                  f"Llead_{name} lead_{name} vdd_{name} {lead['l']:g}",
                  f"Vband_{name} band_drive_{name} 0 {band}",
                  f"Rband_{name} band_drive_{name} band_{name} 1k"]
    return lines


BAND = {"low": "0", "high": f"pwl(0 0 {RAMP:g} {{vdd}})"}
PROBES = {"bias": "x{s}.xcore.bias", "emit": "x{s}.emit", "c1": "x{s}.xcore.c1",
          "casc": "x{s}.xcore.casc", "tank": "x{s}.tank", "vtank": "x{s}.vtank", "in": "x{s}.in"}


# 1. Operating point from a supply ramp

def operating_point(folder, env):
    lines = header("Model bench: operating point after a supply ramp, both band states", env)
    lines += [f".include {ROOT / 'lna' / 'lna.spice'}", ""]
    lines += supplies([(s, BAND[s]) for s in STATES])
    for s in STATES:
        lines += [f"X{s} rfin_{s} rfout_{s} band_{s} vdd_{s} 0 lna",
                  f"Rsource_{s} rfin_{s} 0 50", f"Rload_{s} rfout_{s} 0 50"]
    lines += [".option method=gear"]
    body = [f"tran 100n {SETTLED[1]:g} 0 200n"]
    for s in STATES:
        for node, probe in PROBES.items():
            body.append(f"meas tran {node}_{s} avg v({probe.format(s=s)}) "
                        f"from={SETTLED[0]:g} to={SETTLED[1]:g}")
        body += [f"meas tran pin_{s} avg v(vdd_{s}) from={SETTLED[0]:g} to={SETTLED[1]:g}",
                 f"let emitter_{s} = abs(l.x{s}.xle.l1#branch)",
                 f"let collector_{s} = abs(l.x{s}.xld.l1#branch)",
                 f"meas tran ie_{s} avg emitter_{s} from={SETTLED[0]:g} to={SETTLED[1]:g}",
                 f"meas tran ic2_{s} avg collector_{s} from={SETTLED[0]:g} to={SETTLED[1]:g}"]
    figures = run(folder, "operating_point", "\n".join(lines + control("operating_point", body)))
    result = {}
    for s in STATES:
        result[s] = {name: figure(figures, f"{name}_{s}", "operating_point")
                     for name in (*PROBES, "pin", "ie", "ic2")}
    return result


def check_operating_point(reference, figures, deck, states):
    """An AC deck's own operating point must be the ramp's."""
    for s in states:
        for node in ("bias", "emit", "c1", "casc", "tank"):
            found = figure(figures, f"op_{node}_{s}", deck)
            if abs(found - reference[s][node]) > OP_TOLERANCE:
                raise BenchError(f"{deck}: {node} of band {s} sits at {found:.4f} V, the ramp "
                                 f"left it at {reference[s][node]:.4f} V")


def op_prints(states, probes=PROBES):
    lines = ["op"]
    for s in states:
        for node in ("bias", "emit", "c1", "casc", "tank"):
            lines += [f"let op_{node}_{s} = v({probes[node].format(s=s)})", f"print op_{node}_{s}"]
    return lines


# 2. Transistors at that point

def transistor_deck(roles, op, env):
    lines = header("Model bench: Q1 and Q2 at the ramp's operating point", env)
    body = ["op"]
    groups = {"q1": (roles.q1, "c1", "bias", "emit"), "q2": (roles.q2, "tank", "casc", "c1")}
    for s, frequency in STATES.items():
        for group, (devices, collector, base, emitter) in groups.items():
            tag = f"{group}_{s}"
            for port in ("a", "b"):
                lines += [f"Vb_{tag}_{port} b_{tag}_{port} e_{tag}_{port} "
                          f"dc {op[s][base] - op[s][emitter]:.6f} ac {1 if port == 'a' else 0}",
                          f"Vc_{tag}_{port} c_{tag}_{port} e_{tag}_{port} "
                          f"dc {op[s][collector] - op[s][emitter]:.6f} ac {1 if port == 'b' else 0}",
                          f"Ve_{tag}_{port} e_{tag}_{port} 0 dc {op[s][emitter]:.6f}"]
                for k, device in enumerate(devices):
                    name = f"XQ{tag}_{k}_{port}"
                    lines.append(device.line([f"c_{tag}_{port}", f"b_{tag}_{port}",
                                              f"e_{tag}_{port}", "0"], name=name))
            for k in range(len(devices)):
                device = f"q.xq{tag}_{k}_a.qnpn13g2"
                model = f"xq{tag}_{k}_a:npn13g2_nx_vbic"
                for name in ("gm", "gpi", "go", "gx", "ic", "ib", *DEVICE_CAPACITANCES):
                    body += [f"let {tag}_{k}_{name} = @{device}[{name}]", f"print {tag}_{k}_{name}"]
                for name in ("re", "rcx", "rbx", "tf", "cbco", "tnom", *EXPONENTS.values()):
                    body += [f"let {tag}_{k}_{name} = @{model}[{name}]", f"print {tag}_{k}_{name}"]
                body += [f"let {tag}_{k}_rsub = @r.xq{tag}_{k}_a.rsub[resistance]",
                         f"print {tag}_{k}_rsub",
                         f"let {tag}_{k}_heating = v(xq{tag}_{k}_a.t)", f"print {tag}_{k}_heating"]
    return lines, body, groups


def temperature_law(nominal, exponent, kelvin, nominal_celsius):
    """A VBIC resistance at the device temperature: R (T / TNOM)^X."""
    return nominal * (kelvin / (nominal_celsius + KELVIN)) ** exponent


def device_resistances(figures, tag, k, ambient_celsius):
    """RE, RCX and RBX of one device at its own temperature, the ambient plus its self-heating.

    ngspice gives the card's values at TNOM; its VBIC scales them with the card's exponents at
    the temperature of the thermal node.
    """
    kelvin = ambient_celsius + KELVIN + figure(figures, f"{tag}_{k}_heating", "transistors")
    nominal_celsius = figure(figures, f"{tag}_{k}_tnom", "transistors")
    return {name: temperature_law(figure(figures, f"{tag}_{k}_{name}", "transistors"),
                                  figure(figures, f"{tag}_{k}_{exponent}", "transistors"),
                                  kelvin, nominal_celsius)
            for name, exponent in EXPONENTS.items()}


def output_capacitance(figures, tag, count):
    """Base-collector and collector-substrate capacitance of the devices at their operating point."""
    return sum(figure(figures, f"{tag}_{k}_{name}", "transistors")
               for k in range(count) for name in ("cbco", *DEVICE_CAPACITANCES[2:]))


def transistors(folder, roles, op, env):
    lines, body, groups = transistor_deck(roles, op, env)
    for s, frequency in STATES.items():
        body += [f"ac lin 1 {frequency:.6e} {frequency:.6e}"]
        for group in groups:
            tag = f"{group}_{s}"
            for label, source in (("11", f"vb_{tag}_a"), ("21", f"vc_{tag}_a"),
                                  ("12", f"vb_{tag}_b"), ("22", f"vc_{tag}_b")):
                body += [f"let y{label}_{tag}_re = real(-i({source}))", f"print y{label}_{tag}_re",
                         f"let y{label}_{tag}_im = imag(-i({source}))", f"print y{label}_{tag}_im"]
    figures = run(folder, "transistors", "\n".join(lines + control("transistors", body)))

    ambient = float(env["SIGNOFF_TEMP"])
    result = {}
    for s, frequency in STATES.items():
        result[s] = {}
        for group, (devices, *_) in groups.items():
            tag = f"{group}_{s}"
            count = len(devices)

            def total(name):
                return sum(figure(figures, f"{tag}_{k}_{name}", "transistors") for k in range(count))

            resistances = [device_resistances(figures, tag, k, ambient) for k in range(count)]

            def each(name):
                return 1 / sum(1 / device[name] for device in resistances)

            fixed = {"gm": total("gm"), "gpi": total("gpi"), "go": total("go"),
                     "ic": total("ic"), "ib": total("ib"), "re": each("re"), "rc": each("rcx"),
                     "rsub": 1 / sum(1 / figure(figures, f"{tag}_{k}_rsub", "transistors")
                                     for k in range(count)),
                     "rb": base_resistance(figures, tag, resistances),
                     "tf": figure(figures, f"{tag}_0_tf", "transistors")}
            measured = np.array([[complex(figure(figures, f"y{a}{b}_{tag}_re", "transistors"),
                                          figure(figures, f"y{a}{b}_{tag}_im", "transistors"))
                                  for b in "12"] for a in "12"])
            # The hybrid-pi puts all of Cmu at the inner base, so a fit of the common-emitter
            # Y22 takes Q2's output capacitance far too small for the cascode, where Q2's
            # emitter is fed from Q1's collector.
            output = output_capacitance(figures, tag, count) if group == "q2" else None
            result[s][group] = fit_hybrid_pi(fixed, measured, frequency, output)
            result[s][group]["c_out"] = output_capacitance(figures, tag, count)
            result[s][group]["heating"] = max(figure(figures, f"{tag}_{k}_heating", "transistors")
                                              for k in range(count))
    return result


def base_resistance(figures, tag, resistances):
    """Extrinsic base resistance plus the intrinsic one at its operating point (1/gx), in parallel."""
    conductance = 0.0
    for k, device in enumerate(resistances):
        conductance += 1 / (device["rbx"] + 1 / figure(figures, f"{tag}_{k}_gx", "transistors"))
    return 1 / conductance


def hybrid_pi_y(transistor, frequency):
    """Two-port admittance (base, collector; emitter common) of the hybrid-pi."""
    network = Network(("b", "c", "bi", "ei", "ci"))
    lna.hybrid_pi(network, transistor, "b", "c", GROUND, ("bi", "ei", "ci"),
                  2 * math.pi * frequency)
    impedance = np.array([[network.transfer(GROUND, port, out) for port in ("b", "c")]
                          for out in ("b", "c")])
    return np.linalg.inv(impedance)


def fit_hybrid_pi(fixed, measured, frequency, output=None, iterations=50):
    """Cpi, Cmu and Ccs that give the simulated Im Y11, Im Y12 and Im Y22.

    Ccs closes the output admittance. It may come out slightly negative, because the device
    splits its base-collector capacitance between the inner and outer base and the hybrid-pi
    puts all of it at the inner base. Given the output capacitance, Cpi and Cmu are fitted to
    Im Y11 and Im Y12 alone, which Ccs does not touch with the collector held, and Ccs is the
    rest of the output capacitance.
    """
    omega = 2 * math.pi * frequency
    names = ("cpi", "cmu", "ccs")
    target = np.array([measured[0, 0].imag, measured[0, 1].imag, measured[1, 1].imag])
    used = 3 if output is None else 2

    def complete(values):
        values = list(values)
        if output is not None:
            values.append(output - values[1])
        return dict(fixed, **dict(zip(names, values)))

    def residual(values):
        y = hybrid_pi_y(complete(values), frequency)
        found = np.array([y[0, 0].imag, y[0, 1].imag, y[1, 1].imag])
        return ((found - target) / np.abs(target))[:used]

    values = np.array([measured[0, 0].imag / omega, -measured[0, 1].imag / omega,
                       0.1 * measured[1, 1].imag / omega])[:used]
    error = residual(values)
    for _ in range(iterations):
        if np.max(np.abs(error)) < 1e-9:
            break
        jacobian = np.empty((used, used))
        for k in range(used):
            step = np.zeros(used)
            step[k] = 1e-6 * abs(values[k])
            jacobian[:, k] = (residual(values + step) - error) / step[k]
        try:
            values = values + np.linalg.solve(jacobian, -error)
        except np.linalg.LinAlgError:
            raise BenchError("hybrid-pi fit: singular Jacobian") from None
        if np.any(values[:2] <= 0):
            raise BenchError(f"hybrid-pi fit went to a negative capacitance: {values}")
        error = residual(values)
    if np.max(np.abs(error)) > 1e-6:
        raise BenchError(f"hybrid-pi fit missed the simulated Y by {np.max(np.abs(error)):.2%}")
    transistor = complete(values)
    if output is not None and transistor["ccs"] < 0:
        raise BenchError(f"output capacitance {output * 1e15:.2f} fF is below the fitted Cmu "
                         f"{transistor['cmu'] * 1e15:.2f} fF")
    y = hybrid_pi_y(transistor, frequency)
    transistor["y21_error"] = abs(y[1, 0] / measured[1, 0] - 1)
    transistor["y11_real_error"] = abs(y[0, 0].real / measured[0, 0].real - 1)
    return transistor


# 3. Passives of the signal path, the bank and the supply network

def two_port(name, devices, net, dc="0"):
    """Two copies of the devices, driven at port 1 in copy a and at port 2 in copy b.

    net(copy, name) gives the deck's net for each device net: port1 and port2 become the
    driven nodes of the copy.
    """
    lines = []
    for port in ("a", "b"):
        lines += [f"V{name}_{port}1 {name}_{port}1 0 dc {dc} ac {1 if port == 'a' else 0}",
                  f"V{name}_{port}2 {name}_{port}2 0 dc {dc} ac {1 if port == 'b' else 0}"]

        def mapped(n, port=port):
            found = net(port, n)
            return {"port1": f"{name}_{port}1", "port2": f"{name}_{port}2"}.get(found, found)

        for k, device in enumerate(devices):
            lines.append(device.line([mapped(n) for n in device.nets], name=f"X{name}{port}{k}"))
    body = []
    for label, source in (("11", f"v{name}_a1"), ("21", f"v{name}_a2"), ("12", f"v{name}_b1"),
                          ("22", f"v{name}_b2")):
        body += [f"let {name}{label}_re = real(-i({source}))", f"print {name}{label}_re",
                 f"let {name}{label}_im = imag(-i({source}))", f"print {name}{label}_im"]
    return lines, body


def bank_nodes(roles):
    """Nodes of the bank in the model: TANK, VTANK, VDD if the bank reaches it, and the bank's
    own nets."""
    _, _, wiring = roles.wiring()
    reached = {net for device in roles.bank + wiring for net in device.nets}
    outer = ["tank", "vtank"] + (["vdd"] if "vdd" in reached else [])
    return outer, list(roles.bank_inner)


def bank_deck(roles, levels):
    """One copy of the bank for each of its nodes, with that node driven.

    The outer nodes are held by voltage sources at their operating point. The bank's own nets
    are driven by currents, so that they keep the operating point the bank gives them; each
    copy then gives a column of the hybrid matrix, the currents into the outer nodes and the
    voltages of the inner ones.
    """
    outer, inner = bank_nodes(roles)
    gates = set(roles.switch_gates())
    _, _, wiring = roles.wiring()
    lines, body = [], []
    for k, driven in enumerate(outer + inner):
        copy = f"bank{k}"

        def net(name, copy=copy):
            if name in gates:
                return "gate"
            if name in GROUND_NETS:
                return "0"
            return f"{copy}_{name}"

        for node in outer:
            lines.append(f"V{copy}_{node} {copy}_{node} 0 dc {levels[node]} "
                         f"ac {1 if node == driven else 0}")
        for node in inner:
            lines.append(f"I{copy}_{node} 0 {copy}_{node} dc 0 ac {1 if node == driven else 0}")
        for j, device in enumerate(roles.bank):
            lines.append(device.line([net(n) for n in device.nets], name=f"X{copy}_{j}"))
        for j, device in enumerate(wiring):
            lines.append(f"C{copy}_{j} {net(device.nets[0])} {net(device.nets[1])} "
                         f"{device.parameters[0]}")
        measured = ([f"-i(v{copy}_{node})" for node in outer]
                    + [f"v({copy}_{node})" for node in inner])
        for m, quantity in enumerate(measured):
            body += [f"let {copy}_{m}_re = real({quantity})", f"print {copy}_{m}_re",
                     f"let {copy}_{m}_im = imag({quantity})", f"print {copy}_{m}_im"]
    return lines, body


def bank_admittance(hybrid, outer_count):
    """Nodal admittance matrix of the bank from its hybrid matrix."""
    n = outer_count
    if hybrid.shape[0] == n:
        return hybrid
    h_oo, h_oi, h_io, h_ii = hybrid[:n, :n], hybrid[:n, n:], hybrid[n:, :n], hybrid[n:, n:]
    try:
        inverse = np.linalg.inv(h_ii)
    except np.linalg.LinAlgError:
        raise BenchError("bank: the inner nets have a singular impedance matrix") from None
    return np.block([[h_oo - h_oi @ inverse @ h_io, h_oi @ inverse],
                     [-inverse @ h_io, inverse]])


def bank_branches(admittance, nodes, omega):
    """Conductance and capacitance of each branch of the bank: to ground and between nodes."""
    ground = {"g": {}, "c": {}}
    coupling = {"g": {}, "c": {}}
    for i, a in enumerate(nodes):
        total = admittance[i].sum()
        ground["g"][a] = float(total.real)
        ground["c"][a] = float(total.imag / omega)
        for j in range(i + 1, len(nodes)):
            forward, backward = admittance[i, j], admittance[j, i]
            scale = max(abs(admittance[i, i]), abs(admittance[j, j]))
            if abs(forward - backward) > RECIPROCITY * scale:
                raise BenchError(f"bank: the admittance between {a} and {nodes[j]} is not "
                                 f"reciprocal ({forward:.4g} and {backward:.4g} S)")
            branch = -(forward + backward) / 2
            key = "|".join(sorted((a, nodes[j])))
            coupling["g"][key] = float(branch.real)
            coupling["c"][key] = float(branch.imag / omega)
    return {"ground": ground, "coupling": coupling}


def passive_deck(roles, env, frequency, gate, levels):
    lines = header(f"Model bench: passives at {frequency / 1e9:g} GHz", env)
    lines += [f"Vgate gate 0 dc {gate}", "Vvdd vdd 0 dc {vdd}"]
    body = []
    one_port = {"cin": roles.cin, "cex": roles.cex, "cs": roles.cs, "r_stop": roles.r_stop,
                "feed": roles.bias_feed, "decoupling": roles.decoupling}
    for name, devices in one_port.items():
        lines.append(f"V{name} {name}_a 0 dc 0 ac 1")
        for k, device in enumerate(devices):
            near, far = device.nets[:2]
            keep = {"cin": "in", "cex": "bias", "cs": "tank", "r_stop": "casc", "feed": "bias",
                    "decoupling": "vtank"}[name]
            a, b = (f"{name}_a", "0") if near == keep else ("0", f"{name}_a")
            lines.append(device.line([a, b, *(["0"] * (len(device.nets) - 2))],
                                     name=f"X{name}{k}"))
        body += [f"let {name}_re = real(-i(v{name}))", f"print {name}_re",
                 f"let {name}_im = imag(-i(v{name}))", f"print {name}_im"]

    # rail filter: its series resistor and the gate capacitance behind it, biased at the supply
    lines.append("Vrail rail_a 0 dc {vdd} ac 1")
    for k, device in enumerate(roles.rail_feed + roles.rail_shunt):
        nets = ["rail_a" if n == "vdd" else "rail_b" if n in roles.rail_nets else "0"
                for n in device.nets]
        lines.append(device.line(nets, name=f"Xrail{k}"))
    body += ["let rail_re = real(-i(vrail))", "print rail_re",
             "let rail_im = imag(-i(vrail))", "print rail_im"]

    # feedback resistor and tank feed as two-ports
    for name, devices, ends, dc in (("rfb", roles.rfb, ("out", "in"), "0"),
                                    ("tank_feed", roles.tank_feed, ("vdd", "vtank"), "{vdd}")):
        def net(port, n, ends=ends):
            return "port1" if n == ends[0] else "port2" if n == ends[1] else "0"

        extra, prints = two_port(name, devices, net, dc)
        lines += extra
        body += prints

    # the bank with its extracted wiring, every net of it a node, switch gates held
    extra, prints = bank_deck(roles, levels)
    return lines + extra, [f"ac lin 1 {frequency:.6e} {frequency:.6e}", *body, *prints]


def series_capacitor(admittance, omega, name):
    """C and its series R from one admittance."""
    impedance = 1 / admittance
    if impedance.imag >= 0:
        raise BenchError(f"{name} is not capacitive: {impedance:.4g} ohm")
    return {"c": -1 / (omega * impedance.imag), "r": max(impedance.real, 1e-3)}


def passives(folder, roles, env, op):
    result = {}
    outer, inner = bank_nodes(roles)
    for s, frequency in STATES.items():
        gate = "{vdd}" if s == "low" else "0"
        levels = {"tank": f"{op[s]['tank']:.6f}", "vtank": f"{op[s]['vtank']:.6f}",
                  "vdd": "{vdd}"}
        lines, body = passive_deck(roles, env, frequency, gate, levels)
        name = f"passives_{s}"
        figures = run(folder, name, "\n".join(lines + control(name, body)))

        def y(label):
            return complex(figure(figures, f"{label}_re", name), figure(figures, f"{label}_im", name))

        omega = 2 * math.pi * frequency
        element = {}
        for cap in ("cin", "cex", "cs", "decoupling", "rail"):
            element[cap] = series_capacitor(y(cap), omega, cap)
        element["r_stop"] = (1 / y("r_stop")).real
        feed = y("feed")
        element["feed_rf"] = {"g": feed.real, "c": feed.imag / omega}
        y11, y21, y12, y22 = y("rfb11"), y("rfb21"), y("rfb12"), y("rfb22")
        series = -y12
        element["rfb"] = {"r": 1 / series.real, "c_parallel": series.imag / omega,
                          "c_out": (y11 + y12).imag / omega, "c_in": (y22 + y21).imag / omega}
        y11, y21, y12, y22 = (y(f"tank_feed{label}") for label in ("11", "21", "12", "22"))
        series = -y12
        element["tank_feed"] = {"r": 1 / series.real, "c_parallel": series.imag / omega,
                                "c_vdd": (y11 + y12).imag / omega,
                                "c_vtank": (y22 + y21).imag / omega}
        nodes = outer + inner
        hybrid = np.array([[y(f"bank{k}_{m}") for k in range(len(nodes))]
                           for m in range(len(nodes))])
        element["bank"] = bank_branches(bank_admittance(hybrid, len(outer)), nodes, omega)
        result[s] = element
    return result


# 4. Bias feed at the tone spacing, by a current into BIAS brought out as a port

def probe_netlists(folder, env, top_text):
    core = Path(env["SIGNOFF_NETLIST"]).read_text()
    pattern = re.compile(r"^(\.subckt\s+lna_core\s+[^\n]*)$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(core)) != 1:
        raise BenchError("the core netlist has no single .subckt lna_core line")
    core = pattern.sub(lambda m: m.group(1) + " bias", core)
    # a copy with the port added
    (folder / "core_with_bias_port.spice").write_text(core)

    top = re.sub(r"^\.subckt\s+lna\b", ".subckt lna_bias_port", top_text, count=1,
                 flags=re.MULTILINE | re.IGNORECASE)
    top, count = re.subn(r"^(\.subckt\s+lna_bias_port\s+RFIN\s+RFOUT\s+BAND\s+VDD\s+VSS)",
                         r"\1 BIASPORT", top, flags=re.MULTILINE | re.IGNORECASE)
    top, count_core = re.subn(r"^(Xcore\s+IN\s+EMIT\s+TANK\s+RFOUT\s+BAND\s+VDD\s+VSS\s+CGND\s+VTANK)"
                              r"\s+lna_core",
                              r"\1 BIASPORT lna_core", top, flags=re.MULTILINE | re.IGNORECASE)
    if count != 1 or count_core != 1:
        raise BenchError("lna.spice: the lna and Xcore lines are not as expected")
    (folder / "lna_bias_port.spice").write_text(top)


def bias_feed_at_spacing(folder, env, op, top_text):
    probe_netlists(folder, env, top_text)
    lines = ["Model bench: current into BIAS at the tone spacing, both band states",
             f".include {env['SIGNOFF_HEADER']}", f".include {folder / 'core_with_bias_port.spice'}",
             f".include {folder / 'lna_bias_port.spice'}", ""]
    lines += [line.replace(f"pwl(0 0 {RAMP:g} {{vdd}})", "{vdd}")
              for line in supplies([(s, BAND[s]) for s in STATES])]
    for s in STATES:
        lines += [f"X{s} rfin_{s} rfout_{s} band_{s} vdd_{s} 0 bias_{s} lna_bias_port",
                  f"Rsource_{s} rfin_{s} 0 50", f"Rload_{s} rfout_{s} 0 50",
                  f"Iinject_{s} 0 bias_{s} dc 0 ac 1"]
    body = op_prints(STATES, dict(PROBES, bias="bias_{s}"))
    body += [f"ac lin 1 {SPACING:g} {SPACING:g}"]
    for s in STATES:
        body += [f"let zbias_{s}_re = real(v(bias_{s}))", f"print zbias_{s}_re",
                 f"let zbias_{s}_im = imag(v(bias_{s}))", f"print zbias_{s}_im"]
    figures = run(folder, "bias_feed", "\n".join(lines + control("bias_feed", body)))
    check_operating_point(op, figures, "bias_feed", STATES)
    return {s: complex(figure(figures, f"zbias_{s}_re", "bias_feed"),
                       figure(figures, f"zbias_{s}_im", "bias_feed")) for s in STATES}


def deembed_bias_feed(params, state_name, measured):
    """Admittance of the bias feed alone: the total at BIAS less the model's other branches."""
    network = lna.build(params, state_name, SPACING, DECK_LEAD, feed=0j)
    rest = 1 / network.transfer(GROUND, "bias", "bias")
    return 1 / measured - rest


# 5. Supply ripple to BIAS, CASC and TANK

def supply_transfers(folder, env, op):
    lines = header("Model bench: supply ripple to the bias nodes, band low", env)
    lines += [f".include {ROOT / 'lna' / 'lna.spice'}", "",
              "Vsupply supply 0 dc {vdd} ac 1", f"Rlead supply lead {DECK_LEAD['r']:g}",
              f"Llead lead pin {DECK_LEAD['l']:g}",
              "Vband band_drive 0 0", "Rband band_drive band 1k",
              "Xlow rfin rfout band pin 0 lna", "Rsource rfin 0 50", "Rload rfout 0 50"]
    body = op_prints(["low"])
    body += ["ac dec 2 1e6 1e8", "set wr_singlescale", "set wr_vecnames"]
    for node in ("bias", "casc", "tank"):
        body += [f"let h_{node} = v({PROBES[node].format(s='low')}) / v(pin)"]
    body += ["wrdata supply.txt h_bias h_casc h_tank"]
    figures = run(folder, "supply", "\n".join(lines + control("supply", body)))
    check_operating_point(op, figures, "supply", ["low"])
    try:
        data = read(folder / "supply.txt", ("h_bias", "h_casc", "h_tank"), scale="frequency")
    except MeasureError as error:
        raise BenchError(f"supply: {error}") from None
    result = []
    for k, frequency in enumerate(data["frequency"]):
        result.append({"frequency_hz": float(frequency),
                       "transfer": {node: [float(np.real(data[f"h_{node}"][k])),
                                           float(np.imag(data[f"h_{node}"][k]))]
                                    for node in ("bias", "casc", "tank")}})
    if len(result) < 3:
        raise BenchError("supply: fewer than three tones")
    return result


# 6. Transistor S21 of the same netlist, both band states at every supply lead

def copies():
    """(copy, band state, lead index) of the S21 deck."""
    return [(f"{s}{k}", s, k) for s in STATES for k in range(len(SUPPLY_LEADS))]


def sweep_frequencies():
    return np.linspace(PEAK_SPAN[0], PEAK_SPAN[1], SWEEP_POINTS)


def transistor_s21_deck(env):
    """Every copy driven by 1 V behind 50 ohm into 50 ohm, so S21 = 2 V(out) in one AC run."""
    lines = header("Model bench: transistor S21, both band states at each supply lead", env)
    lines += [f".include {ROOT / 'lna' / 'lna.spice'}", ""]
    for name, s, k in copies():
        lines += [line.replace(f"pwl(0 0 {RAMP:g} {{vdd}})", "{vdd}")
                  for line in supplies([(name, BAND[s])], SUPPLY_LEADS[k])]
        lines += [f"X{name} rfin_{name} rfout_{name} band_{name} vdd_{name} 0 lna",
                  f"Vsource_{name} emf_{name} 0 dc 0 ac 1",
                  f"Rsource_{name} emf_{name} rfin_{name} 50",
                  f"Rload_{name} rfout_{name} 0 50"]
    names = [name for name, _, _ in copies()]
    body = op_prints(names)
    body += [f"ac lin {SWEEP_POINTS} {PEAK_SPAN[0]:.6e} {PEAK_SPAN[1]:.6e}",
             "set wr_singlescale", "set wr_vecnames"]
    body += [f"let s21_{name} = 2 * v(rfout_{name})" for name in names]
    body += ["wrdata s21.txt " + " ".join(f"s21_{name}" for name in names)]
    return lines, body


def transistor_s21(folder, env, op):
    lines, body = transistor_s21_deck(env)
    figures = run(folder, "sparam", "\n".join(lines + control("sparam", body)))
    check_operating_point({name: op[s] for name, s, _ in copies()}, figures, "sparam",
                          [name for name, _, _ in copies()])
    names = [f"s21_{name}" for name, _, _ in copies()]
    try:
        data = read(folder / "s21.txt", names, scale="frequency")
    except MeasureError as error:
        raise BenchError(f"sparam: {error}") from None
    frequency = data["frequency"]
    if frequency.size != SWEEP_POINTS or np.max(np.abs(frequency - sweep_frequencies())) > 1.0:
        raise BenchError(f"sparam: the sweep is not {SWEEP_POINTS} points from "
                         f"{PEAK_SPAN[0] / 1e9:g} to {PEAK_SPAN[1] / 1e9:g} GHz")
    result = {s: [None] * len(SUPPLY_LEADS) for s in STATES}
    for name, s, k in copies():
        if not np.iscomplexobj(data[f"s21_{name}"]):
            raise BenchError(f"sparam: s21_{name} is real, expected real and imaginary columns")
        result[s][k] = data[f"s21_{name}"]
    return frequency, result


# 7. The model against the transistors at each lead

def centre_index(frequency, centre):
    index = int(np.argmin(np.abs(frequency - centre)))
    if abs(frequency[index] - centre) > 1.0:
        raise BenchError(f"the sweep has no point at {centre / 1e9:g} GHz")
    return index


def peak(frequency, s21, label):
    try:
        return peak_frequency(frequency, s21, label)
    except MeasureError as error:
        raise BenchError(str(error)) from None


def compare(params, frequency, transistor, k):
    """Model and transistor figures of both band states at supply lead k."""
    lead = params["supply_leads"][k]
    model = lna.lead_figures(params, lead)
    row = {"lead": lead}
    for s in STATES:
        tag = TAGS[s]
        swept = lna.s21_sweep(params, s, lead, frequency)
        measured = transistor[s][k]
        index = centre_index(frequency, STATES[s])
        model_peak = peak(frequency, swept, f"model S21, band {s}, lead {lead['l'] * 1e9:g} nH")
        transistor_peak = peak(frequency, measured,
                               f"transistor S21, band {s}, lead {lead['l'] * 1e9:g} nH")
        row.update({
            f"model_gain_{tag}_db": model[f"gain_{tag}_db"],
            f"transistor_s21_{tag}_db": 20 * math.log10(abs(measured[index])),
            f"model_peak_{s}_hz": model_peak,
            f"transistor_peak_{s}_hz": transistor_peak,
            f"iip3_{tag}_dbm": model[f"iip3_{tag}_dbm"],
            f"nf_{tag}_db": model[f"nf_{tag}_db"],
        })
        row[f"gain_err_{tag}_db"] = abs(row[f"model_gain_{tag}_db"]
                                        - row[f"transistor_s21_{tag}_db"])
        row[f"peak_err_{s}_pct"] = 100 * abs(model_peak / transistor_peak - 1)
    return row


# the figure of each name that the worst lead gives
WORST = {"iip3_3p5_dbm": min, "iip3_3p7_dbm": min, "gain_err_3p5_db": max,
         "gain_err_3p7_db": max, "peak_err_low_pct": max, "peak_err_high_pct": max,
         "nf_3p5_db": max, "nf_3p7_db": max}


def worst_over_leads(rows):
    if not rows:
        raise BenchError("no supply lead was compared")
    return {name: pick(row[name] for row in rows) for name, pick in WORST.items()}


def reported(params, rows):
    """The bench's figures: the worst over the leads and the lowest supply rejection."""
    figures = worst_over_leads(rows)
    figures["supply_rejection_db"] = min(lna.supply_rejection(params).values())
    return figures


def lead_lines(row):
    lead = row["lead"]
    lines = []
    for s in STATES:
        tag = TAGS[s]
        lines.append(
            f"lead {lead['l'] * 1e9:g} nH and {lead['r']:g} ohm, band {s}: gain model "
            f"{row[f'model_gain_{tag}_db']:.3f} dB, transistor {row[f'transistor_s21_{tag}_db']:.3f} dB "
            f"(off by {row[f'gain_err_{tag}_db']:.3f} dB); S21 peak model "
            f"{row[f'model_peak_{s}_hz'] / 1e9:.4f} GHz, transistor "
            f"{row[f'transistor_peak_{s}_hz'] / 1e9:.4f} GHz (off by {row[f'peak_err_{s}_pct']:.3f} %); "
            f"IIP3 {row[f'iip3_{tag}_dbm']:.2f} dBm; NF {row[f'nf_{tag}_db']:.3f} dB")
    return lines


# Whole bench

def check_currents(op, devices):
    for s in STATES:
        emitter = devices[s]["q1"]["ic"] + devices[s]["q1"]["ib"]
        if abs(emitter / op[s]["ie"] - 1) > CURRENT_TOLERANCE:
            raise BenchError(f"Q1 at the ramp's voltages carries {emitter * 1e3:.3f} mA, "
                             f"the emitter coil {op[s]['ie'] * 1e3:.3f} mA (band {s})")
        if abs(devices[s]["q2"]["ic"] / op[s]["ic2"] - 1) > CURRENT_TOLERANCE:
            raise BenchError(f"Q2 at the ramp's voltages carries {devices[s]['q2']['ic'] * 1e3:.3f} "
                             f"mA, the tank coil {op[s]['ic2'] * 1e3:.3f} mA (band {s})")


def extract(folder, env):
    try:
        ports, devices = flatten(Path(env["SIGNOFF_NETLIST"]).read_text(), "lna_core")
        roles = Roles(devices)
    except NetlistError as error:
        raise BenchError(f"{env['SIGNOFF_NETLIST']}: {error}") from None
    top_text, coils, emitter_return, cascode_return = product_top()

    op = operating_point(folder, env)
    devices = transistors(folder, roles, op, env)
    check_currents(op, devices)
    elements = passives(folder, roles, env, op)
    ground, coupling, _ = roles.wiring()

    params = {
        "temperature_c": float(env["SIGNOFF_TEMP"]),
        "source_resistance": 50.0,
        "load_resistance": 50.0,
        "emitter_return": emitter_return,
        "cascode_base_return": cascode_return,
        "frequency_hz": dict(STATES),
        "coils": coils,
        "supply_leads": [dict(lead) for lead in SUPPLY_LEADS],
        "states": {},
    }
    for s in STATES:
        element = elements[s]
        params["states"][s] = {
            "q1": {k: v for k, v in devices[s]["q1"].items() if k in parameters.TRANSISTOR},
            "q2": {k: v for k, v in devices[s]["q2"].items() if k in parameters.TRANSISTOR},
            "cin": element["cin"], "cex": element["cex"], "cs": element["cs"],
            "rfb": element["rfb"], "r_stop": element["r_stop"], "bank": element["bank"],
            "decoupling": element["decoupling"], "tank_feed": element["tank_feed"],
            "rail": element["rail"],
            "bias_feed": {"spacing_hz": SPACING, "spacing_admittance": [0.0, 0.0],
                          "rf": element["feed_rf"]},
            "wiring": {"ground": ground, "coupling": coupling},
        }
    measured = bias_feed_at_spacing(folder, env, op, top_text)
    for s in STATES:
        admittance = deembed_bias_feed(params, s, measured[s])
        params["states"][s]["bias_feed"]["spacing_admittance"] = [admittance.real, admittance.imag]

    params["supply"] = {"vdd": op["low"]["pin"], "emitter_current": op["low"]["ie"],
                        "lead": dict(DECK_LEAD), "tones": supply_transfers(folder, env, op)}
    frequency, s21 = transistor_s21(folder, env, op)
    return params, (frequency, s21), devices


def device_line(s, name, transistor):
    return (f"band {s}: {name.upper()} gm {transistor['gm'] * 1e3:.1f} mS, rb {transistor['rb']:.2f} "
            f"ohm, re {transistor['re']:.3f} ohm, rc {transistor['rc']:.3f} ohm, Cpi "
            f"{transistor['cpi'] * 1e15:.0f} fF, Cmu {transistor['cmu'] * 1e15:.1f} fF, Ccs "
            f"{transistor['ccs'] * 1e15:.1f} fF, output capacitance at the operating point "
            f"{transistor['c_out'] * 1e15:.1f} fF, beta {transistor['gm'] / transistor['gpi']:.0f}, "
            f"Ic {transistor['ic'] * 1e3:.3f} mA, self-heating up to {transistor['heating']:.1f} K, "
            f"hybrid-pi Y21 off by {transistor['y21_error']:.2%}, Re Y11 by "
            f"{transistor['y11_real_error']:.2%}")


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        shutil.copy(Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        params, (frequency, s21), devices = extract(folder, env)
        path = folder / "model_parameters.json"
        parameters.save(params, path)
        params = parameters.load(path)
        rows = [compare(params, frequency, s21, k) for k in range(len(params["supply_leads"]))]
        figures = reported(params, rows)
    except (BenchError, parameters.ParameterError, NetworkError, OSError, ValueError) as error:
        sys.stderr.write(f"model bench: {error}\n")
        print(f"model bench failed: {error}")
        return 1

    for s in STATES:
        for name in ("q1", "q2"):
            print(device_line(s, name, devices[s][name]))
    for row in rows:
        for line in lead_lines(row):
            print(line)
    for name, number in figures.items():
        print(f"{name} = {number:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
