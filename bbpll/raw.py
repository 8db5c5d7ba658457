from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class RawData(dict):
    """Vectors of one plot keyed by lower-case name, with the plot's header fields."""

    def __init__(self, vectors, title="", plotname="", flags=""):
        super().__init__(vectors)
        self.title = title
        self.plotname = plotname
        self.flags = flags

    def __missing__(self, name):
        if isinstance(name, str) and name.lower() != name and name.lower() in self:
            return self[name.lower()]
        raise RawFileError("no vector %r in %s (has %s)"
                           % (name, self.plotname or "raw file", ", ".join(self)))


_FLAGS = {"real", "complex"}


def read_raw(path, names=None, plot=None):
    """Read one plot of an ngspice raw file, binary or ascii.

    With several plots in the file, plot selects one by index or by the start of its
    plot name (such as "transient"). names lists vectors that must be present.
    """
    data = Path(path).read_bytes()
    plots = []
    offset = 0
    while offset < len(data):
        plot_data, offset = _read_plot(data, offset, path)
        plots.append(plot_data)
    if not plots:
        raise RawFileError("%s: empty file" % path)

    chosen = _choose(plots, plot, path)
    for name in names or ():
        if name.lower() not in chosen:
            raise RawFileError("%s: no vector %r" % (path, name))
    return chosen


def _choose(plots, plot, path):
    if plot is None:
        if len(plots) != 1:
            raise RawFileError("%s holds %d plots, select one" % (path, len(plots)))
        return plots[0]
    if isinstance(plot, int):
        if not -len(plots) <= plot < len(plots):
            raise RawFileError("%s: no plot %d" % (path, plot))
        return plots[plot]
    found = [p for p in plots if p.plotname.lower().startswith(plot.lower())]
    if len(found) != 1:
        raise RawFileError("%s: %d plots named %r" % (path, len(found), plot))
    return found[0]


def _read_plot(data, offset, path):
    fields = {}
    variables = []
    count = None
    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError("%s: header ends early" % path)
        line = data[offset:end].decode("latin-1").rstrip("\r")
        offset = end + 1

        # variable list
        if count is not None and len(variables) < count:
            parts = line.split()
            if len(parts) < 3 or parts[0] != str(len(variables)):
                raise RawFileError("%s: bad variable line %r" % (path, line))
            if any(part.startswith("dims=") for part in parts[3:]):
                raise RawFileError("%s: multi-dimensional vectors are not supported" % path)
            variables.append(parts[1].lower())
            continue

        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError("%s: bad header line %r" % (path, line))
        key = key.strip().lower()
        if key in ("binary", "values"):
            break
        if key == "variables":
            count = _integer(fields, "no. variables", path)
            continue
        fields[key] = value.strip()

    if count is None or len(variables) != count:
        raise RawFileError("%s: variable list missing" % path)
    for required in ("title", "plotname", "flags"):
        if required not in fields:
            raise RawFileError("%s: no %r line in header" % (path, required))
    points = _integer(fields, "no. points", path)
    flags = set(fields["flags"].lower().split())
    if not flags or not flags <= _FLAGS or flags == _FLAGS:
        raise RawFileError("%s: unsupported flags %r" % (path, fields.get("flags")))
    complex_data = "complex" in flags

    if key == "binary":
        values, offset = _binary(data, offset, points, count, complex_data, path)
    else:
        values, offset = _ascii(data, offset, points, count, complex_data, path)

    if not np.all(np.isfinite(values)):
        raise RawFileError("%s: non-finite value" % path)
    vectors = {}
    for index, name in enumerate(variables):
        if name in vectors:
            raise RawFileError("%s: vector %r listed twice" % (path, name))
        column = values[:, index].copy()
        if index == 0 and complex_data and not np.any(column.imag):
            column = column.real.copy()
        vectors[name] = column
    return RawData(vectors, fields["title"], fields["plotname"], " ".join(sorted(flags))), offset


def _integer(fields, key, path):
    text = fields.get(key)
    if text is None or not text.isdigit():
        raise RawFileError("%s: bad or missing %r in header" % (path, key))
    return int(text)


def _next_plot(data, offset, path):
    rest = data[offset:]
    if rest.strip() and not rest.lstrip().startswith(b"Title:"):
        raise RawFileError("%s: unexpected data after the last point" % path)
    if not rest.strip():
        return len(data)
    return offset + len(rest) - len(rest.lstrip())


def _binary(data, offset, points, count, complex_data, path):
    dtype = np.dtype("<c16") if complex_data else np.dtype("<f8")
    size = points * count * dtype.itemsize
    if len(data) - offset < size:
        raise RawFileError("%s: truncated, %d of %d data bytes"
                           % (path, len(data) - offset, size))
    values = np.frombuffer(data, dtype=dtype, count=points * count, offset=offset)
    return values.reshape(points, count), _next_plot(data, offset + size, path)


def _ascii(data, offset, points, count, complex_data, path):
    end = data.find(b"\nTitle:", offset)
    end = len(data) if end < 0 else end + 1
    block = data[offset:end]

    # a cut inside the last number leaves it without its newline
    if points and not block.endswith(b"\n"):
        raise RawFileError("%s: truncated, the last line is incomplete" % path)
    tokens = block.split()
    if len(tokens) != points * (count + 1):
        raise RawFileError("%s: %d values for %d points of %d vectors"
                           % (path, len(tokens), points, count))
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if not np.array_equal(table[:, 0].astype(bytes), [b"%d" % i for i in range(points)]):
        raise RawFileError("%s: points out of order" % path)

    flat = table[:, 1:].ravel().astype(bytes)
    try:
        if complex_data:
            pairs = np.char.partition(flat, b",")
            if not np.all(pairs[:, 1] == b","):
                raise ValueError("complex value without a comma")
            values = pairs[:, 0].astype(float) + 1j * pairs[:, 2].astype(float)
        else:
            values = flat.astype(float)
    except ValueError as error:
        raise RawFileError("%s: bad value (%s)" % (path, error)) from None
    return values.reshape(points, count), _next_plot(data, end, path)
