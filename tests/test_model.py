"""Tests of the LNA model: its equations on cases with known answers, and its inputs."""

import copy
import json
import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "model")
sys.path.insert(0, ROOT)

from model import bench, lna, netlist, parameters  # noqa: E402
from model.network import BOLTZMANN, GROUND, T0, Network, noise_figure_db  # noqa: E402
from model.volterra import Stage, exponential_series, iip3_amplitude, iip3_dbm  # noqa: E402

THERMAL_VOLTAGE = 0.025


def case(name):
    return os.path.join(CASES, name)


def tt_parameters():
    return parameters.load(case("tt_parameters.json"))


def longest_lead(params):
    return max(params["supply_leads"], key=lambda lead: lead["l"])


class NoiseFigureTest(unittest.TestCase):
    """Resistor-only networks: the noise factor is known in closed form."""

    def network(self, series, shunt=None, temperature=T0):
        network = Network(("rfin", "out"))
        network.admittance("rfin", GROUND, 1 / 50)
        network.noise_current(GROUND, "rfin", 4 * BOLTZMANN * T0 / 50, "source")
        network.admittance("rfin", "out", 1 / series)
        network.thermal("rfin", "out", 1 / series, temperature, "series")
        if shunt:
            network.admittance("rfin", GROUND, 1 / shunt)
            network.thermal("rfin", GROUND, 1 / shunt, temperature, "shunt")
        network.admittance("out", GROUND, 1 / 50)  # noiseless load
        return network

    def test_series_resistor(self):
        # F = 1 + R/Rs
        figure = noise_figure_db(self.network(50).output_noise("out"), "source")
        self.assertAlmostEqual(figure, 10 * math.log10(2), places=9)
        figure = noise_figure_db(self.network(25).output_noise("out"), "source")
        self.assertAlmostEqual(figure, 10 * math.log10(1.5), places=9)

    def test_hot_series_resistor(self):
        # F = 1 + (R/Rs)(T/T0)
        figure = noise_figure_db(self.network(50, temperature=2 * T0).output_noise("out"), "source")
        self.assertAlmostEqual(figure, 10 * math.log10(3), places=9)

    def test_shunt_resistor(self):
        # a shunt Rp at the input of a noiseless stage: F = 1 + Rs/Rp
        network = self.network(1e-3, shunt=200)
        contributions = network.output_noise("out")
        contributions.pop("series")
        self.assertAlmostEqual(noise_figure_db(contributions, "source"), 10 * math.log10(1.25),
                               places=5)

    def test_missing_source_fails(self):
        with self.assertRaises(Exception):
            noise_figure_db({"series": 1.0}, "source")


def degenerated_stage(gm, resistance, load=100.0):
    """Exponential collector current, ideal voltage drive, resistive emitter degeneration."""
    def build(frequency):
        network = Network(("in", "e", "c"))
        network.admittance("in", GROUND, 1e9)
        network.admittance("e", GROUND, 1 / resistance)
        network.transconductance("c", "e", "in", "e", gm)
        network.admittance("c", GROUND, 1 / load)
        series = exponential_series(gm, THERMAL_VOLTAGE)
        return Stage(network, (GROUND, "in", 1e9), ("in", "e"), ("c", GROUND),
                     [("c", "e", series)])
    return build


