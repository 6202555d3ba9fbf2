import sys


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
