"""Hand analysis as code, compared with the benches."""
