"""Behavioural model of unawideband and its parameter extraction."""
