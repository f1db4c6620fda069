import functools
import math
import os
import re
from pathlib import Path

CORNER_SWITCHES = {"MC_MM_SWITCH": 0.0, "MC_PR_SWITCH": 0.0}
LENGTH_UNIT = 1e-6                # the kit's netlists give W and L in um

# BSIM4 parameters the noise equations read, besides the bin limits
NOISE_PARAMETERS = ("fnoimod", "tnoimod", "noia", "noib", "noic", "em", "ef", "lintnoi",
                    "tnoia", "tnoib", "rnoia", "rnoib", "toxe", "epsrox", "lint", "wint",
                    "ndep", "phin", "cit", "tnom")
BIN_LIMITS = ("lmin", "lmax", "wmin", "wmax")


class KitError(Exception):
    pass


def combined_root():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk) / "sky130A" / "libs.tech" / "combined"
    if not (root / "sky130.lib.spice").is_file():
        raise KitError(f"no sky130.lib.spice under {root}")
    return root


@functools.lru_cache(maxsize=None)
def _read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise KitError(f"cannot read {path}: {error}") from error


@functools.lru_cache(maxsize=None)
def _joined(text):
    """SPICE text with comments dropped and continuation lines joined."""
    lines = [line for line in text.splitlines() if not line.lstrip().startswith("*")]
    return re.sub(r"\n\s*\+", " ", "\n".join(lines))


def _section(text, name):
    match = re.search(rf"^\.lib\s+{name}\s*$(.*?)^\.endl\s+{name}\s*$", text, re.M | re.I | re.S)
    if not match:
        raise KitError(f"no .lib {name} section in sky130.lib.spice")
    return match.group(1)


# EXPRESSIONS

def _gauss(*_):
    return 0.0


def evaluate(expression, parameters):
    """Value of a kit expression such as {2e-15+corner_factor*0.0} + ...*AGAUSS(0,1e-9,1).

    Statistical functions give zero; every switch that multiplies them is 0 at a corner.
    """
    text = expression.strip().replace("{", "(").replace("}", ")").replace("^", "**")
    names = {"agauss": _gauss, "gauss": _gauss, "aunif": _gauss, "unif": _gauss,
             "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "abs": abs, "min": min, "max": max}
    lowered = {key.lower(): value for key, value in parameters.items()}

    def lookup(match):
        word = match.group(0)
        key = word.lower()
        if key in names:
            return key
        if key in lowered:
            return repr(lowered[key])
        raise KitError(f"kit parameter {word} in '{expression}' is not defined")

    code = re.sub(r"(?<![\w.])[A-Za-z_]\w*", lookup, text)
    try:
        return float(eval(code, {"__builtins__": {}}, names))
    except (SyntaxError, ZeroDivisionError, TypeError, ValueError) as error:
        raise KitError(f"cannot evaluate '{expression}': {error}") from error


def _assignments(text):
    """name = value pairs of a SPICE parameter list; values may be braced expressions."""
    pattern = r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s]+)"
    return [(name, value.strip("'")) for name, value in re.findall(pattern, text)]


# CORNERS

def corner_parameters(process):
    """Parameters that the kit's `.lib PROCESS` section defines before its models."""
    return _corner_parameters(combined_root(), process)


@functools.lru_cache(maxsize=None)
def _corner_parameters(root, process):
    section = _section(_read(root / "sky130.lib.spice"), process)
    parameters = dict(CORNER_SWITCHES)
    for line in _joined(section).splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            for name, value in _assignments(line[6:]):
                parameters[name] = evaluate(value, parameters)
        elif line.lower().startswith(".include"):
            path = root / line.split(None, 1)[1].strip().strip('"')
            if path.name.startswith("parameters_"):
                for entry in _joined(_read(path)).splitlines():
                    entry = entry.strip()
                    if entry.lower().startswith(".param"):
                        name, value = entry[6:].split("=", 1)
                        parameters[name.strip()] = evaluate(value, parameters)
    return parameters


def mim_parameters(cap_corner):
    """Area capacitance (F/um^2) and edge growth (m) of cap_mim_m3_1 at a MIM corner (nom, low, high)."""
    return _mim_parameters(combined_root(), cap_corner)


