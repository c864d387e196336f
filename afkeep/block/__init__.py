"""Placed and routed blocks of the Afkeep row cells."""
