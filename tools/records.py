# ============================================================================
# records.py          column records written by ngspice's wrdata
# ============================================================================

class RecordError(Exception):
    pass


def read_columns(path, count, what):
    """Rows of count numbers, one a line; what names the columns in the
    message of a short line."""
    rows = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != count:
                    raise RecordError(f"{path}:{number}: expected {what}")
                try:
                    rows.append(tuple(float(field) for field in fields))
                except ValueError:
                    raise RecordError(f"{path}:{number}: unparsed number") from None
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if len(rows) < 2:
        raise RecordError(f"{path}: fewer than two points")
    return rows
