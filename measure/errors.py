"""The single exception type of the measure package."""


class MeasureError(Exception):
    """A record, parameter file or netlist cannot give a trustworthy figure.

    Raised for missing or malformed input, for a record that is too short,
    truncated or unsettled, and for any figure whose definition cannot be
    applied to the data. The message names the file and the reason.
    """
