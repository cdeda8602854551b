"""Liberty reading, writing, merging and comparison."""

from .compare import first_difference
from .merge import MergeError, merge, merge_files
from .model import (
    Complex,
    Define,
    Group,
    LibertyError,
    Simple,
    make_table,
    numbers,
    table_axes,
    table_values,
)
from .parser import parse_file, parse_text
from .writer import write_file, write_text

__all__ = [
    "Complex",
    "Define",
    "Group",
    "LibertyError",
    "MergeError",
    "Simple",
    "first_difference",
    "make_table",
    "merge",
    "merge_files",
    "numbers",
    "parse_file",
    "parse_text",
    "table_axes",
    "table_values",
    "write_file",
    "write_text",
]
