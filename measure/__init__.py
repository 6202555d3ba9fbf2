import sys
import tomllib
from pathlib import Path


class MeasureError(Exception):
    """A file or waveform from which a figure cannot be measured."""


def exit_status(label, action):
    """Run action; a MeasureError becomes a message on stderr and exit status 1."""
    try:
        action()
    except MeasureError as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    return 0


def read_toml(path, missing):
    """A TOML file as a dict; a missing file fails with the words missing, a garbled one with the parser's."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: {missing}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None
