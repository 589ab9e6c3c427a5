"""The block record: what the transistor benches measured at one corner, as
the model and the logic bench read it.

One record a corner, a TOML file. The `model` and `lane` benches write it
from their own block simulations (`[meta] source = "schematic"`); the logic
bench's cases in tests/cases/ are records written by hand or copied from a
run (`source = "case"`, with the run that gave the values in `run`).
Every key carries its unit in its name. SCHEMA lists every key with its kind
and meaning; a record with a key missing, a key unknown, a wrong kind, a
list of the wrong length or a non-finite number is refused (ParamsError),
never filled in with a guess.

Kinds: "float", "int", "str", "floats" (a list of two or more numbers),
"floatsN" (exactly N numbers).
"""
from __future__ import annotations

import math
import tomllib
from pathlib import Path


class ParamsError(ValueError):
    """A block record is missing, garbled or incomplete."""


# section -> key -> (kind, meaning)
SCHEMA: dict[str, dict[str, tuple[str, str]]] = {
    "meta": {
        "corner": ("str", "corner name (tt, slow, fast) or a case's name"),
        "source": ("str", "schematic (measured by a bench run) or case (a test input)"),
        "run": ("str", "the command that produced the values"),
        "seed": ("int", "mismatch seed of the lane's draw (-1: no mismatch)"),
        "temp_c": ("float", "temperature of the corner, in degrees C (the noise's kT)"),
    },
    "ring": {
        "band_hz": ("floats16", "ring (I output) frequency per band 0..15 at vctrl = vhold_v"),
        "vhold_v": ("float", "loop voltage at which the band search counts (power-up value)"),
        "tune_band": ("int", "band whose tuning curve follows"),
        "tune_vctrl_v": ("floats", "loop voltages of the tuning curve, rising"),
        "tune_f_hz": ("floats", "ring frequency at tune_vctrl_v in tune_band"),
        "lock_vctrl_v": ("float", "loop voltage bisected to 4 GHz in tune_band"),
        "kvco_hz_per_v": ("float", "dF/dvctrl at lock_vctrl_v"),
        "kcm_hz_per_v": ("float", "dF/d(loop common mode) at lock_vctrl_v"),
        "stages": ("int", "delay stages in the ring (circuits/ring.sp)"),
        "stage_tail_a": ("float", "tail current of one delay stage at lock (band code included)"),
        "load_ohm": ("float", "load resistance on one stage output at the lock band (base load "
                     "parallel to the band's segments, corner value)"),
        "swing_v": ("float", "single-ended peak-to-peak swing of a stage output at lock"),
        "slew_v_per_s": ("float", "largest |dv/dt| of a stage output (single-ended) at lock"),
        "pair_noise_a2_per_hz": ("float", "white drain-current noise density of one switching "
                                 "pair device biased at half the stage tail current (the kit's "
                                 "noise model at the corner)"),
    },
    "filter": {
        "rz_ohm": ("float", "series resistor of the floating filter (corner value)"),
        "cz_f": ("float", "series capacitor of the floating filter"),
        "c2_f": ("float", "ripple capacitor across the filter"),
        "ccm_f": ("float", "capacitance from each loop node to vss (filter, pumps, varactors)"),
    },
    "pll": {
        "up_a": ("float", "PLL pump current with up on, into the filter (differential)"),
        "dn_a": ("float", "PLL pump current with dn on"),
        "idle_vctrl_v": ("floats", "loop voltages of the idle and hold curves"),
        "idle_a": ("floats", "PLL pump current, enabled, no pulses, at idle_vctrl_v (this seed)"),
        "hold_a": ("floats", "PLL pump current, disabled (en = 0), at idle_vctrl_v"),
        "pd_phase_ui": ("floats", "data-edge phase against the clock's rising edge, in UI: the "
                        "data crossing at the detector's data input minus the rising edge "
                        "at its clock input (0.5: the clock edge mid-bit)"),
        "pd_current_a": ("floats", "average pump current into the filter at pd_phase_ui (PRBS7), "
                         "less the pump's idle current at the held loop voltage (the pulse "
                         "part; the model adds idle_a at its own vctrl)"),
        "pd_zero_ui": ("float", "phase at which pd_current_a crosses zero"),
    },
    "fll": {
        "up_a": ("float", "FLL pump current with up on"),
        "dn_a": ("float", "FLL pump current with dn on"),
        "idle_a": ("floats", "FLL pump current, enabled, no pulses, at pll.idle_vctrl_v"),
        "hold_a": ("floats", "FLL pump current, disabled, at pll.idle_vctrl_v"),
        "fd_offset_pct": ("floats", "data rate above twice the ring frequency, in %"),
        "fd_current_a": ("floats", "average FLL pump current into the filter at fd_offset_pct"),
    },
    "hold": {
        "dvctrl_v_per_s": ("float", "drift of the held loop voltage (differential) in idle"),
        "dvcm_v_per_s": ("float", "drift of the held loop common mode in idle"),
    },
    "frontend": {
        "pulse_dt_s": ("float", "time step of pulse_v"),
        "pulse_v": ("floats", "1-UI pulse response at the la input (differential), from the TX "
                    "EMF at its full swing: the response to one 1 among 0s less the steady "
                    "response to all 0s, from before the pulse arrives until it has settled"),
        "la_vin_v": ("floats", "la DC input (differential), rising"),
        "la_vout_v": ("floats", "la DC output at la_vin_v"),
        "offset_code_v": ("floats64", "pad-referred offset per offset code 0..63 at this seed"),
        "noise_vrms": ("float", "input-referred noise at the pads, rms, over the la's band"),
        "gain_dc": ("float", "DC differential gain from the pads to the la input (term, ctle)"),
        "noise_la_in_vrms": ("float", "rms noise at the la input (differential, from .noise at "
                             "the corner): the la's output noise over its small-signal gain, "
                             "integrated over the la's band"),
    },
}


