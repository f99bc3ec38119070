"""The project's corners, read from its sign-off configuration and the locked limits."""

import os
import tomllib

from .errors import ModelError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "phase_rotator.toml")


def names(config=CONFIG):
    found, pending = [], [config]
    while pending:
        path = pending.pop()
        if not os.path.isfile(path):
            raise ModelError(f"{path}: no such configuration")
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
        found.extend(corner["name"] for corner in data.get("corner", []))
        if "include" in data:
            pending.append(os.path.join(ROOT, data["include"]))
    return found


def check(corner):
    known = names()
    if corner not in known:
        raise ModelError(f"unknown corner '{corner}'; the project has {', '.join(known)}")
    return corner
