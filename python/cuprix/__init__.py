"""Cuprix: dual-band LC VCO hard macro on IHP SG13G2.

The Python package holds the measurement code that the ngspice benches' post
scripts import (``cuprix.measure``).
"""
