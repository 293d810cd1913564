"""The model's parameters: the JSON file that the model bench (scripts/model_bench.py) writes from
block simulations at one corner.

    {"generated_by": "...", "corner": "tt",
     "c_st_f": [C1, C2, C3],      flying capacitors C_ST,k (F)
     "cp_f": [Cp1, Cp2, Cp3],     parasitic of capacitor k's two plates (F; 0 for a schematic stage)
     "r_src_ohm": R_src,          the source's output resistance at the input pin (ohm, >= 0)
     "c_load_f": C_L,             the load's decoupling (F)
     "ron": {"vmax_v": [...], "top1": [...], ..., "out": [...]},
                                  R_on of each switch (ohm), measured in place, on a grid of VMAX
                                  (V, increasing)
     "drive": {"vmax_v": [...], "q_cycle_c": [...], "i_static_a": [...]}}
                                  clock_gen's charge a cycle (C) and static current (A) drawn from
                                  VMAX, on a grid of VMAX

load_params(path) reads and checks such a file; check_params(obj) checks one built in code. Both
return a plain dict with these keys and float values, or raise ParamsError (a ValueError) naming
the file and the fault: a missing file, bad JSON, a missing or unknown key, a list of the wrong
length, a value that is not a finite number, a capacitance that is not positive (Cp may be 0, no
less), a switch resistance that is not positive, a negative source resistance, a negative drive charge or current, a VMAX grid that
does not increase.
"""
import json
import math

SWITCHES = ("top1", "bot1", "s1", "top2", "bot2", "tg12", "top3", "bot3", "tg23", "out")
KEYS = ("generated_by", "corner", "c_st_f", "cp_f", "r_src_ohm", "c_load_f", "ron", "drive")
DRIVE_KEYS = ("vmax_v", "q_cycle_c", "i_static_a")
STAGES = 3                      # N - 1 for the 1:4 stage


class ParamsError(ValueError):
    pass


def _keys(obj, wanted, where):
    if not isinstance(obj, dict):
        raise ParamsError("%s: expected an object with keys %s" % (where, ", ".join(wanted)))
    missing = [k for k in wanted if k not in obj]
    if missing:
        raise ParamsError("%s: missing key %s" % (where, ", ".join(repr(k) for k in missing)))
    unknown = sorted(k for k in obj if k not in wanted)
    if unknown:
        raise ParamsError("%s: unknown key %s" % (where, ", ".join(repr(k) for k in unknown)))


def _number(value, where, least=None, strict=True):
    """A finite number; above least (strict) or at least least."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError("%s: %r is not a number" % (where, value))
    value = float(value)
    if not math.isfinite(value):
        raise ParamsError("%s: %r is not a finite number" % (where, value))
    if least is not None and (value <= least if strict else value < least):
        raise ParamsError("%s: %g must be %s %g" % (where, value, ">" if strict else ">=", least))
    return value


def _numbers(values, where, length, least=None, strict=True):
    if not isinstance(values, list):
        raise ParamsError("%s: expected a list of numbers" % where)
    if length is not None and len(values) != length:
        raise ParamsError("%s: %d values where %d are needed" % (where, len(values), length))
    return [_number(v, "%s[%d]" % (where, i), least, strict) for i, v in enumerate(values)]


def _grid(values, where):
    """A VMAX grid: at least one point, strictly increasing."""
    if not isinstance(values, list) or not values:
        raise ParamsError("%s: expected a non-empty list of voltages" % where)
    grid = _numbers(values, where, None)
    for a, b in zip(grid, grid[1:]):
        if not b > a:
            raise ParamsError("%s: the grid does not increase (%g then %g)" % (where, a, b))
    return grid


def check_params(obj, where="parameters"):
    """The parameters as a dict of floats, or ParamsError."""
    _keys(obj, KEYS, where)
    out = {}
    for key in ("generated_by", "corner"):
        if not isinstance(obj[key], str) or not obj[key].strip():
            raise ParamsError("%s: %s must be a non-empty string" % (where, key))
        out[key] = obj[key]
    out["c_st_f"] = _numbers(obj["c_st_f"], where + ": c_st_f", STAGES, 0.0)
    out["cp_f"] = _numbers(obj["cp_f"], where + ": cp_f", STAGES, 0.0, strict=False)
    out["r_src_ohm"] = _number(obj["r_src_ohm"], where + ": r_src_ohm", 0.0, strict=False)
    out["c_load_f"] = _number(obj["c_load_f"], where + ": c_load_f", 0.0)

    ron = obj["ron"]
    _keys(ron, ("vmax_v",) + SWITCHES, where + ": ron")
    grid = _grid(ron["vmax_v"], where + ": ron: vmax_v")
    out["ron"] = {"vmax_v": grid}
    for s in SWITCHES:
        out["ron"][s] = _numbers(ron[s], "%s: ron: %s" % (where, s), len(grid), 0.0)

    drive = obj["drive"]
    _keys(drive, DRIVE_KEYS, where + ": drive")
    grid = _grid(drive["vmax_v"], where + ": drive: vmax_v")
    out["drive"] = {"vmax_v": grid}
    for key in DRIVE_KEYS[1:]:
        out["drive"][key] = _numbers(drive[key], "%s: drive: %s" % (where, key), len(grid), 0.0,
                                     strict=False)
    return out


def _no_constant(name):
    raise ParamsError("%s is not a number JSON allows" % name)


def load_params(path):
    """Read and check the parameter file at path."""
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise ParamsError("cannot read the parameter file %s: %s" % (path, e.strerror or e))
    try:
        obj = json.loads(text, parse_constant=_no_constant)
    except json.JSONDecodeError as e:
        raise ParamsError("%s is not valid JSON: %s" % (path, e))
    except ParamsError as e:
        raise ParamsError("%s: %s" % (path, e))
    return check_params(obj, str(path))
