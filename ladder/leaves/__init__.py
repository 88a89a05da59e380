"""Leaf cells, one file each. Each leaf gives its devices (for the netlist) and draws itself."""