class VolterraTest(unittest.TestCase):
    def test_undegenerated_exponential(self):
        # A^2 = (4/3) g1/g3 = 8 VT^2
        amplitude = iip3_amplitude(degenerated_stage(0.1, 1e-6), 3.5e9, 3.501e9)
        self.assertAlmostEqual(amplitude, math.sqrt(8) * THERMAL_VOLTAGE, delta=1e-6)

    def test_degenerated_exponential(self):
        # A^2 = 8 VT^2 (1 + x)^4 / |1 - 2x| with x = gm RE
        gm = 0.1
        for x in (0.1, 2.0, 5.0):
            with self.subTest(x=x):
                amplitude = iip3_amplitude(degenerated_stage(gm, x / gm), 3.5e9, 3.501e9)
                expected = math.sqrt(8 * THERMAL_VOLTAGE ** 2 * (1 + x) ** 4 / abs(1 - 2 * x))
                self.assertAlmostEqual(amplitude / expected, 1.0, places=7)

    def lopsided(self, frequency):
        """A capacitor at the control node makes the two sides of IIP3 differ."""
        network = Network(("in", "b", "e", "c"))
        network.admittance("in", GROUND, 1 / 50)
        network.admittance("in", "b", 1 / 20)
        network.admittance("b", "e", 1j * 2 * math.pi * frequency * 1e-12)
        network.admittance("e", GROUND, 1 / 5)
        network.transconductance("c", "e", "b", "e", 0.1)
        network.admittance("c", GROUND, 1 / 100)
        return Stage(network, (GROUND, "in", 1 / 50), ("b", "e"), ("c", GROUND),
                     [("c", "e", exponential_series(0.1, THERMAL_VOLTAGE))])

    def test_lower_side_is_picked_in_both_orders(self):
        worst, lower, upper = iip3_dbm(self.lopsided, 1e9, 1.2e9, 50)
        self.assertNotAlmostEqual(lower, upper, places=3)
        self.assertEqual(worst, min(lower, upper))
        swapped, lower_swapped, upper_swapped = iip3_dbm(self.lopsided, 1.2e9, 1e9, 50)
        self.assertAlmostEqual(lower_swapped, upper, places=9)
        self.assertAlmostEqual(upper_swapped, lower, places=9)
        self.assertAlmostEqual(swapped, worst, places=9)


