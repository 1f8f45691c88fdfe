"""The tester's trim procedure."""
