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
from .network import GROUND, Network
from .netlist import NetlistError, Roles, flatten, value
from measure import MeasureError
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
# supply lead of the sparam and noise benches
SUPPLY_LEAD = {"r": 0.5, "l": 1e-9}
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
        match = re.search(rf"^X{name}\s+\S+\s+\S+\s+coil\s+l=(\S+)\s+srf=(\S+)", text,
                          re.MULTILINE | re.IGNORECASE)
        if not match:
            raise BenchError(f"lna.spice: no coil X{name}")
        inductance, resonance = value(match.group(1)), value(match.group(2))
        coils[name] = {"l": inductance,
                       "r": 2 * math.pi * COIL_Q_FREQUENCY * inductance / COIL_Q,
                       "c": 1 / ((2 * math.pi * resonance) ** 2 * inductance)}
    emitter = re.search(r"^\.subckt\s+lna\b.*emitter_return=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    cascode = re.search(r"^Lq2_base\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not emitter or not cascode:
        raise BenchError("lna.spice: no emitter return or cascode base return")
    return text, coils, value(emitter.group(1)), value(cascode.group(1))


def supplies(copies):
    lines = []
    for name, band in copies:
        lines += [f"Vsupply_{name} supply_{name} 0 pwl(0 0 {RAMP:g} {{vdd}})",
                  f"Rlead_{name} supply_{name} lead_{name} {SUPPLY_LEAD['r']:g}",
                  f"Llead_{name} lead_{name} vdd_{name} {SUPPLY_LEAD['l']:g}",
                  f"Vband_{name} band_drive_{name} 0 {band}",
                  f"Rband_{name} band_drive_{name} band_{name} 1k"]
    return lines


BAND = {"low": "0", "high": f"pwl(0 0 {RAMP:g} {{vdd}})"}
PROBES = {"bias": "x{s}.xcore.bias", "emit": "x{s}.emit", "c1": "x{s}.xcore.c1",
          "casc": "x{s}.xcore.casc", "tank": "x{s}.tank", "in": "x{s}.in"}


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
                for name in ("gm", "gpi", "go", "gx", "ic", "ib"):
                    body += [f"let {tag}_{k}_{name} = @{device}[{name}]", f"print {tag}_{k}_{name}"]
                for name in ("re", "rcx", "rbx", "tf"):
                    body += [f"let {tag}_{k}_{name} = @{model}[{name}]", f"print {tag}_{k}_{name}"]
                body += [f"let {tag}_{k}_rsub = @r.xq{tag}_{k}_a.rsub[resistance]",
                         f"print {tag}_{k}_rsub"]
    return lines, body, groups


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

    result = {}
    for s, frequency in STATES.items():
        result[s] = {}
        for group, (devices, *_) in groups.items():
            tag = f"{group}_{s}"
            count = len(devices)

            def total(name):
                return sum(figure(figures, f"{tag}_{k}_{name}", "transistors") for k in range(count))

            def each(name):
                values = [figure(figures, f"{tag}_{k}_{name}", "transistors") for k in range(count)]
                return 1 / sum(1 / v for v in values)

            fixed = {"gm": total("gm"), "gpi": total("gpi"), "go": total("go"),
                     "ic": total("ic"), "ib": total("ib"), "re": each("re"), "rc": each("rcx"),
                     "rsub": each("rsub"), "rb": base_resistance(figures, tag, count),
                     "tf": figure(figures, f"{tag}_0_tf", "transistors")}
            measured = np.array([[complex(figure(figures, f"y{a}{b}_{tag}_re", "transistors"),
                                          figure(figures, f"y{a}{b}_{tag}_im", "transistors"))
                                  for b in "12"] for a in "12"])
            result[s][group] = fit_hybrid_pi(fixed, measured, frequency)
    return result


def base_resistance(figures, tag, count):
    """Extrinsic base resistance plus the intrinsic one at its operating point (1/gx), in parallel."""
    conductance = 0.0
    for k in range(count):
        conductance += 1 / (figure(figures, f"{tag}_{k}_rbx", "transistors")
                            + 1 / figure(figures, f"{tag}_{k}_gx", "transistors"))
    return 1 / conductance


def hybrid_pi_y(transistor, frequency):
    """Two-port admittance (base, collector; emitter common) of the hybrid-pi."""
    network = Network(("b", "c", "bi", "ei", "ci"))
    lna.hybrid_pi(network, transistor, "b", "c", GROUND, ("bi", "ei", "ci"),
                  2 * math.pi * frequency)
    impedance = np.array([[network.transfer(GROUND, port, out) for port in ("b", "c")]
                          for out in ("b", "c")])
    return np.linalg.inv(impedance)


def fit_hybrid_pi(fixed, measured, frequency, iterations=50):
    """Cpi, Cmu and Ccs that give the simulated Im Y11, Im Y12 and Im Y22.

    Ccs closes the output admittance. It may come out slightly negative, because the device
    splits its base-collector capacitance between the inner and outer base and the hybrid-pi
    puts all of it at the inner base.
    """
    omega = 2 * math.pi * frequency
    names = ("cpi", "cmu", "ccs")
    target = np.array([measured[0, 0].imag, measured[0, 1].imag, measured[1, 1].imag])

    def residual(values):
        transistor = dict(fixed, **dict(zip(names, values)))
        y = hybrid_pi_y(transistor, frequency)
        return (np.array([y[0, 0].imag, y[0, 1].imag, y[1, 1].imag]) - target) / np.abs(target)

    values = np.array([measured[0, 0].imag / omega, -measured[0, 1].imag / omega,
                       0.1 * measured[1, 1].imag / omega])
    error = residual(values)
    for _ in range(iterations):
        if np.max(np.abs(error)) < 1e-9:
            break
        jacobian = np.empty((3, 3))
        for k in range(3):
            step = np.zeros(3)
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
    transistor = dict(fixed, **dict(zip(names, values)))
    y = hybrid_pi_y(transistor, frequency)
    transistor["y21_error"] = abs(y[1, 0] / measured[1, 0] - 1)
    transistor["y11_real_error"] = abs(y[0, 0].real / measured[0, 0].real - 1)
    return transistor


# 3. Passives of the signal path and the bank

def passive_deck(roles, env, frequency, gate):
    lines = header(f"Model bench: passives at {frequency / 1e9:g} GHz", env)
    lines += [f"Vgate gate 0 dc {gate}", "Vvdd vdd 0 dc {vdd}"]
    body = []
    one_port = {"cin": roles.cin, "cex": roles.cex, "cs": roles.cs, "r_stop": roles.r_stop,
                "feed": roles.bias_feed, "decoupling": roles.decoupling + roles.rail_feed}
    for name, devices in one_port.items():
        lines.append(f"V{name} {name}_a 0 dc 0 ac 1")
        for k, device in enumerate(devices):
            near, far = device.nets[:2]
            keep = {"cin": "in", "cex": "bias", "cs": "tank", "r_stop": "casc", "feed": "bias",
                    "decoupling": "vdd"}[name]
            a, b = (f"{name}_a", "0") if near == keep else ("0", f"{name}_a")
            lines.append(device.line([a, b, *(["0"] * (len(device.nets) - 2))],
                                     name=f"X{name}{k}"))
        body += [f"let {name}_re = real(-i(v{name}))", f"print {name}_re",
                 f"let {name}_im = imag(-i(v{name}))", f"print {name}_im"]

    # feedback resistor as a two-port
    for port in ("a", "b"):
        lines += [f"Vrfb_{port}1 rfb_{port}1 0 dc 0 ac {1 if port == 'a' else 0}",
                  f"Vrfb_{port}2 rfb_{port}2 0 dc 0 ac {1 if port == 'b' else 0}"]
        for k, device in enumerate(roles.rfb):
            nets = [f"rfb_{port}1" if n == "out" else f"rfb_{port}2" if n == "in" else "0"
                    for n in device.nets]
            lines.append(device.line(nets, name=f"Xrfb{port}{k}"))
    for label, source in (("11", "vrfb_a1"), ("21", "vrfb_a2"), ("12", "vrfb_b1"), ("22", "vrfb_b2")):
        body += [f"let rfb{label}_re = real(-i({source}))", f"print rfb{label}_re",
                 f"let rfb{label}_im = imag(-i({source}))", f"print rfb{label}_im"]

    # the bank with its extracted wiring, switch gates and VDD held
    gates = set(roles.switch_gates())

    def bank_net(net):
        if net == "tank":
            return "bank_tank"
        if net in gates:
            return "gate"
        if net in ("vss", "0"):
            return "0"
        if net == "vdd":
            return "vdd"
        return f"bank_{net}"

    lines.append("Vbank bank_tank 0 dc {vdd} ac 1")
    for k, device in enumerate(roles.bank):
        lines.append(device.line([bank_net(n) for n in device.nets], name=f"Xbank{k}"))
    _, _, wiring = roles.wiring()
    for k, device in enumerate(wiring):
        lines.append(f"Cbank{k} {bank_net(device.nets[0])} {bank_net(device.nets[1])} "
                     f"{device.parameters[0]}")
    body += ["let bank_re = real(-i(vbank))", "print bank_re",
             "let bank_im = imag(-i(vbank))", "print bank_im"]
    return lines, [f"ac lin 1 {frequency:.6e} {frequency:.6e}", *body]


def passives(folder, roles, env):
    result = {}
    for s, frequency in STATES.items():
        gate = "{vdd}" if s == "low" else "0"
        lines, body = passive_deck(roles, env, frequency, gate)
        name = f"passives_{s}"
        figures = run(folder, name, "\n".join(lines + control(name, body)))

        def y(label):
            return complex(figure(figures, f"{label}_re", name), figure(figures, f"{label}_im", name))

        omega = 2 * math.pi * frequency
        element = {}
        for cap in ("cin", "cex", "cs"):
            impedance = 1 / y(cap)
            element[cap] = {"c": -1 / (omega * impedance.imag), "r": max(impedance.real, 1e-3)}
        element["r_stop"] = (1 / y("r_stop")).real
        feed = y("feed")
        element["feed_rf"] = {"g": feed.real, "c": feed.imag / omega}
        y11, y21, y12, y22 = y("rfb11"), y("rfb21"), y("rfb12"), y("rfb22")
        series = -y12
        element["rfb"] = {"r": 1 / series.real, "c_parallel": series.imag / omega,
                          "c_out": (y11 + y12).imag / omega, "c_in": (y22 + y21).imag / omega}
        for name in ("bank", "decoupling"):
            admittance = y(name)
            element[name] = {"g": admittance.real, "c": admittance.imag / omega}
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
    top, count_core = re.subn(r"^(Xcore\s+IN\s+EMIT\s+TANK\s+RFOUT\s+BAND\s+VDD\s+VSS\s+CGND)\s+lna_core",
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
    network = lna.build(params, state_name, SPACING, feed=0j)
    rest = 1 / network.transfer(GROUND, "bias", "bias")
    return 1 / measured - rest


# 5. Supply ripple to BIAS, CASC and TANK

def supply_transfers(folder, env, op):
    lines = header("Model bench: supply ripple to the bias nodes, band low", env)
    lines += [f".include {ROOT / 'lna' / 'lna.spice'}", "",
              "Vsupply supply 0 dc {vdd} ac 1", f"Rlead supply lead {SUPPLY_LEAD['r']:g}",
              f"Llead lead pin {SUPPLY_LEAD['l']:g}",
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


# 6. Transistor S21 of the same netlist

def transistor_s21(folder, env, op):
    lines = header("Model bench: transistor S21 at the band centres", env)
    lines += [f".include {ROOT / 'lna' / 'lna.spice'}", ""]
    lines += [line.replace(f"pwl(0 0 {RAMP:g} {{vdd}})", "{vdd}")
              for line in supplies([(s, BAND[s]) for s in STATES])]
    port = 1
    for s in STATES:
        lines += [f"X{s} rfin_{s} rfout_{s} band_{s} vdd_{s} 0 lna",
                  f"Vport{port} rfin_{s} 0 dc 0 ac 1 portnum {port} z0 50",
                  f"Vport{port + 1} rfout_{s} 0 dc 0 ac 0 portnum {port + 1} z0 50"]
        port += 2
    body = op_prints(STATES)
    for s, parameter in (("low", "S_2_1"), ("high", "S_4_3")):
        frequency = STATES[s]
        body += [f"sp lin 1 {frequency:.6e} {frequency:.6e}",
                 f"let s21_{s}_re = real({parameter})", f"print s21_{s}_re",
                 f"let s21_{s}_im = imag({parameter})", f"print s21_{s}_im"]
    figures = run(folder, "sparam", "\n".join(lines + control("sparam", body)))
    check_operating_point(op, figures, "sparam", STATES)
    return {s: 20 * math.log10(abs(complex(figure(figures, f"s21_{s}_re", "sparam"),
                                           figure(figures, f"s21_{s}_im", "sparam"))))
            for s in STATES}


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
    elements = passives(folder, roles, env)
    ground, coupling, _ = roles.wiring()

    params = {
        "temperature_c": float(env["SIGNOFF_TEMP"]),
        "source_resistance": 50.0,
        "load_resistance": 50.0,
        "emitter_return": emitter_return,
        "cascode_base_return": cascode_return,
        "frequency_hz": dict(STATES),
        "coils": coils,
        "supply_lead": dict(SUPPLY_LEAD),
        "states": {},
    }
    for s in STATES:
        element = elements[s]
        params["states"][s] = {
            "q1": {k: v for k, v in devices[s]["q1"].items() if k in parameters.TRANSISTOR},
            "q2": {k: v for k, v in devices[s]["q2"].items() if k in parameters.TRANSISTOR},
            "cin": element["cin"], "cex": element["cex"], "cs": element["cs"],
            "rfb": element["rfb"], "r_stop": element["r_stop"], "bank": element["bank"],
            "decoupling": element["decoupling"],
            "bias_feed": {"spacing_hz": SPACING, "spacing_admittance": [0.0, 0.0],
                          "rf": element["feed_rf"]},
            "wiring": {"ground": ground, "coupling": coupling},
        }
    measured = bias_feed_at_spacing(folder, env, op, top_text)
    for s in STATES:
        admittance = deembed_bias_feed(params, s, measured[s])
        params["states"][s]["bias_feed"]["spacing_admittance"] = [admittance.real, admittance.imag]

    params["supply"] = {"vdd": op["low"]["pin"], "emitter_current": op["low"]["ie"],
                        "tones": supply_transfers(folder, env, op)}
    s21 = transistor_s21(folder, env, op)
    return params, s21, devices


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
        shutil.copy(Path(pdk) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
        params, s21, devices = extract(folder, env)
        path = folder / "model_parameters.json"
        parameters.save(params, path)
        params = parameters.load(path)
        figures = lna.summary(params)
    except (BenchError, parameters.ParameterError, OSError, ValueError) as error:
        sys.stderr.write(f"model bench: {error}\n")
        print(f"model bench failed: {error}")
        return 1

    for s in STATES:
        tag = TAGS[s]
        q1 = devices[s]["q1"]
        print(f"band {s}: Q1 gm {q1['gm'] * 1e3:.1f} mS, rb {q1['rb']:.2f} ohm, re {q1['re']:.2f} ohm, "
              f"Cpi {q1['cpi'] * 1e15:.0f} fF, Cmu {q1['cmu'] * 1e15:.1f} fF, beta "
              f"{q1['gm'] / q1['gpi']:.0f}, Ic {q1['ic'] * 1e3:.3f} mA, hybrid-pi Y21 off by "
              f"{q1['y21_error']:.2%}, Re Y11 by {q1['y11_real_error']:.2%}")
        model_gain = figures[f"gain_{tag}_db"]
        print(f"model_gain_{tag}_db = {model_gain:.4f}")
        print(f"transistor_s21_{tag}_db = {s21[s]:.4f}")
        print(f"gain_err_{tag}_db = {abs(model_gain - s21[s]):.4f}")
        print(f"iip3_{tag}_dbm = {figures[f'iip3_{tag}_dbm']:.4f}")
        print(f"nf_{tag}_db = {figures[f'nf_{tag}_db']:.4f}")
    print(f"supply_rejection_db = {figures['supply_rejection_db']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
