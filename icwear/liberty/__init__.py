class LibertyError(Exception):
    pass


from .header import Header, OperatingConditions, Template, read_cell, read_header  # noqa: E402
from .writer import write_library  # noqa: E402

# merge is left out so that `python -m icwear.liberty.merge` does not import it twice
__all__ = [
    "Header",
    "LibertyError",
    "OperatingConditions",
    "Template",
    "read_cell",
    "read_header",
    "write_library",
]
