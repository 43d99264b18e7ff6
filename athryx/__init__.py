"""Measurements and bench drivers of the Athryx filter IP."""
