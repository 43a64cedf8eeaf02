# ---------------------------------------------------------------------------
# rawfile.py  ngspice raw-file reading with integrity checks
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import numpy as np
from spicelib import RawRead

from ratcol import MeasureError


def _header_points(path):
    with open(path, "rb") as handle:
        head = handle.read(65536)
    match = re.search(rb"No\. Points:\s*(\d+)", head)
    if not match:
        raise MeasureError(f"{path}: no point count in the raw header")
    return int(match.group(1))


class Waves:
    """Traces of one transient raw file, by lower-case name."""

    def __init__(self, path):
        self.path = Path(path)
        if not self.path.is_file():
            raise MeasureError(f"{self.path}: raw file missing")
        points = _header_points(self.path)
        try:
            raw = RawRead(str(self.path), verbose=False)
        except Exception as error:
            raise MeasureError(f"{self.path}: unreadable raw file ({error})") from error
        self.names = {name.lower(): name for name in raw.get_trace_names()}
        if "time" not in self.names:
            raise MeasureError(f"{self.path}: no time axis")
        self._raw = raw
        self.time = np.abs(self._trace("time"))
        if len(self.time) != points:
            raise MeasureError(f"{self.path}: {len(self.time)} points read, header says {points}")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{self.path}: time axis garbled")

    def _trace(self, key):
        try:
            return np.asarray(self._raw.get_trace(self.names[key]).get_wave(), dtype=float)
        except MeasureError:
            raise
        except Exception as error:
            raise MeasureError(f"{self.path}: {key} unreadable ({error})") from error

    def __contains__(self, name):
        return self._key(name) in self.names

    @staticmethod
    def _key(name):
        name = name.lower()
        return name if name.startswith(("v(", "i(")) or name == "time" else f"v({name})"

    def __getitem__(self, name):
        key = self._key(name)
        if key not in self.names:
            raise MeasureError(f"{self.path}: node {name} not saved")
        wave = self._trace(key)
        if not np.all(np.isfinite(wave)):
            raise MeasureError(f"{self.path}: {name} holds non-numbers")
        return wave