@functools.lru_cache(maxsize=None)
def _mim_parameters(root, cap_corner):
    path = root / "continuous" / f"parameters_cap_{cap_corner}.spice"
    parameters = dict(CORNER_SWITCHES, corner_factor=1.0, process_mc_factor=1.0)
    for entry in _joined(_read(path)).splitlines():
        entry = entry.strip()
        if entry.lower().startswith(".param"):
            name, value = entry[6:].split("=", 1)
            parameters[name.strip()] = evaluate(value, parameters)
    try:
        return parameters["sw_cap_mim_ca"], parameters["sw_cap_mim_dw"]
    except KeyError as error:
        raise KitError(f"{path} has no {error.args[0]}") from None


def model_file(process):
    return _model_file(combined_root(), process)


def _model_file(root, process):
    section = _section(_read(root / "sky130.lib.spice"), process)
    for line in section.splitlines():
        if line.strip().lower().startswith(".include") and line.strip().endswith("models_fet.spice"):
            return root / line.split(None, 1)[1].strip().strip('"')
    raise KitError(f"the {process} section includes no models_fet.spice")


# DEVICES

def device_parameters(device, process, width, length):
    """BSIM4 noise parameters of one kit device (sky130_fd_pr__nfet_01v8 ...) of W x L in um.

    The bin is picked as ngspice does, from lmin <= L < lmax and wmin <= W < wmax. Values on
    the subcircuit's own instance line (the kit's corner multipliers) replace the bin's.
    """
    return dict(_device_parameters(combined_root(), device, process, float(width), float(length)))


@functools.lru_cache(maxsize=None)
def _device_models(root, device, process):
    """Subcircuit body, model name, instance-line values, type and bins of one kit device."""
    text = _joined(_read(_model_file(root, process)))
    match = re.search(rf"^\.subckt\s+{device}\s(.*?)^\.ends", text, re.M | re.I | re.S)
    if not match:
        raise KitError(f"no subcircuit {device} in the {process} models")
    body = match.group(1)
    instance = re.search(r"^M\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)(.*)$", body, re.M)
    if not instance:
        raise KitError(f"{device} holds no transistor")
    base, overrides = instance.group(1), dict(_assignments(instance.group(2)))

    bins = []
    for model in re.finditer(rf"^\.model\s+{base}\.\d+\s+[np]mos(.*)$", text, re.M | re.I):
        values = {name.lower(): value for name, value in _assignments(model.group(1))}
        if any(limit not in values for limit in BIN_LIMITS):
            continue
        bins.append(({limit: float(values[limit]) for limit in BIN_LIMITS}, values))
    kind = "n" if re.search(rf"^\.model\s+{base}\.\d+\s+nmos", text, re.M | re.I) else "p"
    return body, base, overrides, kind, bins


@functools.lru_cache(maxsize=None)
def _device_parameters(root, device, process, width, length):
    parameters = _corner_parameters(root, process)
    body, base, overrides, kind, bins = _device_models(root, device, process)

    given = {"w": width, "l": length, "nf": 1.0, "mult": 1.0}
    local = dict(parameters, **given)
    for line in body.splitlines():
        if line.strip().lower().startswith(".param"):
            for name, value in _assignments(line.strip()[6:]):
                if name.lower() in given:
                    continue
                try:
                    local[name] = evaluate(value, local)
                except KitError:
                    pass            # mismatch terms the noise never reads

    size = {"l": length * LENGTH_UNIT, "w": width * LENGTH_UNIT}
    for limits, values in bins:
        if (limits["lmin"] <= size["l"] < limits["lmax"]
                and limits["wmin"] <= size["w"] < limits["wmax"]):
            break
    else:
        raise KitError(f"no {base} bin holds W = {width} um, L = {length} um")

    result = {"device": device, "process": process, "model": base, "type": kind}
    for name in NOISE_PARAMETERS:
        value = overrides.get(name, values.get(name))
        if value is None:
            raise KitError(f"{base} ({process}, W = {width}, L = {length}) has no {name}")
        result[name] = evaluate(value, local)
    return result
