"""Predictions of the level shifter's figures from the device cards and the wiring of each net."""
