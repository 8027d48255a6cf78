"""pukres measurement, simulation and trim helpers."""
