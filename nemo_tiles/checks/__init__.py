"""Layout checks on built cells."""