class ElementTest(unittest.TestCase):
    def test_hybrid_pi_low_frequency_y21(self):
        # Y21 = gm / (1 + gpi rb + (gpi + gm) re) with the collector shorted
        transistor = {"gm": 0.2, "gpi": 0.2 / 100, "go": 0.0, "rb": 3.0, "re": 1.5, "rc": 2.0,
                      "cpi": 1e-13, "cmu": 1e-14, "ccs": 1e-14, "rsub": 800.0}
        y = bench.hybrid_pi_y(transistor, 1.0)
        expected = 0.2 / (1 + 0.002 * 3.0 + 0.202 * 1.5)
        self.assertAlmostEqual(y[1, 0].real / expected, 1.0, places=6)
        self.assertGreater(y[1, 0].real, 0)

    def test_hybrid_pi_fit_recovers_its_values(self):
        fixed = {"gm": 0.17, "gpi": 2.3e-4, "go": 1e-5, "rb": 2.6, "re": 1.4, "rc": 2.6,
                 "rsub": 200.0}
        truth = dict(fixed, cpi=9.3e-14, cmu=3.7e-14, ccs=6e-14)
        measured = bench.hybrid_pi_y(truth, 3.5e9)
        fitted = bench.fit_hybrid_pi(fixed, measured, 3.5e9)
        for name in ("cpi", "cmu", "ccs"):
            self.assertAlmostEqual(fitted[name] / truth[name], 1.0, places=4, msg=name)

    def test_output_capacitance_closes_the_fit(self):
        # with the output capacitance given, Cpi and Cmu come from Y11 and Y12 and Ccs is the rest
        fixed = {"gm": 0.16, "gpi": 2.5e-4, "go": 1e-5, "rb": 9.2, "re": 2.8, "rc": 5.2,
                 "rsub": 400.0}
        truth = dict(fixed, cpi=6.2e-14, cmu=1.8e-14, ccs=7e-15)
        measured = bench.hybrid_pi_y(truth, 3.5e9)
        fitted = bench.fit_hybrid_pi(fixed, measured, 3.5e9, output=2.5e-14)
        self.assertAlmostEqual(fitted["cpi"] / truth["cpi"], 1.0, places=4)
        self.assertAlmostEqual(fitted["cmu"] / truth["cmu"], 1.0, places=4)
        self.assertAlmostEqual(fitted["ccs"], 2.5e-14 - fitted["cmu"], places=20)

    def test_output_capacitance_below_cmu_fails(self):
        fixed = {"gm": 0.16, "gpi": 2.5e-4, "go": 1e-5, "rb": 9.2, "re": 2.8, "rc": 5.2,
                 "rsub": 400.0}
        measured = bench.hybrid_pi_y(dict(fixed, cpi=6.2e-14, cmu=1.8e-14, ccs=7e-15), 3.5e9)
        with self.assertRaisesRegex(bench.BenchError, "below the fitted Cmu"):
            bench.fit_hybrid_pi(fixed, measured, 3.5e9, output=1.2e-14)

    def test_output_capacitance_sums_every_device(self):
        # base-collector and collector-substrate parts only, the base-emitter ones left out
        figures = {}
        for k in range(2):
            figures.update({f"q2_low_{k}_cbco": 3e-15, f"q2_low_{k}_cbc": 2e-15,
                            f"q2_low_{k}_cbcx": 0.0, f"q2_low_{k}_cbep": 4e-15,
                            f"q2_low_{k}_cbcp": 3.5e-15, f"q2_low_{k}_cbe": 3e-14,
                            f"q2_low_{k}_cbex": 1e-15})
        self.assertAlmostEqual(bench.output_capacitance(figures, "q2_low", 2), 2.5e-14, places=25)

    def test_temperature_law(self):
        self.assertAlmostEqual(bench.temperature_law(10.0, 0.9, 300.15, 27.0), 10.0, places=12)
        self.assertAlmostEqual(bench.temperature_law(10.0, 0.9, 2 * 300.15, 27.0), 10.0 * 2 ** 0.9,
                               places=12)
        self.assertAlmostEqual(bench.temperature_law(7.0, -0.42, 233.15, 27.0),
                               7.0 * (233.15 / 300.15) ** -0.42, places=12)

    def test_resistances_at_the_device_temperature(self):
        # 27 C ambient and 8 K of self-heating: each resistance at 308.15 K against 300.15 K
        figures = {"q2_low_0_heating": 8.0, "q2_low_0_tnom": 27.0,
                   "q2_low_0_re": 5.7, "q2_low_0_xre": -0.42,
                   "q2_low_0_rcx": 10.4, "q2_low_0_xrcx": 0.245,
                   "q2_low_0_rbx": 5.6, "q2_low_0_xrbx": 0.9}
        found = bench.device_resistances(figures, "q2_low", 0, 27.0)
        ratio = 308.15 / 300.15
        self.assertAlmostEqual(found["re"], 5.7 * ratio ** -0.42, places=12)
        self.assertAlmostEqual(found["rcx"], 10.4 * ratio ** 0.245, places=12)
        self.assertAlmostEqual(found["rbx"], 5.6 * ratio ** 0.9, places=12)

    def test_coil_quality(self):
        element = {"l": 2e-9, "r": 2 * math.pi * 3.6e9 * 2e-9 / 10, "c": 0.0}
        impedance = 1 / lna.coil(element, 2 * math.pi * 3.6e9)
        self.assertAlmostEqual(impedance.imag / impedance.real, 10.0, places=9)

    def test_coils_read_from_the_product(self):
        _, coils, emitter_return, cascode_return = bench.product_top()
        self.assertAlmostEqual(coils["lb"]["l"], 2.85e-9, places=15)
        self.assertAlmostEqual(coils["lb"]["r"], 2 * math.pi * 3.6e9 * 2.85e-9 / 10, places=9)
        self.assertAlmostEqual(coils["ld"]["c"], 1 / ((2 * math.pi * 20e9) ** 2 * 2e-9), places=20)
        self.assertAlmostEqual(emitter_return, 0.05e-9, places=15)
        self.assertAlmostEqual(cascode_return, 0.1e-9, places=15)


