"""Reader for ngspice rawfiles, binary and ASCII, real and complex, one or more plots a file."""

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


@dataclass
class Plot:
    path: str
    title: str
    name: str
    complex: bool
    vectors: dict = field(default_factory=dict)
    kinds: dict = field(default_factory=dict)

    @property
    def scale_name(self):
        return next(iter(self.vectors))

    @property
    def scale(self):
        return self.vectors[self.scale_name]

    def vector(self, name):
        """Look a vector up by its name, ignoring case; "out" also finds "v(out)"."""
        found = _lookup(self.vectors, name)
        if found is None:
            raise RawFileError(
                f"{self.path}: plot '{self.name}' has no vector '{name}' "
                f"(it has {', '.join(self.vectors)})"
            )
        return found


HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
               "command", "option", "dimensions", "variables", "values", "binary")


def read(path):
    """Read every plot of a rawfile. Any fault in the file raises RawFileError."""
    path = str(path)
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: cannot read the file ({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: the file is empty")

    plots = []
    position = 0
    while position < len(data):
        if not data[position:].strip():
            break
        plot, position = _read_plot(path, data, position, len(plots) + 1)
        plots.append(plot)
    return plots


def read_plot(path, name=None):
    """Read one plot, chosen by the start of its name ("AC", "Noise Spectral"); the only plot if no name."""
    plots = read(path)
    if name is None:
        if len(plots) != 1:
            raise RawFileError(
                f"{path}: holds {len(plots)} plots ({_plot_names(plots)}); name the one wanted"
            )
        return plots[0]
    chosen = [plot for plot in plots if plot.name.lower().startswith(name.lower())]
    if not chosen:
        raise RawFileError(f"{path}: no plot named '{name}' (it has {_plot_names(plots)})")
    if len(chosen) > 1:
        raise RawFileError(f"{path}: {len(chosen)} plots are named '{name}'; name one exactly")
    return chosen[0]


def read_vectors(path, names, plot=None):
    """Read named vectors from one plot, or from the first plot holding all of them."""
    if plot is not None:
        chosen = read_plot(path, plot)
        return {name: chosen.vector(name) for name in names}
    plots = read(path)
    for candidate in plots:
        if all(_lookup(candidate.vectors, name) is not None for name in names):
            return {name: candidate.vector(name) for name in names}
    raise RawFileError(
        f"{path}: no plot holds all of {', '.join(names)} (plots: {_plot_names(plots)})"
    )


def _plot_names(plots):
    return ", ".join(f"'{plot.name}'" for plot in plots)


def _lookup(vectors, name):
    wanted = name.lower()
    for key, value in vectors.items():
        if key.lower() == wanted:
            return value
    for key, value in vectors.items():
        if key.lower() == f"v({wanted})":
            return value
    return None


def _read_plot(path, data, position, number):
    where = f"{path}: plot {number}"
    header = {}
    names = []
    kinds = []
    in_variables = False

    # Header
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{where}: the file ends inside the header (truncated)")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{where}: garbled header (bytes that are not text)") from None
        position = end + 1

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3 or not fields[0].isdigit() or int(fields[0]) != len(names):
                raise RawFileError(f"{where}: garbled variable line '{line.strip()}'")
            names.append(fields[1])
            kinds.append(fields[2])
            continue
        if not line.strip():
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawFileError(f"{where}: garbled header line '{line[:60]}'")
        in_variables = key == "variables"
        if key in ("values", "binary"):
            header[key] = True
            break
        header[key] = value.strip()

    # Counts and flags
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{where}: header has no '{key}' line")
    try:
        count_vectors = int(header["no. variables"])
        count_points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{where}: garbled count in the header") from None
    if count_vectors < 1 or count_vectors != len(names):
        raise RawFileError(
            f"{where}: header says {count_vectors} variables but lists {len(names)}"
        )
    if count_points < 1:
        raise RawFileError(f"{where}: the plot has no points")
    flags = header["flags"].lower().split()
    if "unpadded" in flags:
        raise RawFileError(f"{where}: unpadded plots leave values out; write with padding")
    if not set(flags) <= {"real", "complex", "padded"} or ("real" in flags) == ("complex" in flags):
        raise RawFileError(f"{where}: unknown flags '{header['flags']}'")
    is_complex = "complex" in flags
    if len(set(name.lower() for name in names)) != len(names):
        raise RawFileError(f"{where}: a vector name appears twice")

    # Values
    if "binary" in header:
        values, position = _binary_values(where, data, position, count_points,
                                          count_vectors, is_complex)
    else:
        values, position = _ascii_values(where, data, position, count_points,
                                         count_vectors, is_complex)

    if not np.all(np.isfinite(values)):
        row, column = np.argwhere(~np.isfinite(values))[0]
        raise RawFileError(
            f"{where}: vector '{names[column]}' is not finite (NaN or infinite) at point {row}"
        )

    plot = Plot(path=path, title=header.get("title", ""), name=header["plotname"],
                complex=is_complex)
    for column, (name, kind) in enumerate(zip(names, kinds)):
        vector = values[:, column]
        if is_complex and column == 0:
            vector = vector.real
        plot.vectors[name] = vector.copy()
        plot.kinds[name] = kind
    return plot, position


def _binary_values(where, data, position, count_points, count_vectors, is_complex):
    width = 16 if is_complex else 8
    size = count_points * count_vectors * width
    if position + size > len(data):
        raise RawFileError(
            f"{where}: binary data is truncated ({len(data) - position} of {size} bytes)"
        )
    values = np.frombuffer(data, dtype="<c16" if is_complex else "<f8",
                           count=count_points * count_vectors, offset=position)
    position += size
    _expect_next_plot(where, data, position)
    return values.reshape(count_points, count_vectors), position


def _ascii_values(where, data, position, count_points, count_vectors, is_complex):
    following = data.find(b"\nTitle:", position)
    stop = len(data) if following < 0 else following + 1
    try:
        tokens = data[position:stop].decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{where}: garbled values (bytes that are not text)") from None
    expected = count_points * (count_vectors + 1)
    if len(tokens) < expected:
        raise RawFileError(
            f"{where}: ASCII values are truncated ({len(tokens)} of {expected} fields)"
        )
    if len(tokens) > expected:
        raise RawFileError(f"{where}: garbled values (more fields than the header says)")

    values = np.empty((count_points, count_vectors), dtype=complex if is_complex else float)
    table = np.array(tokens, dtype=object).reshape(count_points, count_vectors + 1)
    for point in range(count_points):
        if table[point, 0] != str(point):
            raise RawFileError(f"{where}: garbled values (point {point} is numbered '{table[point, 0]}')")
        for column in range(count_vectors):
            text = table[point, column + 1]
            try:
                if is_complex:
                    real, comma, imaginary = text.partition(",")
                    if not comma:
                        raise ValueError
                    values[point, column] = complex(float(real), float(imaginary))
                else:
                    values[point, column] = float(text)
            except ValueError:
                raise RawFileError(
                    f"{where}: garbled value '{text[:40]}' at point {point}"
                ) from None
    return values, stop


def _expect_next_plot(where, data, position):
    rest = data[position:position + 16].lstrip(b"\r\n")
    if rest and not rest.startswith(b"Title:"):
        raise RawFileError(f"{where}: garbled data after the plot's values")
