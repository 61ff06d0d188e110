import math


class BenchError(Exception):
    pass


def read_columns(path, names, aliases=None):
    """columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames; aliases maps
    a name to the other spellings it may carry (signoff renames inner nets of extracted cells)"""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    if not lines:
        raise BenchError(f"{path}: empty")
    header = lines[0].split()
    for name, spellings in (aliases or {}).items():
        for spelling in spellings:
            if spelling in header and name not in header:
                header[header.index(spelling)] = name
    missing = [name for name in names if name not in header]
    if missing:
        raise BenchError(f"{path}: no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields where the header names {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}:{number}: not a number: {line.strip()}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}:{number}: not finite: {line.strip()}")
        for name, value in zip(header, values):
            columns[name].append(value)
    if not columns[header[0]]:
        raise BenchError(f"{path}: no data rows")
    return columns
