"""Characterisation of the slices on the netlists that signoff extract writes."""
