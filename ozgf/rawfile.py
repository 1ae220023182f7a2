"""ngspice raw files"""
from pathlib import Path

import numpy as np
from spicelib import RawRead


class MeasurementError(RuntimeError):
    """A measurement that cannot be made from its input."""


def load(path, names):
    """Return the named vectors of a raw file as real or complex numpy arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such raw file")
    try:
        raw = RawRead(str(path), verbose=False)
        available = {name.lower(): name for name in raw.get_trace_names()}
        vectors = {}
        for name in names:
            if name.lower() not in available:
                raise MeasurementError(f"{path}: no vector {name!r} (has {sorted(available)})")
            vectors[name] = np.asarray(raw.get_trace(available[name.lower()]).get_wave())
    except MeasurementError:
        raise
    except Exception as error:
        raise MeasurementError(f"{path}: unreadable raw file ({error})") from error

    for name, wave in vectors.items():
        if wave.size < 2 or not np.all(np.isfinite(wave)):
            raise MeasurementError(f"{path}: vector {name!r} is empty or not finite")
    return vectors
