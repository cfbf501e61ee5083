"""Sizing of flip-flops against mismatch."""
