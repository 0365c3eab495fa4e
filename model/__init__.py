"""Behavioural model of the ctdsm loop: filter, OTA, RDAC, quantizer and the sampled loop."""
