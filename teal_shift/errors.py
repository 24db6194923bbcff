class InputError(Exception):
    """A missing tool, kit or file, or an input that can't be read. The message names what is wrong."""
