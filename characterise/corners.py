"""Corners as the locked sign-off limits give them."""

import tomllib
from pathlib import Path

LIMITS = ("signoff/evertemp.limits.toml", "signoff/evertemp-corners.limits.toml")

MODEL_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}


class CornerError(Exception):
    pass


class Corner:
    def __init__(self, name, process, vdd, temp, lib):
        if process not in MODEL_SECTIONS:
            raise CornerError(f"corner {name}: no thick-oxide model section for process {process}")
        self.name = name
        self.process = process
        self.vdd = float(vdd)
        self.temp = float(temp)
        self.lib = lib


def load(root, name):
    for limits in LIMITS:
        path = Path(root) / limits
        if not path.is_file():
            raise CornerError(f"no limits file {limits}")
        with path.open("rb") as handle:
            table = tomllib.load(handle)
        for entry in table.get("corner", []):
            if entry.get("name") == name:
                libs = entry.get("lib", [])
                if len(libs) != 1:
                    raise CornerError(f"corner {name}: expected one lib file, {limits} gives {len(libs)}")
                return Corner(name, entry["process"], entry["vdd"], entry["temp"], libs[0])
    raise CornerError(f"no corner {name} in {', '.join(LIMITS)}")
