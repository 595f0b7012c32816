from . import noise, sparams, spicedata, testmode, transient

__all__ = ["noise", "sparams", "spicedata", "testmode", "transient"]
