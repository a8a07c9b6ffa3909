from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawError(RuntimeError):
    pass


def read_raw(path, names):
    """Vectors of one ngspice raw file by name, with its axis under its own name."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    try:
        raw = RawRead(path, dialect="ngspice", verbose=False)
        available = raw.get_trace_names()
    except Exception as error:
        raise RawError(f"{path}: cannot be read as an ngspice raw file ({error})") from None

    missing = [name for name in names if name not in available]
    if missing:
        raise RawError(f"{path}: has no vector {', '.join(missing)} (it has {', '.join(available)})")

    vectors = {}
    try:
        for name in names:
            vectors[name] = np.array(raw.get_trace(name).get_wave())
    except Exception as error:
        raise RawError(f"{path}: vector data is cut short or garbled ({error})") from None

    points = raw.get_len()
    for name, values in vectors.items():
        if len(values) != points or points == 0:
            raise RawError(f"{path}: vector {name} has {len(values)} of {points} points")
        if not np.all(np.isfinite(values)):
            raise RawError(f"{path}: vector {name} holds a value that is not finite")
    return vectors
