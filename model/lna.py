"""Small-signal equations of the LNA: gain, noise figure, IIP3 and supply rejection."""

import math

import numpy as np

from .network import BOLTZMANN, CHARGE, GROUND, T0, Network, noise_figure_db
from .volterra import Stage, exponential_series, iip3_dbm

STATES = ("low", "high")
NODES = ("rfin", "in", "bias", "b1", "e1", "emit", "c1i", "c1", "casc", "b2", "b2i", "e2i",
         "c2i", "tank", "vtank", "vdd", "out")
# a forced node voltage is a node tied to a source through this admittance
FORCING = 1e6


# Elements

def series(element, omega):
    """Resistance in series with an inductance."""
    return 1 / (element["r"] + 1j * omega * element["l"])


def coil(element, omega):
    """Lumped coil: L in series with its loss R, self-capacitance across both."""
    return series(element, omega) + 1j * omega * element["c"]


def capacitor(element, omega):
    """Capacitor with its series resistance."""
    return 1 / (element["r"] + 1 / (1j * omega * element["c"]))


def parallel(element, omega):
    """Conductance with a capacitance across it."""
    return element["g"] + 1j * omega * element["c"]


def hybrid_pi(network, transistor, base, collector, emitter, inner, omega):
    """Hybrid-pi between the outer nodes; inner holds the internal base, emitter and collector."""
    b, e, c = inner
    network.impedance(base, b, transistor["rb"])
    network.admittance(b, e, transistor["gpi"] + 1j * omega * transistor["cpi"])
    network.impedance(e, emitter, transistor["re"])
    network.admittance(b, c, 1j * omega * transistor["cmu"])
    network.admittance(c, e, transistor["go"])
    network.transconductance(c, e, b, e, transistor["gm"])
    network.impedance(c, collector, transistor["rc"])
    substrate = 1 / (transistor["rsub"] + 1 / (1j * omega * transistor["ccs"]))
    network.admittance(collector, GROUND, substrate)


def emitter_path(params, omega):
    """Le coil in series with the emitter return."""
    return 1 / (1 / coil(params["coils"]["le"], omega) + 1j * omega * params["emitter_return"])


def bias_feed(state, frequency):
    """Admittance of the base-bias feed at BIAS: measured at the tone spacing, resistive at RF."""
    feed = state["bias_feed"]
    if math.isclose(frequency, feed["spacing_hz"], rel_tol=1e-6):
        return complex(*feed["spacing_admittance"])
    return parallel(feed["rf"], 2 * math.pi * frequency)


# Network

def tank_feed(element, omega):
    """Series admittance of the tank feed resistor, its parallel capacitance included."""
    return 1 / element["r"] + 1j * omega * element["c_parallel"]


def bank_branches(state, omega):
    """Branches of the tank bank as (node, node, admittance); the inner nets of the bank are
    nodes of their own."""
    bank = state["bank"]
    branches = []
    for node, conductance in bank["ground"]["g"].items():
        element = {"g": conductance, "c": bank["ground"]["c"][node]}
        branches.append((node, GROUND, parallel(element, omega)))
    for pair, conductance in bank["coupling"]["g"].items():
        a, b = pair.split("|")
        element = {"g": conductance, "c": bank["coupling"]["c"][pair]}
        branches.append((a, b, parallel(element, omega)))
    return branches


def bank_inner(state):
    bank = state["bank"]
    names = set(bank["ground"]["g"])
    for pair in bank["coupling"]["g"]:
        names.update(pair.split("|"))
    return sorted(names - set(NODES))


