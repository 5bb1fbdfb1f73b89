"""Checks that judge what was built or simulated."""
