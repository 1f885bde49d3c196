"""Corner headers for design-time runs, read from the locked limits so they match sign-off."""

import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "trolleylink.limits.toml"

# project parameters that the locked corners leave out
# slicer_wire scales the wire load of rx_integrator, rx_strongarm and rx_bias (1 is the corners' cwire)
DEFAULTS = {"slicer_wire": 1}


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(name):
    """Models, temperature and parameters of one corner, as signoff writes them."""
    try:
        corner = corners()[name]
    except KeyError:
        raise SystemExit(f"unknown corner {name!r}; the limits define {', '.join(corners())}") from None
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [
        f".include {pdk}/asap7/models/ngspice/7nm_{corner['process'].upper()}.pm",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"
