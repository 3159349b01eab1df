"""User-facing errors: every bad input ends in one of these, with a message a designer can act on."""


class NestedError(Exception):
    """A clear error for bad input or a failed flow step."""


class NoKitError(NestedError):
    """The kit asked for is not one the library knows (the message says `nokit`)."""


class ToolMissing(NestedError):
    """An EDA tool the step needs is not on PATH."""


class FlowStepFailed(NestedError):
    """A tool ran but the step did not produce what it must (its output is not left looking finished)."""
