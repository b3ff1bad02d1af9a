"""Serlume product code: the CDS-weighted noise integrator, the trim procedure and the transfer figures."""
