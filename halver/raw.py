"""Reader for ngspice raw files (binary and ASCII), holding the data as a memory map."""

import re
from pathlib import Path

import numpy as np


class RawError(Exception):
    """A raw file that is missing, cut short or not understood."""


class Plot:
    def __init__(self, name, flags, names, kinds, data):
        self.name, self.flags, self.names, self.kinds = name, flags, names, kinds
        self.data = data
        self.index = {vector.lower(): number for number, vector in enumerate(names)}

    def __len__(self):
        return self.data.shape[0]

    def __contains__(self, vector):
        return self.find(vector) is not None

    def find(self, vector):
        key = vector.lower().strip()
        if key in self.index:
            return self.index[key]

        # v(net) may be asked for as net, and i(vsrc) as vsrc#branch
        if match := re.fullmatch(r"v\((.*)\)", key):
            return self.index.get(match[1])
        if match := re.fullmatch(r"(.*)#branch", key):
            return self.index.get(f"i({match[1]})")
        return self.index.get(f"v({key})")

    def column(self, vector):
        number = self.find(vector)
        if number is None:
            raise RawError(f"no vector {vector!r} in the raw file (plot '{self.name}', {len(self.names)} vectors)")
        values = np.asarray(self.data[:, number])
        if np.iscomplexobj(values):
            raise RawError(f"vector {vector!r} is complex; a real (transient) plot is needed")
        return np.array(values, dtype=float)

    def node(self, net):
        """Voltage of a net, with ground (0) as zeros."""
        if net == "0":
            return np.zeros(len(self))
        return self.column(f"v({net})")

    @property
    def time(self):
        if not self.names or self.names[0].lower() != "time":
            raise RawError(f"plot '{self.name}' has no time vector; it is not a transient")
        time = self.column("time")
        if len(time) < 2 or np.any(np.diff(time) < 0):
            raise RawError(f"plot '{self.name}': time is not increasing")
        return time


def read(path, plot=None):
    """The plot of a raw file, by default the last transient in it."""
    plots = read_all(path)
    if plot is not None:
        chosen = [each for each in plots if each.name.lower() == plot.lower()]
        if not chosen:
            raise RawError(f"{path}: no plot named {plot!r}; there are {', '.join(each.name for each in plots)}")
        return chosen[-1]
    transient = [each for each in plots if each.names and each.names[0].lower() == "time"]
    if not transient:
        raise RawError(f"{path}: no transient plot in the raw file")
    return transient[-1]


def read_all(path):
    path = Path(path)
    if not path.exists():
        raise RawError(f"no raw file at {path}")
    size = path.stat().st_size
    plots = []
    with path.open("rb") as stream:
        while stream.tell() < size:
            plots.append(_read_plot(stream, path, size))
            while stream.tell() < size and stream.peek(1)[:1] in (b"\n", b"\r", b" "):
                stream.read(1)
    if not plots:
        raise RawError(f"{path} is empty")
    return plots


def _read_plot(stream, path, size):
    header = {}
    names, kinds = [], []
    while True:
        line = stream.readline()
        if not line:
            raise RawError(f"{path}: the header ends before its data")
        text = line.decode("latin-1").rstrip("\r\n")
        key, _, value = text.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = _count(header, "no. variables", path)
            for _ in range(count):
                words = stream.readline().decode("latin-1").split()
                if len(words) < 3:
                    raise RawError(f"{path}: a garbled variable line in the header")
                names.append(words[1])
                kinds.append(words[2])
        elif key in ("binary", "values"):
            break
        elif key:
            header[key] = value.strip()

    count, points = _count(header, "no. variables", path), _count(header, "no. points", path)
    flags = header.get("flags", "real").lower()
    complex_data = "complex" in flags
    if key == "binary":
        dtype = np.complex128 if complex_data else np.float64
        width = count * np.dtype(dtype).itemsize
        start = stream.tell()
        if start + width * points > size:
            raise RawError(f"{path}: {points} points of {count} vectors do not fit in the file; it is cut short")
        data = np.memmap(path, dtype=dtype, mode="r", offset=start, shape=(points, count))
        stream.seek(start + width * points)
    else:
        data = _ascii_values(stream, count, points, complex_data, path)
    return Plot(header.get("plotname", ""), flags, names, kinds, data)


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: the header has no readable '{key}'") from None


def _ascii_values(stream, count, points, complex_data, path):
    data = np.zeros((points, count), dtype=np.complex128 if complex_data else float)
    for point in range(points):
        for variable in range(count):
            words = stream.readline().decode("latin-1").split()
            if not words:
                raise RawError(f"{path}: the values end at point {point}")
            word = words[-1]
            try:
                if complex_data:
                    real, imaginary = word.split(",")
                    data[point, variable] = complex(float(real), float(imaginary))
                else:
                    data[point, variable] = float(word)
            except ValueError:
                raise RawError(f"{path}: a garbled value {word!r} at point {point}") from None
    return data
