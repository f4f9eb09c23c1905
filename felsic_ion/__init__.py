"""Measurements of the felsic-ion converter from ngspice transients."""