class ModelTest(unittest.TestCase):
    def test_figures_of_the_typical_parameters(self):
        params = tt_parameters()
        self.assertEqual(len(params["supply_leads"]), 4)
        for lead in params["supply_leads"]:
            figures = lna.lead_figures(params, lead)
            for name in ("gain_3p5_db", "gain_3p7_db"):
                self.assertGreater(figures[name], 10, name)
                self.assertLess(figures[name], 25, name)
            for name in ("iip3_3p5_dbm", "iip3_3p7_dbm"):
                self.assertGreater(figures[name], -20, name)
                self.assertLess(figures[name], 5, name)

    def test_input_device_carries_the_gain(self):
        # with Q1 off only the feedback resistor and the capacitances pass the signal
        params = tt_parameters()
        off = copy.deepcopy(params)
        for state in off["states"].values():
            state["q1"]["gm"] *= 1e-9
        lead = longest_lead(params)
        self.assertLess(lna.gain_db(off, "low", lead), lna.gain_db(params, "low", lead) - 30)

    def test_supply_rejection_scales_with_the_ripple(self):
        params = tt_parameters()
        doubled = copy.deepcopy(params)
        for tone in doubled["supply"]["tones"]:
            for node in tone["transfer"]:
                tone["transfer"][node] = [2 * part for part in tone["transfer"][node]]
        base = lna.supply_rejection(params)
        twice = lna.supply_rejection(doubled)
        for frequency in base:
            self.assertAlmostEqual(base[frequency] - twice[frequency], 20 * math.log10(2), places=9)

    def test_supply_pin_raises_the_tank(self):
        # the tank decoupling puts about -2 ohm in series with Ld's 44 ohm at 3.5 GHz, so the
        # peak sits about 2 % above the one with VTANK held, whatever the supply lead
        params = tt_parameters()
        held = copy.deepcopy(params)
        for state in held["states"].values():
            state["decoupling"]["c"] = 1e-6
        grid = np.arange(3.2e9, 3.9e9, 2e6)
        for lead in params["supply_leads"]:
            def peak(values):
                return grid[int(np.argmax([abs(lna.s21(values, "low", lead, f)) for f in grid]))]

            shift = peak(params) / peak(held) - 1
            with self.subTest(lead=lead["l"]):
                self.assertGreater(shift, 0.015)
                self.assertLess(shift, 0.03)

    def test_supply_pin_noise(self):
        params = tt_parameters()
        supply = ("supply lead", "decoupling", "tank feed", "rail filter")
        for lead in params["supply_leads"]:
            contributions = lna.noise_contributions(params, "low", lead)
            total = sum(contributions.values())
            for name in (*supply, "coil ld"):
                self.assertGreater(contributions[name], 0, name)
            self.assertLess(sum(contributions[name] for name in supply), 0.01 * total)

    def test_supply_rejection_ignores_the_decoupling(self):
        # TANK is forced with its measured ripple, so VDD behind Ld has nothing to add
        params = tt_parameters()
        larger = copy.deepcopy(params)
        for state in larger["states"].values():
            state["decoupling"]["c"] *= 2
        base = lna.supply_rejection(params)
        changed = lna.supply_rejection(larger)
        for frequency in base:
            self.assertAlmostEqual(base[frequency], changed[frequency], places=3)

    def test_lowest_supply_rejection_is_reported(self):
        params = tt_parameters()
        figures = lna.supply_rejection(params)
        rows = [lead_row(1.0, 1.0)]
        self.assertEqual(bench.reported(params, rows)["supply_rejection_db"], min(figures.values()))


def lead_row(iip3, error):
    """A compared lead with every figure of the worst-lead table set from two numbers."""
    row = {}
    for name in bench.WORST:
        row[name] = iip3 if name.startswith("iip3") else error
    return row


class WorstLeadTest(unittest.TestCase):
    def test_lowest_iip3_and_largest_errors(self):
        rows = [lead_row(-5.0, 0.1), lead_row(-7.0, 0.3), lead_row(-6.0, 0.2)]
        worst = bench.worst_over_leads(rows)
        for name in worst:
            expected = -7.0 if name.startswith("iip3") else 0.3
            self.assertEqual(worst[name], expected, name)

    def test_figures_may_come_from_different_leads(self):
        rows = [lead_row(-5.0, 0.1), lead_row(-6.0, 0.1)]
        rows[0]["gain_err_3p5_db"] = 0.4
        worst = bench.worst_over_leads(rows)
        self.assertEqual(worst["gain_err_3p5_db"], 0.4)
        self.assertEqual(worst["iip3_3p5_dbm"], -6.0)

    def test_no_lead_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.worst_over_leads([])


