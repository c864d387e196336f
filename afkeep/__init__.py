"""Afkeep: radiation-hardened self-resetting dual-rail domino cells for IHP SG13G2."""
