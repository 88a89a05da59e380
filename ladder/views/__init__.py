"""Views written from the Design or from its GDS: LEF, xschem symbol."""