def snubbed_bank(omega):
    """Nodal admittance of tank, vtank and two inner nets: a 50 ohm, 0.2 pF snubber, a 0.2 pF
    fixed capacitor, and a 0.17 pF switched one with a 23 ohm switch and 150 kohm to vtank."""
    nodes = ["tank", "vtank", "snub", "switch"]
    branches = [("tank", "snub", 1 / 50), ("snub", None, 1j * omega * 0.2e-12),
                ("tank", None, 1j * omega * 0.2e-12), ("tank", "switch", 1j * omega * 0.17e-12),
                ("switch", None, 1 / 23), ("switch", "vtank", 1 / 150e3)]
    admittance = np.zeros((4, 4), dtype=complex)
    for a, b, y in branches:
        i = nodes.index(a)
        admittance[i, i] += y
        if b is not None:
            j = nodes.index(b)
            admittance[j, j] += y
            admittance[i, j] -= y
            admittance[j, i] -= y
    return nodes, admittance


def hybrid_of(admittance, outer):
    """Currents of the outer nodes and voltages of the inner ones, per unit voltage at each outer
    node and unit current into each inner one."""
    y_oo, y_oi = admittance[:outer, :outer], admittance[:outer, outer:]
    y_io, y_ii = admittance[outer:, :outer], admittance[outer:, outer:]
    inverse = np.linalg.inv(y_ii)
    return np.block([[y_oo - y_oi @ inverse @ y_io, y_oi @ inverse], [-inverse @ y_io, inverse]])


class BankTest(unittest.TestCase):
    def test_admittance_from_the_hybrid_matrix(self):
        omega = 2 * math.pi * 3.5e9
        _, admittance = snubbed_bank(omega)
        found = bench.bank_admittance(hybrid_of(admittance, 2), 2)
        self.assertLess(np.max(np.abs(found - admittance)), 1e-12 * np.max(np.abs(admittance)))

    def test_branches_of_the_bank(self):
        omega = 2 * math.pi * 3.5e9
        nodes, admittance = snubbed_bank(omega)
        branches = bench.bank_branches(admittance, nodes, omega)
        self.assertAlmostEqual(branches["coupling"]["g"]["snub|tank"], 1 / 50, places=12)
        self.assertAlmostEqual(branches["ground"]["c"]["snub"], 0.2e-12, places=24)
        self.assertAlmostEqual(branches["coupling"]["c"]["switch|tank"], 0.17e-12, places=24)
        self.assertAlmostEqual(branches["ground"]["g"]["switch"], 1 / 23, places=12)
        self.assertAlmostEqual(branches["coupling"]["g"]["switch|vtank"], 1 / 150e3, places=15)
        self.assertEqual(branches["coupling"]["g"]["snub|switch"], 0.0)

    def test_one_way_bank_fails(self):
        omega = 2 * math.pi * 3.5e9
        nodes, admittance = snubbed_bank(omega)
        admittance[0, 3] += 1e-3
        with self.assertRaisesRegex(bench.BenchError, "reciprocal"):
            bench.bank_branches(admittance, nodes, omega)

    def test_snubber_loss_rises_with_frequency(self):
        # a resistor in series with a capacitor: its conductance goes with the square of the
        # frequency, which one conductance at the band centre cannot follow
        params = tt_parameters()
        state = params["states"]["low"]
        inner = lna.bank_inner(state)
        self.assertTrue(inner)

        def conductance(frequency):
            omega = 2 * math.pi * frequency
            network = Network(["tank", *inner])
            for a, b, admittance in lna.bank_branches(state, omega):
                a, b = (GROUND if node == "vtank" else node for node in (a, b))
                if a != b:
                    network.admittance(a, b, admittance)
            return (1 / network.transfer(GROUND, "tank", "tank")).real

        self.assertGreater(conductance(3.7e9) / conductance(3.3e9), 1.15)


