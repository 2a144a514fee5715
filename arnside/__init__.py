# ==============================================================================
# __init__.py
# Package arnside and its version.
# ==============================================================================
"""arnside-pole: layout primitives for RF switches on IHP SG13G2."""
__version__ = "0.1.0"
