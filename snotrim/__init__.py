"""Models and measurements of the snotrim modulator."""
