"""Tiles of the ladder layout: the resistor column (string_tile), one channel's decode column
(channel_tile), and the geometry they and the leaves share (geom). Layout code only: needs pya."""
