"""Narif Verilog-A biquad and its parameters"""
