"""Behavioural model of nilshape: SAR search, loop filter, errors and noise."""
