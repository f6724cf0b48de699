"""Device sizes of a drawn cell"""

import tomllib
from dataclasses import dataclass
from pathlib import Path


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    fingers: int

    @property
    def total_width(self):
        return self.w * self.fingers

    @property
    def ratio(self):
        return self.total_width / self.l

    @property
    def area(self):
        return self.total_width * self.l


@dataclass(frozen=True)
class Subtractor:
    kit: str
    m1: Device
    m2: Device
    m3: Device


def _device(table, name, source):
    try:
        entry = table[name]
        device = Device(float(entry["w"]), float(entry["l"]), int(entry["fingers"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{source}: device {name} needs numbers w, l and fingers ({error})") from None
    if device.w <= 0 or device.l <= 0 or device.fingers < 1:
        raise DesignError(f"{source}: device {name} has a size that is not positive")
    return device


def read_toml(path, error, missing):
    """Read a TOML file, raising the caller's error for a missing or garbled one."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as garbled:
        raise error(f"{path}: not TOML ({garbled})") from None


def load_subtractor(path):
    table = read_toml(path, DesignError, "no such sizes file")
    if "kit" not in table:
        raise DesignError(f"{path}: no kit named")
    return Subtractor(table["kit"], *(_device(table, name, path) for name in ("m1", "m2", "m3")))
