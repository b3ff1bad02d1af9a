"""Serlume product code: the CDS-weighted noise integrator and the trim procedure."""
