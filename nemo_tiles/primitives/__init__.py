"""The library's primitives."""
