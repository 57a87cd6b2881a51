"""Abstract views generated from the layout and the descriptions: LEF, Verilog."""
