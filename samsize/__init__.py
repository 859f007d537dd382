"""Sizing of the read and write path of a small 6T SRAM on IHP SG13G2."""