def _check(section: str, key: str, kind: str, v):
    where = f"[{section}] {key}"
    if kind == "str":
        if not isinstance(v, str) or not v:
            raise ParamsError(f"{where}: expected a non-empty string, got {v!r}")
        return v
    if kind == "int":
        if isinstance(v, bool) or not isinstance(v, int):
            raise ParamsError(f"{where}: expected an integer, got {v!r}")
        return v
    if kind == "float":
        if isinstance(v, bool) or not isinstance(v, (int, float)) or not math.isfinite(v):
            raise ParamsError(f"{where}: expected a finite number, got {v!r}")
        return float(v)
    if kind.startswith("floats"):
        n = int(kind[6:]) if kind[6:] else None
        if not isinstance(v, list):
            raise ParamsError(f"{where}: expected a list of numbers, got {v!r}")
        out = [_check(section, key, "float", x) for x in v]
        if n is not None and len(out) != n:
            raise ParamsError(f"{where}: {len(out)} numbers, expected {n}")
        if n is None and len(out) < 2:
            raise ParamsError(f"{where}: expected two or more numbers")
        return out
    raise ParamsError(f"unknown kind {kind!r} for {where}")


def validate(rec: dict) -> dict:
    """The record with every value checked (and lists of numbers as floats)."""
    if not isinstance(rec, dict):
        raise ParamsError("a record is a table of sections")
    unknown = set(rec) - set(SCHEMA)
    if unknown:
        raise ParamsError(f"unknown sections {sorted(unknown)}")
    out = {}
    for section, keys in SCHEMA.items():
        if section not in rec or not isinstance(rec[section], dict):
            raise ParamsError(f"missing section [{section}]")
        extra = set(rec[section]) - set(keys)
        if extra:
            raise ParamsError(f"[{section}]: unknown keys {sorted(extra)}")
        out[section] = {}
        for key, (kind, _) in keys.items():
            if key not in rec[section]:
                raise ParamsError(f"[{section}]: missing {key}")
            out[section][key] = _check(section, key, kind, rec[section][key])
    if out["meta"]["source"] not in ("schematic", "case"):
        raise ParamsError(f"[meta] source must be schematic or case, got {out['meta']['source']!r}")
    for sec, a, b in (("ring", "tune_vctrl_v", "tune_f_hz"), ("pll", "idle_vctrl_v", "idle_a"),
                      ("pll", "idle_vctrl_v", "hold_a"), ("pll", "pd_phase_ui", "pd_current_a"),
                      ("fll", "fd_offset_pct", "fd_current_a"),
                      ("frontend", "la_vin_v", "la_vout_v")):
        if len(out[sec][a]) != len(out[sec][b]):
            raise ParamsError(f"[{sec}] {a} and {b} differ in length")
    for sec, key in (("fll", "idle_a"), ("fll", "hold_a")):
        if len(out[sec][key]) != len(out["pll"]["idle_vctrl_v"]):
            raise ParamsError(f"[{sec}] {key}: one value per pll.idle_vctrl_v expected")
    for sec, a in (("ring", "tune_vctrl_v"), ("pll", "idle_vctrl_v"), ("pll", "pd_phase_ui"),
                   ("fll", "fd_offset_pct"), ("frontend", "la_vin_v")):
        xs = out[sec][a]
        if any(x2 <= x1 for x1, x2 in zip(xs, xs[1:])):
            raise ParamsError(f"[{sec}] {a} must rise")
    return out


# What the eye (model/pda.py eye) and the timing margin (model/budget.py
# timing_margin, with model/loop.py record_loop) read of a record: a record
# that holds these keys (validate_part) is enough for them; the model
# bench's run at doubled wire loads measures only these.
MARGIN_KEYS: dict[str, tuple[str, ...]] = {
    "meta": ("corner", "source", "run", "seed", "temp_c"),
    "ring": ("lock_vctrl_v", "kvco_hz_per_v", "stages", "stage_tail_a", "load_ohm", "swing_v",
             "slew_v_per_s", "pair_noise_a2_per_hz"),
    "filter": ("rz_ohm", "cz_f", "c2_f", "ccm_f"),
    "pll": ("up_a", "dn_a", "idle_vctrl_v", "idle_a", "pd_phase_ui", "pd_current_a",
            "pd_zero_ui"),
    "fll": ("hold_a",),
    "frontend": ("pulse_dt_s", "pulse_v", "la_vin_v", "la_vout_v", "offset_code_v",
                 "noise_vrms", "gain_dc", "noise_la_in_vrms"),
}


