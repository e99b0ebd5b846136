# ------------------------------------------------------------------------------
# rawfile.py    ngspice raw file reader, binary and ASCII
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED = ("Plotname", "Flags", "No. Variables", "No. Points", "Variables")


class RawFileError(ValueError):
    pass


@dataclass
class Plot:
    title:      str
    name:       str
    scale_name: str
    vectors:    dict

    def __getitem__(self, name):
        return vector(self, name)

    @property
    def scale(self):
        return self.vectors[self.scale_name]


def vector(data, name):
    """Vector of a plot (or of a name -> array dict) by case-insensitive name."""
    vectors = data.vectors if isinstance(data, Plot) else data
    key = name.lower()
    if key not in vectors:
        raise RawFileError(f"no vector {name!r}; present: {', '.join(vectors)}")
    return vectors[key]


def read(path, analysis=None):
    """The plot of a raw file whose name starts with analysis ('tran', 'ac', ...).

    Without analysis the file must hold exactly one plot.
    """
    plots = read_plots(path)
    if analysis is not None:
        chosen = [plot for plot in plots if plot.name.lower().startswith(analysis.lower())]
    else:
        chosen = plots
    if len(chosen) != 1:
        names = ", ".join(repr(plot.name) for plot in plots)
        asked = f"{len(chosen)} plots named {analysis!r}" if analysis else f"{len(chosen)} plots"
        raise RawFileError(f"{path} holds {asked} where one is needed; its plots: {names}")
    return chosen[0]


def read_plots(path):
    """Every plot of an ngspice raw file, in file order."""
    path = Path(path)
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path} is empty")

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _plot(data, position, path)
        plots.append(plot)
    return plots


# Header

def _line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _header(data, position, path):
    fields, names = {}, []
    while position < len(data):
        line, position = _line(data, position)
        if not line.strip():
            continue
        if line[0] in " \t" and "Variables" in fields:
            names.append(line.split())
            continue
        key, colon, value = line.partition(":")
        if not colon and "Variables" in fields:
            raise RawFileError(f"{path}: no 'Binary:' or 'Values:' line after the variable list")
        if not colon:
            raise RawFileError(f"{path}: header line {line[:60]!r} is not 'field: value'")
        if key in ("Binary", "Values"):
            return fields, names, key, position
        fields[key.strip()] = value.strip()
    missing = [key for key in REQUIRED if key not in fields] + ["Binary or Values"]
    raise RawFileError(f"{path}: header ends without {', '.join(missing)}")


def _count(fields, key, path):
    try:
        count = int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: {key} is {fields[key]!r}, not a whole number") from None
    if count < 1:
        raise RawFileError(f"{path}: {key} is {count}, nothing to read")
    return count


def _plot(data, position, path):
    fields, names, form, position = _header(data, position, path)
    missing = [key for key in REQUIRED if key not in fields]
    if missing:
        raise RawFileError(f"{path}: header lacks {', '.join(missing)}")

    variables = _count(fields, "No. Variables", path)
    points = _count(fields, "No. Points", path)
    flags = fields["Flags"].lower().split()
    if "complex" in flags:
        complex_values = True
    elif "real" in flags:
        complex_values = False
    else:
        raise RawFileError(f"{path}: Flags {fields['Flags']!r} are neither real nor complex")
    if len(names) != variables:
        raise RawFileError(f"{path}: {len(names)} variables listed, No. Variables says {variables}")
    if any(len(entry) < 3 or entry[0] != str(i) for i, entry in enumerate(names)):
        raise RawFileError(f"{path}: variable list is not numbered 0 to {variables - 1}")
    keys = [entry[1].lower() for entry in names]
    if len(set(keys)) != len(keys):
        raise RawFileError(f"{path}: a vector name appears twice in {', '.join(keys)}")

    if form == "Binary":
        table, position = _binary(data, position, points, variables, complex_values, path)
    else:
        table, position = _ascii(data, position, points, variables, complex_values, path)

    vectors = {key: table[:, i].copy() for i, key in enumerate(keys)}
    scale = keys[0]
    if complex_values and not np.any(vectors[scale].imag):
        vectors[scale] = vectors[scale].real
    plot = Plot(fields.get("Title", ""), fields["Plotname"], scale, vectors)
    return plot, position


# Data

def _binary(data, position, points, variables, complex_values, path):
    dtype = np.dtype("<c16" if complex_values else "<f8")
    size = points * variables * dtype.itemsize
    if len(data) - position < size:
        whole = (len(data) - position) // (variables * dtype.itemsize)
        raise RawFileError(f"{path}: truncated, {whole} of {points} points present")
    table = np.frombuffer(data, dtype=dtype, count=points * variables, offset=position)
    return table.reshape(points, variables), position + size


def _ascii(data, position, points, variables, complex_values, path):
    end = data.find(b"\nTitle:", position)
    end = len(data) if end < 0 else end + 1
    tokens = data[position:end].split()
    per_point = variables + 1
    if len(tokens) < points * per_point:
        whole = len(tokens) // per_point
        raise RawFileError(f"{path}: truncated, {whole} of {points} points present")
    if len(tokens) > points * per_point:
        raise RawFileError(f"{path}: more values than the {points} points of the header")

    rows = np.array(tokens, dtype=object).reshape(points, per_point)
    if any(index != str(i).encode() for i, index in enumerate(rows[:, 0])):
        raise RawFileError(f"{path}: point numbers are not 0 to {points - 1}")
    try:
        if complex_values:
            pairs = [value.split(b",") for value in rows[:, 1:].ravel()]
            table = np.array([complex(float(re), float(im)) for re, im in pairs])
        else:
            table = np.array([float(value) for value in rows[:, 1:].ravel()])
    except ValueError:
        raise RawFileError(f"{path}: a value is not a number") from None
    return table.reshape(points, variables), end
