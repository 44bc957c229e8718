"""Reader for ngspice raw files (binary or ascii, real data)."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np


def _norm(name: str) -> str:
    n = name.strip().lower()
    m = re.fullmatch(r"(.+)#branch", n)
    if m:
        return f"i({m.group(1)})"
    return n


def read_raw(path) -> dict[str, np.ndarray]:
    """{vector name: values}; names lower-case, branch currents as 'i(vname)'."""
    data = Path(path).read_bytes()
    out = {}
    pos = 0
    while pos < len(data):
        head_end_b = data.find(b"Binary:\n", pos)
        head_end_a = data.find(b"Values:\n", pos)
        ends = [e for e in (head_end_b, head_end_a) if e >= 0]
        if not ends:
            break
        end = min(ends)
        binary = end == head_end_b
        head = data[pos:end].decode("latin-1")
        nvar = int(re.search(r"No\. Variables:\s*(\d+)", head).group(1))
        npts = int(re.search(r"No\. Points:\s*(\d+)", head).group(1))
        if "complex" in re.search(r"Flags:\s*(.*)", head).group(1):
            raise ValueError("complex raw data not supported")
        vars_txt = re.split(r"^Variables:", head, maxsplit=1, flags=re.M)[1].strip().splitlines()[:nvar]
        names = [_norm(v.split()[1]) for v in vars_txt]
        start = end + len(b"Binary:\n" if binary else b"Values:\n")
        if binary:
            n = nvar * npts
            arr = np.frombuffer(data, dtype="<f8", count=n, offset=start).reshape(npts, nvar)
            pos = start + 8 * n
        else:
            toks = data[start:].decode("latin-1").split()
            vals, i = [], 0
            for _ in range(npts):
                i += 1  # point index
                vals.append([float(t) for t in toks[i:i + nvar]])
                i += nvar
            arr = np.array(vals)
            pos = len(data)
        for k, nm in enumerate(names):
            out[nm] = np.array(arr[:, k])
        break  # one plot per file here
    if "time" not in out:
        raise ValueError(f"{path}: no time vector")
    return out
