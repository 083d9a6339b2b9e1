"""Measurements that turn rio-sinc's ngspice tables into signoff figures."""

from .wrdata import DataError, find_vector, read_table

__all__ = ["DataError", "find_vector", "read_table"]
