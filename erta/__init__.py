"""ERTA: aged Liberty for the SG13G2 standard cells."""
