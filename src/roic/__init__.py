"""Column readout layout library"""
