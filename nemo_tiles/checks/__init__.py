"""Our own checks on built cells and netlists."""
