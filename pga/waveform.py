from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


def _rows(path):
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: the waveform file is empty")
    return path, lines


def _numbers(path, lines, start, width):
    values = []
    for number, fields in enumerate(lines[start:], start=start + 1):
        if len(fields) != width:
            raise WaveformError(f"{path}:{number}: {len(fields)} fields where {width} were expected (truncated or garbled line)")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: a field is not a number: {' '.join(fields)}") from None
    if not values:
        raise WaveformError(f"{path}: the waveform holds no data rows")
    data = np.array(values)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: the waveform holds a value that is not finite")
    return data


def read_columns(path, width):
    """Columns of an ngspice wrdata file written without a header."""
    path, lines = _rows(path)
    return _numbers(path, lines, 0, width).T


def read_table(path, names):
    """Named vectors of a wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector takes two columns under one repeated name, its real and imaginary part, and is returned complex.
    """
    path, lines = _rows(path)
    header = lines[0]
    if len(lines) < 2:
        raise WaveformError(f"{path}: the waveform has a header and no data rows")
    data = _numbers(path, lines, 1, len(lines[1]))
    if data.shape[1] != len(header):
        raise WaveformError(f"{path}: {data.shape[1]} data columns do not fit the header {' '.join(header)}")
    # the scale comes first, and a complex vector repeats its name over its real and imaginary columns
    columns = {header[0]: [0]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = [index, index + 1]
            index += 2
        else:
            columns[name] = [index]
            index += 1
    result = {}
    for name in names:
        if name not in columns:
            raise WaveformError(f"{path}: no vector named {name} (the file has {' '.join(header)})")
        where = columns[name]
        if len(where) == 1:
            result[name] = data[:, where[0]]
        else:
            result[name] = data[:, where[0]] + 1j * data[:, where[1]]
    return result


def require_span(path, time, start, stop):
    """Fails where the waveform does not cover start to stop, as a cut-off run leaves it."""
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: the time axis is not increasing")
    tolerance = 1e-6 * (stop - start)
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise WaveformError(f"{path}: the waveform covers {time[0]:.6g} s to {time[-1]:.6g} s, "
                            f"short of {start:.6g} s to {stop:.6g} s (truncated)")
