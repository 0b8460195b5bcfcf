"""ipmarg: size, lay out, measure and write the datasheet of a 6T SRAM cell and its assists on IHP SG13G2."""
__version__ = "0.1.0"
