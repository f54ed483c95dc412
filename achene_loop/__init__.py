"""Sizing tool for the analog core of a charge-pump PLL on SKY130."""