class ParameterFileTest(unittest.TestCase):
    def write(self, params):
        handle = tempfile.NamedTemporaryFile("w", suffix=".json", delete=False)
        json.dump(params, handle)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def read(self):
        with open(case("tt_parameters.json")) as handle:
            return json.load(handle)

    def test_reads_the_bench_output(self):
        self.assertIn("low", tt_parameters()["states"])

    def test_missing_file_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.load(case("no_such_file.json"))

    def test_garbled_file_fails(self):
        with self.assertRaises(parameters.ParameterError):
            parameters.load(case("garbled_parameters.json"))

    def test_missing_value_fails(self):
        params = self.read()
        del params["states"]["high"]["q1"]["rb"]
        with self.assertRaisesRegex(parameters.ParameterError, "rb"):
            parameters.load(self.write(params))

    def test_text_value_fails(self):
        params = self.read()
        params["coils"]["lb"]["l"] = "2.85n"
        with self.assertRaisesRegex(parameters.ParameterError, "number"):
            parameters.load(self.write(params))

    def test_negative_resistance_fails(self):
        params = self.read()
        params["states"]["low"]["rfb"]["r"] = -6500.0
        with self.assertRaisesRegex(parameters.ParameterError, "positive"):
            parameters.load(self.write(params))

    def test_missing_decoupling_fails(self):
        params = self.read()
        del params["states"]["high"]["decoupling"]
        with self.assertRaisesRegex(parameters.ParameterError, "decoupling"):
            parameters.load(self.write(params))

    def test_bank_branch_without_capacitance_fails(self):
        params = self.read()
        del params["states"]["low"]["bank"]["ground"]["c"]["tank"]
        with self.assertRaisesRegex(parameters.ParameterError, "g and c name different"):
            parameters.load(self.write(params))

    def test_bank_coupling_of_one_node_fails(self):
        params = self.read()
        coupling = params["states"]["high"]["bank"]["coupling"]
        for part in ("g", "c"):
            coupling[part]["tank"] = coupling[part].pop(sorted(coupling[part])[0])
        with self.assertRaisesRegex(parameters.ParameterError, "not two nodes"):
            parameters.load(self.write(params))

    def test_zero_supply_lead_fails(self):
        params = self.read()
        params["supply_leads"][2]["l"] = 0.0
        with self.assertRaisesRegex(parameters.ParameterError, r"supply_leads\[2\]\.l"):
            parameters.load(self.write(params))

    def test_no_supply_lead_fails(self):
        params = self.read()
        params["supply_leads"] = []
        with self.assertRaisesRegex(parameters.ParameterError, "supply_leads"):
            parameters.load(self.write(params))

    def test_missing_tank_feed_fails(self):
        params = self.read()
        del params["states"]["low"]["tank_feed"]["r"]
        with self.assertRaisesRegex(parameters.ParameterError, "tank_feed"):
            parameters.load(self.write(params))


