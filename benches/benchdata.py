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


STEPPING = ("starting dynamic gmin stepping", "starting gmin stepping", "starting source stepping",
            "starting dynamic source stepping", "transient op started")


def newton(path):
    """(iterations of the first operating point, worst iterations per point of the analyses after it,
    stepping notes) from an ngspice log whose deck echoes "newton op 1", "newton dc POINTS" or
    "newton reset" before each rusage totiter; reset starts the count again"""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error.strerror}") from None
    last, label, first, per_point, stepping = 0, None, None, [], 0
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if any(note in text.lower() for note in STEPPING):
            stepping += 1
        if text.startswith("newton "):
            words = text.split()
            if words == ["newton", "reset"]:
                last, label = 0, None
                continue
            if len(words) != 3 or words[1] not in ("op", "dc") or not words[2].isdigit() or int(words[2]) < 1:
                raise BenchError(f"{path}:{number}: not a newton label: {text}")
            if label is not None:
                raise BenchError(f"{path}:{number}: no iteration count after the label on an earlier line")
            label = (words[1], int(words[2]), number)
        elif text.startswith("Total iterations"):
            if label is None:
                continue
            try:
                total = int(text.split("=")[1])
            except (IndexError, ValueError):
                raise BenchError(f"{path}:{number}: not an iteration count: {text}") from None
            kind, points, _ = label
            count = total - last
            if count < 0:
                raise BenchError(f"{path}:{number}: the iteration count went back from {last} to {total}")
            last, label = total, None
            if first is None:
                if kind != "op":
                    raise BenchError(f"{path}:{number}: the first count is not of an operating point")
                first = count
            else:
                per_point.append(count / points)
    if label is not None:
        raise BenchError(f"{path}:{label[2]}: no iteration count after the label")
    if first is None:
        raise BenchError(f"{path}: no iteration count of a first operating point")
    return first, max(per_point) if per_point else 0.0, stepping
