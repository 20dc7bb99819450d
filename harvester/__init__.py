"""Measurement, synthesis and trim helpers of the dual-band RF harvester."""
