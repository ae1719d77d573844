"""The tester's trim procedure and the delay model of the delay generator."""
