"""RESUB: sizing of a time-sharing background-subtraction pixel."""
