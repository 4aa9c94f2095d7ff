# =============================================================================
# plant_params.py   GRIFO plant parameter file, written and read
# =============================================================================

import math
import os
import re
from pathlib import Path

BANDS      = 16
POINTS_MAX = 64
LINE_MAX   = 16383

# (key, sign): 1 positive, 0 zero or positive, -1 any
SCALARS = (
    ("f_ref",          1),
    ("vdd",            1),
    ("temp",          -1),
    ("icp",            0),
    ("offset",         0),
    ("icoarse",        0),
    ("rb",             1),
    ("vpump_dc",       0),
    ("c2",             1),
    ("r3",             1),
    ("c3",             1),
    ("r6",             1),
    ("c4",             1),
    ("ccoarse",        1),
    ("pfd_reset",      0),
    ("window",         0),
    ("late_on",        0),
    ("early_on",       0),
    ("late_off",       0),
    ("early_off",      0),
    ("divider_delay",  0),
    ("vc_low",         0),
    ("vc_high",        0),
)
INTEGERS = ("bands", "band_points")
TABLES = tuple(f"band{band}_{name}" for band in range(BANDS) for name in ("vc", "f"))
GAINS = tuple(f"band{band}_kf" for band in range(BANDS))
KEYS = tuple(key for key, _ in SCALARS) + INTEGERS + tuple(
    key for band in range(BANDS) for key in (f"band{band}_vc", f"band{band}_f", f"band{band}_kf"))

# the model's own keys, which the plant does not read
MODEL_ONLY = {"corner", "beta", "pfd_delay", "divider_fmax", "ring_noise", "pump_noise",
              "buffer_noise", "reference_noise"} | {f"band{band}_kc" for band in range(BANDS)}

NUMBER = re.compile(r"[0-9+\-.eE]+")


# -----------------------------------------------------------------------------
# Writing
# -----------------------------------------------------------------------------

def _text(value):
    if isinstance(value, bool):
        raise ValueError(f"{value!r} is not a number")
    if isinstance(value, int):
        return str(value)
    number = float(value)
    if not math.isfinite(number):
        raise ValueError(f"{value!r} is not a finite number")
    return repr(number)


def write(path, params):
    """Write the plant's keys of params to path; read it back, and remove it if it does not read."""
    path = Path(path)
    unknown = sorted(set(params) - set(KEYS) - MODEL_ONLY)
    if unknown:
        raise ValueError(f"{path}: unknown key {unknown[0]!r} in the parameters")
    missing = [key for key in KEYS if key not in params]
    if missing:
        raise ValueError(f"{path}: key {missing[0]!r} is missing from the parameters")

    lines = ["# GRIFO plant parameters" + (f" at {params['corner']}" if "corner" in params else "")]
    for key in KEYS:
        value = params[key]
        try:
            if key in TABLES:
                text = " ".join(_text(item) for item in value)
            else:
                text = _text(value)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{path}: key {key!r}: {error}") from None
        lines.append(f"{key:<14} = {text}")
    path.write_text("\n".join(lines) + "\n")

    try:
        read(path)
    except ValueError:
        os.remove(path)
        raise


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def _number(token, key, where):
    if not NUMBER.fullmatch(token):
        raise ValueError(f"{where}: value '{token}' of key '{key}' is not a number")
    try:
        value = float(token)
    except ValueError:
        raise ValueError(f"{where}: value '{token}' of key '{key}' is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{where}: value '{token}' of key '{key}' is not a number")
    return value


def read(path):
    """The file's keys as a dict: scalars as floats, bands and band_points as ints, tables as lists."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot open: {error.strerror}") from None

    values, lines = {}, {}
    text = data.split(b"\n")
    if text and text[-1] == b"":
        text.pop()
    for number, raw in enumerate(text, start=1):
        where = f"{path}:{number}"
        if b"\0" in raw:
            raise ValueError(f"{where}: line holds a NUL character")
        if len(raw) > LINE_MAX:
            raise ValueError(f"{where}: line longer than {LINE_MAX} characters")
        line = raw.decode("latin-1").split("#", 1)[0].strip()
        if not line:
            continue

        # key
        if "=" not in line:
            raise ValueError(f"{where}: expected 'key = value', got '{line}'")
        key, _, rest = line.partition("=")
        key = key.strip()
        if not key:
            raise ValueError(f"{where}: no key before '='")
        if any(character.isspace() for character in key):
            raise ValueError(f"{where}: key '{key}' contains a space")
        if key not in KEYS:
            raise ValueError(f"{where}: unknown key '{key}'")
        if key in lines:
            raise ValueError(f"{where}: key '{key}' repeated (first on line {lines[key]})")
        lines[key] = number

        # values
        tokens = rest.split()
        capacity = POINTS_MAX if key in TABLES else 1
        if len(tokens) > capacity:
            raise ValueError(f"{where}: key '{key}' has more than {POINTS_MAX} values" if key in TABLES
                             else f"{where}: key '{key}' takes one value")
        if not tokens:
            raise ValueError(f"{where}: key '{key}' has no value")
        numbers = [_number(token, key, where) for token in tokens]
        values[key] = numbers if key in TABLES else numbers[0]

    # every key once
    for key in KEYS:
        if key not in values:
            raise ValueError(f"{path}:{len(text)}: file ends without key '{key}'")

    # scalars
    for key, sign in SCALARS:
        if sign > 0 and values[key] <= 0:
            raise ValueError(f"{path}:{lines[key]}: key '{key}' must be positive")
        if sign == 0 and values[key] < 0:
            raise ValueError(f"{path}:{lines[key]}: key '{key}' must not be negative")
    if values["bands"] != BANDS:
        raise ValueError(f"{path}:{lines['bands']}: bands must be {BANDS}")
    points = values["band_points"]
    if points != math.floor(points) or not 2 <= points <= POINTS_MAX:
        raise ValueError(f"{path}:{lines['band_points']}: band_points must be a whole number from 2 to {POINTS_MAX}")
    values["bands"] = BANDS
    values["band_points"] = points = int(points)

    # band tables
    for band in range(BANDS):
        for name in ("vc", "f"):
            key = f"band{band}_{name}"
            if len(values[key]) != points:
                raise ValueError(f"{path}:{lines[key]}: {key} has {len(values[key])} values, "
                                 f"band_points is {points}")
        coarse = values[f"band{band}_vc"]
        if any(b <= a for a, b in zip(coarse, coarse[1:])):
            raise ValueError(f"{path}:{lines[f'band{band}_vc']}: band{band}_vc is not ascending")
    return {key: values[key] for key in KEYS}
