"""Thrim production software: the one-point trim and its ngspice driver."""
