"""OLODAC measurement and model code."""
