"""Measurements that turn the benches' raw ngspice output into the figures that signoff judges."""
