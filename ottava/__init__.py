from .raw import RawFileError

__all__ = ["RawFileError"]
