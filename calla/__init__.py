# ------------------------------------------------------------------
# __init__.py  calla-sink measurement and model package
# ------------------------------------------------------------------
"""Measurements on ngspice results of the calla-sink front end."""
