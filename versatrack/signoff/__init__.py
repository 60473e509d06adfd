"""Functional simulation of the extracted cells against their models; the parasitic netlist order."""