def build(params, state_name, frequency, lead, temperature=None, feed=None):
    """The whole LNA at one frequency, with every noise source, for one band state and one
    supply lead."""
    state = params["states"][state_name]
    omega = 2 * math.pi * frequency
    kelvin = params["temperature_c"] + 273.15 if temperature is None else temperature
    network = Network(NODES + tuple(bank_inner(state)))
    coils = params["coils"]

    # source and load
    source = 1 / params["source_resistance"]
    network.admittance("rfin", GROUND, source)
    network.noise_current(GROUND, "rfin", 4 * BOLTZMANN * T0 * source, "source")
    network.admittance("out", GROUND, 1 / params["load_resistance"])

    # input network
    network.admittance("rfin", "in", coil(coils["lb"], omega))
    network.admittance("in", "bias", capacitor(state["cin"], omega))
    network.admittance("bias", "emit", capacitor(state["cex"], omega))
    network.admittance("bias", GROUND, bias_feed(state, frequency) if feed is None else feed)
    network.admittance("emit", GROUND, emitter_path(params, omega))

    # feedback resistor, pi section
    rfb = state["rfb"]
    network.admittance("out", "in", 1 / rfb["r"] + 1j * omega * rfb["c_parallel"])
    network.admittance("in", GROUND, 1j * omega * rfb["c_in"])
    network.admittance("out", GROUND, 1j * omega * rfb["c_out"])

    # cascode
    hybrid_pi(network, state["q1"], "bias", "c1", "emit", ("b1", "e1", "c1i"), omega)
    hybrid_pi(network, state["q2"], "b2", "tank", "c1", ("b2i", "e2i", "c2i"), omega)
    network.impedance("casc", "b2", state["r_stop"])
    network.impedance("casc", GROUND, 1j * omega * params["cascode_base_return"])

    # tank and output match
    network.admittance("tank", "vtank", coil(coils["ld"], omega))
    for a, b, admittance in bank_branches(state, omega):
        network.admittance(a, b, admittance)
    network.admittance("tank", "out", capacitor(state["cs"], omega))
    network.admittance("out", GROUND, coil(coils["lsh"], omega))

    # tank decoupling, tank feed, rail filter and the bench's supply lead
    network.admittance("vtank", GROUND, capacitor(state["decoupling"], omega))
    feed_resistor = state["tank_feed"]
    network.admittance("vdd", "vtank", tank_feed(feed_resistor, omega))
    network.admittance("vdd", GROUND, 1j * omega * feed_resistor["c_vdd"])
    network.admittance("vtank", GROUND, 1j * omega * feed_resistor["c_vtank"])
    network.admittance("vdd", GROUND, capacitor(state["rail"], omega))
    network.admittance("vdd", GROUND, series(lead, omega))

    # extracted wiring
    for node, value in state["wiring"]["ground"].items():
        network.admittance(node, GROUND, 1j * omega * value)
    for pair, value in state["wiring"]["coupling"].items():
        a, b = pair.split("|")
        network.admittance(a, b, 1j * omega * value)

    add_noise(network, params, state, omega, kelvin, frequency, lead, feed)
    return network


def add_noise(network, params, state, omega, kelvin, frequency, lead, feed):
    coils = params["coils"]
    for name, a, b in (("lb", "rfin", "in"), ("ld", "tank", "vtank"), ("lsh", "out", GROUND)):
        network.thermal(a, b, coil(coils[name], omega), kelvin, f"coil {name}")
    network.thermal("emit", GROUND, emitter_path(params, omega), kelvin, "coil le")
    network.thermal("out", "in", 1 / state["rfb"]["r"], kelvin, "feedback resistor")
    network.thermal("bias", GROUND, bias_feed(state, frequency) if feed is None else feed,
                    kelvin, "bias feed")
    for a, b, admittance in bank_branches(state, omega):
        name = f"tank bank {a}" if b == GROUND else f"tank bank {a}|{b}"
        network.thermal(a, b, admittance, kelvin, name)
    network.thermal("vtank", GROUND, capacitor(state["decoupling"], omega), kelvin, "decoupling")
    network.thermal("vdd", "vtank", tank_feed(state["tank_feed"], omega), kelvin, "tank feed")
    network.thermal("vdd", GROUND, capacitor(state["rail"], omega), kelvin, "rail filter")
    network.thermal("vdd", GROUND, series(lead, omega), kelvin, "supply lead")
    network.thermal("casc", "b2", 1 / state["r_stop"], kelvin, "q2 base stopper")
    for name, nodes in (("q1", ("bias", "b1", "e1", "emit", "c1i")),
                        ("q2", ("b2", "b2i", "e2i", "c1", "c2i"))):
        transistor = state[name]
        base, inner_base, inner_emitter, emitter, inner_collector = nodes
        network.thermal(base, inner_base, 1 / transistor["rb"], kelvin, f"{name} rb")
        network.thermal(inner_emitter, emitter, 1 / transistor["re"], kelvin, f"{name} re")
        network.noise_current(inner_base, inner_emitter, 2 * CHARGE * transistor["ib"],
                              f"{name} base shot")
        network.noise_current(inner_collector, inner_emitter, 2 * CHARGE * transistor["ic"],
                              f"{name} collector shot")


