"""Python model of the gougetiming front end: timing terms and the threshold DAC."""
