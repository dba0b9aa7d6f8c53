"""Production trim of the bias current."""
