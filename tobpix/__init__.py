"""tobpix: the optimal pseudo-active pixel readout drawn from one generator."""
