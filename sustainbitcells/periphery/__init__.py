"""Periphery of the block: column slices, and later the row drivers and the control"""
