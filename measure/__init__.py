"""Measurements that the disgmc benches make on ngspice output."""