class NetlistTest(unittest.TestCase):
    def roles(self, name, drop=None, rename=None):
        with open(case(name)) as handle:
            text = handle.read()
        if drop:
            text = "\n".join(line for line in text.splitlines() if drop not in line)
        if rename:
            text = text.replace(*rename)
        _, devices = netlist.flatten(text, "lna_core")
        return netlist.Roles(devices)

    def test_roles_of_a_hierarchical_core(self):
        roles = self.roles("small_core.spice")
        self.assertEqual(len(roles.q1), 2)
        self.assertEqual(len(roles.q2), 1)
        self.assertEqual(roles.q2_base, "xstage_base2")
        self.assertEqual(roles.cs[0].parameters, ["w=18u", "l=18u"])
        self.assertEqual(sorted(d.name for d in roles.bank),
                         ["xbank_xcfix", "xbank_xcsw", "xbank_xmsw", "xbank_xroff"])
        self.assertEqual(roles.switch_gates(), ["xbank_gate"])
        self.assertEqual(sorted(d.name for d in roles.decoupling),
                         ["xcdecouple1", "xcdecouple2"])
        self.assertEqual([d.name for d in roles.tank_feed], ["xrtank_feed"])
        self.assertEqual([d.name for d in roles.rail_feed], ["xrrail"])
        self.assertEqual([d.name for d in roles.rail_shunt], ["xmshunt"])
        ground, coupling, bank = roles.wiring()
        self.assertAlmostEqual(ground["tank"], 20e-15, places=20)
        self.assertAlmostEqual(coupling["c1|tank"], 3e-15, places=20)
        self.assertAlmostEqual(ground["vdd"], 150e-15, places=20)
        self.assertAlmostEqual(ground["vtank"], 140e-15, places=20)
        self.assertAlmostEqual(coupling["tank|vdd"], 0.4e-15, places=20)
        self.assertEqual(sorted(d.name for d in bank), ["cw3", "cw6"])

    def test_core_without_decoupling_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "decoupling"):
            self.roles("small_core.spice", drop="XCdecouple")

    def test_bank_nodes_and_deck(self):
        roles = self.roles("small_core.spice")
        self.assertEqual(bench.bank_nodes(roles), (["tank", "vtank"], ["xbank_switch"]))
        lines, body = bench.bank_deck(roles, {"tank": "2.12", "vtank": "2.14"})
        lines = [line.lower() for line in lines]
        self.assertIn("vbank0_tank bank0_tank 0 dc 2.12 ac 1", lines)
        self.assertIn("vbank0_vtank bank0_vtank 0 dc 2.14 ac 0", lines)
        self.assertIn("ibank0_xbank_switch 0 bank0_xbank_switch dc 0 ac 0", lines)
        self.assertIn("ibank2_xbank_switch 0 bank2_xbank_switch dc 0 ac 1", lines)
        self.assertIn("xbank2_3 bank2_xbank_switch bank2_vtank 0 rhigh w=0.5u l=75u", lines)
        self.assertIn("cbank1_1 bank1_xbank_switch bank1_vtank 1f", lines)
        self.assertIn("print bank2_2_im", body)

    def test_bank_reaching_a_model_node_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "reaches .*c1"):
            self.roles("small_core.spice", rename=("Xbank TANK BAND VTANK", "Xbank TANK BAND C1"))

    def test_core_without_vtank_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "no net vtank"):
            self.roles("small_core.spice", rename=("VTANK", "VDD"))

    def test_core_without_tank_feed_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "no tank feed"):
            self.roles("small_core.spice", drop="XRtank_feed")

    def test_decoupling_deck_holds_the_far_ends(self):
        # the decoupling's far ends go to ground whichever way round it is drawn, and the rail
        # filter's series resistor ends on its shunt
        roles = self.roles("small_core.spice")
        env = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "core.spice"}
        levels = {"tank": "2.12", "vtank": "2.14", "vdd": "{vdd}"}
        lines, _ = bench.passive_deck(roles, env, 3.5e9, "0", levels)
        lines = [line.lower() for line in lines]
        self.assertIn("xdecoupling0 decoupling_a 0 cap_cmim w=63u l=63u", lines)
        self.assertIn("xdecoupling1 0 decoupling_a cap_cmim w=63u l=63u", lines)
        self.assertIn("xrail0 rail_a rail_b 0 rsil w=2u l=17u", lines)
        self.assertIn("xrail1 0 rail_b 0 0 sg13_hv_nmos w=112u l=10u ng=8", lines)

    def test_core_without_input_device_fails(self):
        with self.assertRaisesRegex(netlist.NetlistError, "q1"):
            self.roles("no_input_device.spice")

    def test_unterminated_subcircuit_fails(self):
        with self.assertRaises(netlist.NetlistError):
            netlist.flatten(".subckt lna_core A B\nR1 A B 1k\n", "lna_core")

    def test_numbers(self):
        for text, number in (("2.85n", 2.85e-9), ("1meg", 1e6), ("3m", 3e-3), ("-4.5e-3", -4.5e-3)):
            self.assertAlmostEqual(netlist.value(text) / number, 1.0, places=12, msg=text)
        self.assertEqual(netlist.value("0.1n"), 1e-10)
        with self.assertRaises(netlist.NetlistError):
            netlist.value("abc")


if __name__ == "__main__":
    unittest.main()
