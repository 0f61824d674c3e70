"""Committed trim codes and link drive."""

import tomllib
from pathlib import Path

TABLES = Path(__file__).resolve().parent / "tables"
TRIM = TABLES / "trim.toml"
DRIVE = TABLES / "drive.toml"
CODES = range(16)


class TableError(RuntimeError):
    """A committed table that is missing, garbled or lacks an entry."""


def load(path):
    """Read one committed table."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise TableError(f"{path.name} is missing") from error
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path.name} is garbled: {error}") from error


def trim_code(corner, path=TRIM):
    """The committed trim code of one corner."""
    codes = load(path).get("codes")
    if not isinstance(codes, dict):
        raise TableError(f"{Path(path).name} has no [codes] table")
    if corner not in codes:
        raise TableError(f"{Path(path).name} has no code for corner {corner}")
    code = codes[corner]
    if not isinstance(code, int) or isinstance(code, bool) or code not in CODES:
        raise TableError(f"{Path(path).name} gives corner {corner} the code {code!r}, not 0 to 15")
    return code


def minimum_drive(path=DRIVE):
    """The committed minimum source amplitude in volts."""
    drive = load(path).get("minimum_drive_v")
    if not isinstance(drive, (int, float)) or isinstance(drive, bool) or not 0 < drive < 20:
        raise TableError(f"{Path(path).name} has no valid minimum_drive_v")
    return float(drive)
