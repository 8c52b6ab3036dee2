"""Single-event hardened counter cells for IHP SG13G2."""

class FlowError(Exception):
    """A failure with a message meant for the user, naming the file or value at fault."""
