"""Reader of ngspice raw files (binary and ASCII): real transient or DC data, and
complex AC data.

    read_raw(path)    -> dict name -> numpy array, names lower-cased, with 'time' when present
    read_ac_raw(path) -> the same for a complex (AC) file: complex arrays, 'frequency' real

A file that is missing, cut short, garbled or holds no data raises RawError, with
what was wrong: a reading is never made up from a partial file.
"""

from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that can't be read whole."""


def _header(data: bytes, path):
    """Return (fields, variables, body offset, binary flag)."""
    fields = {}
    names = []
    pos = 0
    n_vars = None
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError(f"{path}: header ends before its data section")
        line = data[pos:end].decode("latin-1").rstrip("\r")
        pos = end + 1
        key, sep, value = line.partition(":")
        if not sep:
            raise RawError(f"{path}: unparsed header line {line!r}")
        key = key.strip().lower()
        if key in ("binary", "values"):
            if n_vars is None or len(names) != n_vars:
                raise RawError(f"{path}: the variable list is incomplete")
            return fields, names, pos, key == "binary"
        if key == "variables":
            if n_vars is None:
                raise RawError(f"{path}: variables listed before their count")
            for _ in range(n_vars):
                end = data.find(b"\n", pos)
                if end < 0:
                    raise RawError(f"{path}: variable list cut short")
                parts = data[pos:end].decode("latin-1").split()
                pos = end + 1
                if len(parts) < 3:
                    raise RawError(f"{path}: unparsed variable line {parts!r}")
                names.append(parts[1].lower())
            continue
        fields[key] = value.strip()
        if key == "no. variables":
            n_vars = int(value)


def read_raw(path):
    """Read the first plot of an ngspice raw file of real data into a dict of arrays."""
    return _read(path, complex_data=False)


def read_ac_raw(path):
    """Read the first plot of a complex (AC) ngspice raw file into a dict of complex
    arrays; the scale 'frequency' comes back real, and must be positive and rising."""
    out = _read(path, complex_data=True)
    if "frequency" not in out:
        raise RawError(f"{path}: no frequency vector")
    f = out["frequency"]
    if np.any(f.imag != 0) or np.any(f.real <= 0) or np.any(np.diff(f.real) <= 0):
        raise RawError(f"{path}: the frequency vector is not positive and rising")
    out["frequency"] = f.real.copy()
    return out


def _read(path, complex_data):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty raw file")
    fields, names, pos, binary = _header(data, path)
    is_complex = "complex" in fields.get("flags", "").lower()
    if is_complex != complex_data:
        raise RawError(f"{path}: {'complex' if is_complex else 'real'} data, "
                       f"{'complex' if complex_data else 'real'} expected")
    width = 2 if is_complex else 1
    try:
        n_points = int(fields["no. points"])
    except (KeyError, ValueError) as exc:
        raise RawError(f"{path}: no point count in the header") from exc
    n_vars = len(names)
    if n_points <= 0 or n_vars == 0:
        raise RawError(f"{path}: the file holds no data")
    if binary:
        need = n_points * n_vars * 8 * width
        body = data[pos:pos + need]
        if len(body) < need:
            raise RawError(
                f"{path}: truncated, {len(body)} of {need} data bytes "
                f"({len(body) // (8 * width * n_vars)} of {n_points} points)")
        table = np.frombuffer(body, dtype="<f8" if width == 1 else "<c16").reshape(n_points, n_vars)
    else:
        tokens = data[pos:].decode("latin-1").split()
        table = np.empty((n_points, n_vars), dtype=float if width == 1 else complex)
        k = 0
        try:
            for p in range(n_points):
                if int(tokens[k]) != p:
                    raise RawError(f"{path}: point {p} out of order")
                k += 1
                for v in range(n_vars):
                    if width == 1:
                        table[p, v] = float(tokens[k])
                    else:
                        re, im = tokens[k].split(",")
                        table[p, v] = complex(float(re), float(im))
                    k += 1
        except (IndexError, ValueError) as exc:
            raise RawError(f"{path}: ASCII data cut short or garbled at point {p}") from exc
    if not np.all(np.isfinite(table)):
        raise RawError(f"{path}: data holds NaN or infinite values")
    return {name: table[:, i].copy() for i, name in enumerate(names)}
