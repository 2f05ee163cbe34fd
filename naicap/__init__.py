"""naicap trim and measurements."""
