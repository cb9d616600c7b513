"""Behavioural model of the Llacyra converter."""
