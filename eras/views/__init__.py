"""Committed views of each cell: LEF (lef.py), Verilog with specify (verilog.py), datasheet."""
