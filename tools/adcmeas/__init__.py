"""Measurements of the laith-residue ADC benches (product code, tested in tests/)."""
