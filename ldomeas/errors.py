"""The one error that every measurement raises."""


class MeasureError(Exception):
    """A figure cannot be measured: a missing or garbled file, a signal that never settles, no crossing..."""
