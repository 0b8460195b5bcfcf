"""Benches of the logic cells (control, row decoder, data registers): `ipmarg periph --cell ctrl`."""