def validate_part(rec: dict, keys: dict) -> dict:
    """Like validate, for a record that need hold only KEYS ({section: key
    names}, e.g. MARGIN_KEYS): every section and key of KEYS must be there
    and is checked; any other key of the schema that is there is checked as
    well; a section or key the schema does not know is refused. The checks
    between keys (equal lengths, rising tables) run where both keys are
    there. Returns the sections of REC, checked (lists as floats)."""
    if not isinstance(rec, dict):
        raise ParamsError("a record is a table of sections")
    if not isinstance(keys, dict) or not keys:
        raise ParamsError(f"validate_part: keys {keys!r} is not {{section: key names}}")
    for section, names in keys.items():
        if section not in SCHEMA or any(k not in SCHEMA[section] for k in names):
            raise ParamsError(f"validate_part: [{section}] {names!r} is not in the schema")
    unknown = set(rec) - set(SCHEMA)
    if unknown:
        raise ParamsError(f"unknown sections {sorted(unknown)}")
    out = {}
    for section, names in keys.items():
        if section not in rec or not isinstance(rec[section], dict):
            raise ParamsError(f"missing section [{section}]")
    for section, body in rec.items():
        if not isinstance(body, dict):
            raise ParamsError(f"[{section}] is not a table")
        extra = set(body) - set(SCHEMA[section])
        if extra:
            raise ParamsError(f"[{section}]: unknown keys {sorted(extra)}")
        for key in keys.get(section, ()):
            if key not in body:
                raise ParamsError(f"[{section}]: missing {key}")
        out[section] = {key: _check(section, key, SCHEMA[section][key][0], v)
                        for key, v in body.items()}
    if "source" in out.get("meta", {}) and out["meta"]["source"] not in ("schematic", "case"):
        raise ParamsError(f"[meta] source must be schematic or case, got {out['meta']['source']!r}")

    def has(sec, key):
        return key in out.get(sec, {})
    for sec, a, b in (("ring", "tune_vctrl_v", "tune_f_hz"), ("pll", "idle_vctrl_v", "idle_a"),
                      ("pll", "idle_vctrl_v", "hold_a"), ("pll", "pd_phase_ui", "pd_current_a"),
                      ("fll", "fd_offset_pct", "fd_current_a"),
                      ("frontend", "la_vin_v", "la_vout_v")):
        if has(sec, a) and has(sec, b) and len(out[sec][a]) != len(out[sec][b]):
            raise ParamsError(f"[{sec}] {a} and {b} differ in length")
    for sec, key in (("fll", "idle_a"), ("fll", "hold_a")):
        if has(sec, key) and has("pll", "idle_vctrl_v") \
                and len(out[sec][key]) != len(out["pll"]["idle_vctrl_v"]):
            raise ParamsError(f"[{sec}] {key}: one value per pll.idle_vctrl_v expected")
        if has(sec, key) and not has("pll", "idle_vctrl_v"):
            raise ParamsError(f"[{sec}] {key} without pll.idle_vctrl_v")
    for sec, a in (("ring", "tune_vctrl_v"), ("pll", "idle_vctrl_v"), ("pll", "pd_phase_ui"),
                   ("fll", "fd_offset_pct"), ("frontend", "la_vin_v")):
        xs = out.get(sec, {}).get(a)
        if xs is not None and any(x2 <= x1 for x1, x2 in zip(xs, xs[1:])):
            raise ParamsError(f"[{sec}] {a} must rise")
    return out


def load(path) -> dict:
    """Read and validate the record at PATH."""
    p = Path(path)
    if not p.exists():
        raise ParamsError(f"no block record at {p}")
    try:
        with open(p, "rb") as fh:
            rec = tomllib.load(fh)
    except tomllib.TOMLDecodeError as exc:
        raise ParamsError(f"{p}: not TOML: {exc}") from exc
    return validate(rec)


def _toml_value(v) -> str:
    if isinstance(v, str):
        return '"' + v.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(v, bool):
        raise ParamsError("booleans are not part of a record")
    if isinstance(v, int):
        return str(v)
    if isinstance(v, float):
        return repr(v)
    if isinstance(v, (list, tuple)):
        return "[" + ", ".join(_toml_value(float(x)) for x in v) + "]"
    raise ParamsError(f"cannot write {v!r}")


def dump(rec: dict, path, header: str = "") -> None:
    """Validate REC and write it as TOML to PATH (HEADER as comment lines)."""
    rec = validate(rec)
    lines = [f"# {ln}" if ln else "#" for ln in header.splitlines()]
    for section, keys in SCHEMA.items():
        lines.append(f"\n[{section}]")
        for key in keys:
            lines.append(f"{key} = {_toml_value(rec[section][key])}")
    Path(path).write_text("\n".join(lines).lstrip("\n") + "\n")
