"""Characterisation of the slices with ngspice"""
