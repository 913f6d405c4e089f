"""The one error the measurement code raises when it cannot measure."""


class MeasError(Exception):
    """A figure cannot be measured: missing file or column, too few edges, NaN, a bad window."""
