"""Brequa: SKY130 analog layout primitives drawn with gdstk."""
__version__ = "0.1.0"
