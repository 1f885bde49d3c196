"""trolleylink: benches, channel builder and measurements of the die-to-die data slice."""
