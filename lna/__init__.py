"""Measurements on the LNA testbench results."""
