"""Parameter file of the model: JSON, every value checked on reading."""

import json
import math

TRANSISTOR = ("gm", "gpi", "go", "rb", "re", "rc", "cpi", "cmu", "ccs", "rsub", "ic", "ib", "tf")
SCHEMA = {
    "temperature_c": None,
    "source_resistance": None,
    "load_resistance": None,
    "emitter_return": None,
    "cascode_base_return": None,
    "frequency_hz": {"low": None, "high": None},
    "coils": {name: {"l": None, "r": None, "c": None} for name in ("lb", "le", "ld", "lsh")},
    "supply_leads": [{"r": None, "l": None}],
    "supply": {"vdd": None, "emitter_current": None, "lead": {"r": None, "l": None}, "tones": [
        {"frequency_hz": None, "transfer": {"bias": [None], "casc": [None], "tank": [None]}}]},
    "states": {state: {
        "q1": {name: None for name in TRANSISTOR},
        "q2": {name: None for name in TRANSISTOR},
        "cin": {"c": None, "r": None},
        "cex": {"c": None, "r": None},
        "cs": {"c": None, "r": None},
        "rfb": {"r": None, "c_parallel": None, "c_in": None, "c_out": None},
        "r_stop": None,
        "bank": {part: {"g": {}, "c": {}} for part in ("ground", "coupling")},
        "decoupling": {"c": None, "r": None},
        "tank_feed": {"r": None, "c_parallel": None, "c_vdd": None, "c_vtank": None},
        "rail": {"c": None, "r": None},
        "bias_feed": {"spacing_hz": None, "spacing_admittance": [None],
                      "rf": {"g": None, "c": None}},
        "wiring": {"ground": {}, "coupling": {}},
    } for state in ("low", "high")},
}
POSITIVE = {"source_resistance", "load_resistance", "r", "l", "gm", "rb", "re", "ic", "ib",
            "vdd", "emitter_current", "frequency_hz", "spacing_hz", "r_stop"}


class ParameterError(Exception):
    pass


def _check(value, schema, path):
    if schema is None:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{path}: expected a number, found {value!r}")
        if not math.isfinite(value):
            raise ParameterError(f"{path}: {value} is not finite")
        if path.rsplit(".", 1)[-1] in POSITIVE and value <= 0:
            raise ParameterError(f"{path}: must be positive, found {value}")
        return
    if isinstance(schema, list):
        if not isinstance(value, list) or not value:
            raise ParameterError(f"{path}: expected a non-empty list")
        if schema == [None]:
            if len(value) != 2:
                raise ParameterError(f"{path}: a complex value is [real, imaginary]")
        for index, item in enumerate(value):
            _check(item, schema[0], f"{path}[{index}]")
        return
    if not isinstance(value, dict):
        raise ParameterError(f"{path}: expected a table")
    if not schema:
        for key, item in value.items():
            _check(item, None, f"{path}.{key}")
        return
    missing = sorted(set(schema) - set(value))
    if missing:
        raise ParameterError(f"{path}: missing {', '.join(missing)}")
    unknown = sorted(set(value) - set(schema))
    if unknown:
        raise ParameterError(f"{path}: unknown {', '.join(unknown)}")
    for key, item in schema.items():
        _check(value[key], item, f"{path}.{key}" if path else key)


def _check_bank(bank, path):
    for part in ("ground", "coupling"):
        conductance, capacitance = bank[part]["g"], bank[part]["c"]
        if set(conductance) != set(capacitance):
            raise ParameterError(f"{path}.{part}: g and c name different branches")
        if part == "coupling":
            for key in conductance:
                if len(key.split("|")) != 2:
                    raise ParameterError(f"{path}.coupling: {key} is not two nodes")
    if "tank" not in bank["ground"]["g"]:
        raise ParameterError(f"{path}.ground: no branch from tank")


def check(params):
    _check(params, SCHEMA, "")
    for name, state in params["states"].items():
        _check_bank(state["bank"], f"states.{name}.bank")
    return params


def load(path):
    try:
        with open(path) as handle:
            params = json.load(handle)
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    try:
        return check(params)
    except ParameterError as error:
        raise ParameterError(f"{path}: {error}") from None


def save(params, path):
    check(params)
    with open(path, "w") as handle:
        json.dump(params, handle, indent=1, sort_keys=True)
        handle.write("\n")
