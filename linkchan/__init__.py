"""Low-swing link channel: pattern, measurements, trim and model."""
