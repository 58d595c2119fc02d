"""Measurements that the Lubiq benches make on ngspice results."""
