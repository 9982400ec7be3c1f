"""Sizing and layout of SAR ADC sampling front ends."""

__version__ = "0.1.0"
