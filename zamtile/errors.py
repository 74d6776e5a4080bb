# ----------------------------------------------------------------------
# errors.py    parameter and tool errors
# ----------------------------------------------------------------------


class ParameterError(ValueError):
    """A parameter outside its allowed values; the message is one line."""

    def __init__(self, parameter, value, allowed):
        self.parameter = parameter
        self.value = value
        self.allowed = allowed
        super().__init__(f"{parameter}: {value!r} is not allowed; allowed: {allowed}")


class ToolError(RuntimeError):
    """An external tool (Magic, xschem) failed or left no output."""
