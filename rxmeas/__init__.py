"""Bench transmitter and lane measurements."""
