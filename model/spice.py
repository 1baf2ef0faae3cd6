import re
from pathlib import Path

import numpy as np

from .plant import ModelError


# NETLIST TEXT

def subckt_ports(path, name):
    """Port names of a subcircuit, continuation lines included."""
    text = Path(path).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*?)(?=^[^+])", text, re.M | re.S | re.I)
    if match is None:
        raise ModelError(f"{Path(path).name} has no subcircuit {name}")
    words = match.group(1).replace("\n+", " ").split()
    return [word for word in words if "=" not in word]


def instance(label, subckt, ports, nets):
    """Instance line with each port joined to nets[port.lower()]; a port without a net is an error."""
    missing = [port for port in ports if port.lower() not in nets]
    if missing:
        raise ModelError(f"{subckt}: no net for port " + ", ".join(missing))
    words = [label] + [nets[port.lower()] for port in ports] + [subckt]
    lines, line = [], ""
    for word in words:
        if len(line) + len(word) > 95:
            lines.append(line)
            line = "+"
        line += (" " if line else "") + word
    lines.append(line)
    return "\n".join(lines)


def bus(prefix, width, net_prefix=None):
    net_prefix = prefix.lower() if net_prefix is None else net_prefix
    return {f"{prefix.lower()}{k}": f"{net_prefix}{k}" for k in range(width)}


def kit_cell_names(paths):
    names = set()
    for path in paths:
        names.update(re.findall(r"\bsky130_fd_sc_hd__\w+", Path(path).read_text()))
    return sorted(names)


# WAVEFORMS

def rising_crossings(time, value, level=0.0):
    """Rising crossings of level, each placed by inverse cubic interpolation through four points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    index = index[(index >= 1) & (index <= len(value) - 3)]
    found = []
    for i in index:
        x = value[i - 1:i + 3]
        t = time[i - 1:i + 3]
        if len(set(x)) < 4:
            found.append(t[1] + (t[2] - t[1]) * (-x[1]) / (x[2] - x[1]))
            continue
        found.append(_inverse_cubic(x, t))
    return np.array(found)


def _inverse_cubic(x, t):
    """t at x = 0 from the Lagrange polynomial of t in x through four points."""
    total = 0.0
    for j in range(4):
        term = t[j]
        for m in range(4):
            if m != j:
                term *= (0.0 - x[m]) / (x[j] - x[m])
        total += term
    return total


def window_frequency(edges, start, stop):
    """Periods over time between the first and last edge inside the window."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise ModelError(f"{len(inside)} oscillator edges between {start * 1e9:.3f} and {stop * 1e9:.3f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def read_columns(path, count):
    """A wrdata file with a single time scale and count vectors."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path.name} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise ModelError(f"{path.name}: unreadable ({error})")
    if data.shape[0] < 4 or data.shape[1] != count + 1 or not np.all(np.isfinite(data)):
        raise ModelError(f"{path.name}: expected {count + 1} finite columns")
    return data[:, 0], [data[:, k + 1] for k in range(count)]