# Figures

def centre(params, state_name):
    return params["frequency_hz"][state_name]


def norton(params):
    """Norton current of one volt of source EMF."""
    return 1 / params["source_resistance"]


def s21(params, state_name, lead, frequency=None):
    frequency = centre(params, state_name) if frequency is None else frequency
    network = build(params, state_name, frequency, lead)
    out = network.transfer(GROUND, "rfin", "out") * norton(params)
    return 2 * out


def s21_sweep(params, state_name, lead, frequencies):
    return np.array([s21(params, state_name, lead, frequency) for frequency in frequencies])


def gain_db(params, state_name, lead):
    return 20 * math.log10(abs(s21(params, state_name, lead)))


def noise_contributions(params, state_name, lead, frequency=None):
    frequency = centre(params, state_name) if frequency is None else frequency
    return build(params, state_name, frequency, lead).output_noise("out")


def noise_figure(params, state_name, lead, frequency=None):
    return noise_figure_db(noise_contributions(params, state_name, lead, frequency), "source")


def slope_voltage(transistor):
    """Ic/gm: the thermal voltage times the ideality at the operating temperature."""
    return transistor["ic"] / transistor["gm"]


def q1_sources(params, state_name, frequency):
    """Nonlinear currents of Q1: collector current, base current, diffusion charge."""
    q1 = params["states"][state_name]["q1"]
    collector = exponential_series(q1["gm"], slope_voltage(q1))
    base = tuple(c * q1["gpi"] / q1["gm"] for c in collector)
    charge = tuple(1j * 2 * math.pi * frequency * q1["tf"] * c for c in collector)
    return [("c1i", "e1", collector), ("b1", "e1", base), ("b1", "e1", charge)]


def iip3(params, state_name, lead, spacing=None):
    """IIP3 in dBm: the lower side and both sides."""
    state = params["states"][state_name]
    spacing = state["bias_feed"]["spacing_hz"] if spacing is None else spacing
    f1 = centre(params, state_name)

    def stage(frequency):
        network = build(params, state_name, frequency, lead)
        return Stage(network, (GROUND, "rfin", norton(params)), ("b1", "e1"), ("out", GROUND),
                     q1_sources(params, state_name, frequency))

    return iip3_dbm(stage, f1, f1 + spacing, params["source_resistance"])


def supply_paths(params, frequency, state_name="low"):
    """Emitter current of Q1 per volt at BIAS, CASC and TANK, each forced with the others at zero."""
    state = params["states"][state_name]
    omega = 2 * math.pi * frequency
    result = {}
    # VTANK and VDD stay free: they hang off the forced TANK through Ld, and the measured
    # ripple at TANK already carries what the supply does.
    for node in ("bias", "casc", "tank"):
        network = build(params, state_name, frequency, params["supply"]["lead"])
        for forced in ("bias", "casc", "tank"):
            network.admittance(forced, GROUND, FORCING)
        voltages = network.solve(network.injection(GROUND, node, FORCING))
        emitter = network.voltage(voltages, "emit") * emitter_path(params, omega)
        result[node] = emitter
    return result


def supply_rejection(params, state_name="low"):
    """(dV/V)/(dIe/Ie) at each supply tone, from the three paths and their measured ripple."""
    supply = params["supply"]
    figures = {}
    for tone in supply["tones"]:
        paths = supply_paths(params, tone["frequency_hz"], state_name)
        ripple = sum(paths[node] * complex(*tone["transfer"][node]) for node in paths)
        if ripple == 0:
            raise ValueError("no supply path reaches the emitter current")
        figures[tone["frequency_hz"]] = 20 * math.log10(
            supply["emitter_current"] / (supply["vdd"] * abs(ripple)))
    return figures


def lead_figures(params, lead):
    """Gain, noise figure and IIP3 of both band states at one supply lead."""
    result = {}
    names = {"low": "3p5", "high": "3p7"}
    for state_name in STATES:
        tag = names[state_name]
        result[f"gain_{tag}_db"] = gain_db(params, state_name, lead)
        result[f"nf_{tag}_db"] = noise_figure(params, state_name, lead)
        result[f"iip3_{tag}_dbm"] = iip3(params, state_name, lead)[0]
    return result
