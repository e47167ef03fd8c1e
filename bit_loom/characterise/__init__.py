from .library import LibraryError, load_library
from .run import characterise

__all__ = ["LibraryError", "characterise", "load_library"]
