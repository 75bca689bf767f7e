from . import mismatch, noise, trim_yield  # noqa: F401
