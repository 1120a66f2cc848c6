"""hespix: measurements and model of the pixel and column readout channel."""
