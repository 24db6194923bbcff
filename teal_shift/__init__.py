"""teal-shift: sizing and sign-off of ultra-low-voltage level shifters on IHP SG13G2."""

__version__ = "0.1.0"
